import json
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

from .errors import MeasurementError

UI = 62.5e-12
SLICERS = ("even", "odd", "clock")
CROSSTALK = ("left_rise", "left_fall", "right_rise", "right_fall")
ARRAYS = ("rise", "fall")
LEVEL_TOLERANCE = 0.02


@dataclass
class LinkParameters:
    """What the block simulations of one corner give the model, in SI units.

    Time zero of every response and delay is the 50% crossing at the input of the driver that launches it.
    Voltages are differential at the even slicer input (the S2D output) with the replica at code_reference.
    A slicer decides 1 when that voltage lies above threshold(code) = offset + (code - code_reference) * replica_step.
    rise and fall each start settled on one level and end settled on the other, and mid_level is that voltage with
    the driver at mid, where the reference search places every threshold. Each crosstalk response is the change at
    the victim's slicer input for one neighbour edge launched on the victim's bit grid, the neighbours otherwise
    held low.
    clock_jitter holds the early and late peaks of the sampling edges against the launches of the bits they sample,
    from one noiseless transient; a file without it serves the logic but gives no timing budget.
    serializer_delay runs from the 2 GHz edge on which the serializer inputs change to the driver input crossing
    of their first bit; demux_delay from the slicer clock edge that decides the first bit of a word to the word
    clock edge on which the word register takes that word.
    """

    corner: str
    vdd: float
    step: float
    rise: np.ndarray
    fall: np.ndarray
    crosstalk: dict
    noise_rms: float
    code_reference: int
    replica_step: float
    offsets: dict
    mid_level: float
    gain: float
    deskew_codes: list
    ck_delay: list
    ckb_delay: list
    duty_ck: float
    duty_ckb: float
    serializer_delay: float
    demux_delay: float
    settle_time: float
    drift: dict
    slicer_sensitivity: float
    slicer_aperture: float
    ui: float = UI
    notes: dict = field(default_factory=dict)
    clock_jitter: dict = field(default_factory=dict)

    def __post_init__(self):
        self.rise = _frozen(self.rise)
        self.fall = _frozen(self.fall)
        self.crosstalk = {name: _frozen(value) for name, value in self.crosstalk.items()}
        self.check()

    def check(self):
        if not self.step > 0 or not self.ui > 0:
            raise MeasurementError("response step and unit interval must be positive")
        for name in ARRAYS:
            values = getattr(self, name)
            if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
                raise MeasurementError(f"{name} response must be a finite sampled waveform")
        if len(self.rise) != len(self.fall):
            raise MeasurementError("rise and fall responses differ in length")
        swing = self.rise[-1] - self.rise[0]
        if not swing > 0 or not self.fall[0] > self.fall[-1]:
            raise MeasurementError("rise response must end above its start and fall response below its start")

        # a pattern telescopes through the edges, so levels that disagree would drift along it
        if max(abs(self.fall[0] - self.rise[-1]), abs(self.fall[-1] - self.rise[0])) > LEVEL_TOLERANCE * swing:
            raise MeasurementError(
                f"rise and fall responses do not join the same two levels within {LEVEL_TOLERANCE:.0%} of the "
                f"swing (rise {self.rise[0]:.4g} to {self.rise[-1]:.4g} V, fall {self.fall[0]:.4g} to "
                f"{self.fall[-1]:.4g} V); lengthen the responses until they settle")
        missing = [name for name in CROSSTALK if name not in self.crosstalk]
        if missing:
            raise MeasurementError(f"crosstalk responses missing: {', '.join(missing)}")
        missing = [name for name in SLICERS if name not in self.offsets]
        if missing:
            raise MeasurementError(f"offsets missing: {', '.join(missing)}")
        if not (len(self.deskew_codes) == len(self.ck_delay) == len(self.ckb_delay)) or len(self.deskew_codes) < 9:
            raise MeasurementError("clock delays need at least 9 deskew codes, each with a ck and ckb delay")
        if list(self.deskew_codes) != sorted(set(self.deskew_codes)):
            raise MeasurementError("deskew codes must rise")
        for name in ("temp_10c", "supply_1pct"):
            if name not in self.drift:
                raise MeasurementError(f"drift term {name} missing")
        if self.clock_jitter:
            wrong = sorted(set(self.clock_jitter) ^ {"early", "late"})
            values = [self.clock_jitter.get(name) for name in ("early", "late")]
            if wrong or not all(isinstance(value, (int, float)) and np.isfinite(value) and value >= 0
                                for value in values):
                raise MeasurementError(f"clock jitter must give finite early and late peaks of at least zero, "
                                       f"not {self.clock_jitter}")

    @property
    def level_low(self):
        return float(self.rise[0])

    @property
    def level_high(self):
        return float(self.rise[-1])

    def threshold(self, slicer, code):
        return self.offsets[slicer] + (code - self.code_reference) * self.replica_step

    def clock_delay(self, clock, code):
        delays = self.ck_delay if clock == "ck" else self.ckb_delay
        return float(np.interp(code, self.deskew_codes, delays))

    def to_json(self):
        record = asdict(self)
        record["rise"] = self.rise.tolist()
        record["fall"] = self.fall.tolist()
        record["crosstalk"] = {name: value.tolist() for name, value in self.crosstalk.items()}
        return json.dumps(record, indent=1)

    def write(self, path):
        Path(path).write_text(self.to_json() + "\n")


def _frozen(values):
    # read-only copies, so the model can keep tables built from them
    values = np.array(values, dtype=float)
    values.flags.writeable = False
    return values


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"model parameters not found: {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not a parameter file ({error})") from None
    names = {item.name for item in fields(LinkParameters)}
    missing = sorted(name for name in names if name not in record and name not in ("ui", "notes", "clock_jitter"))
    unknown = sorted(set(record) - names)
    if missing or unknown:
        raise MeasurementError(f"{path}: fields missing {missing}, unknown {unknown}")
    return LinkParameters(**record)
