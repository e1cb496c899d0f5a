import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from overtia.budget import budget_phases
from overtia.errors import MeasurementError
from overtia.lanes import DESKEW_CODES, error_free_runs, first_order_parameters
from overtia.pda import peak_distortion_eye

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
LINES = CASES / "deskew_lines.toml"
UNEVEN_LINE = CASES / "deskew_uneven.toml"
RUN_LINES = CASES / "deskew_runs.toml"
LINE_KEYS = {"run": str, "largest_step_ps": float, "range_ps": float, "eye_ui": float}
SWEEP_SKEWS = 32
FINE_CODES = 0.05
# the first-order edge's time constant is searched between these, in seconds
TIME_CONSTANTS = (0.2e-12, 80e-12)
EYE_TOLERANCE = 1e-3


@dataclass(frozen=True)
class CornerLine:
    corner: str
    run: str
    largest_step: float
    range: float
    eye: float

    @property
    def step(self):
        return self.range / (DESKEW_CODES - 1)


def parse_lines(text, source="deskew lines"):
    try:
        tables = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{source}: not TOML ({error})") from None
    if not tables:
        raise MeasurementError(f"{source}: no corner table")
    lines = {}
    for corner, table in tables.items():
        if not isinstance(table, dict):
            raise MeasurementError(f"{source}: {corner} is not a table")
        missing = sorted(set(LINE_KEYS) - set(table))
        unknown = sorted(set(table) - set(LINE_KEYS))
        if missing or unknown:
            raise MeasurementError(f"{source}, {corner}: keys missing {missing}, unknown {unknown}")
        values = {}
        for key, kind in LINE_KEYS.items():
            value = table[key]
            if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise MeasurementError(f"{source}, {corner}: {key} = {value!r} is not a number")
            if kind is str and (not isinstance(value, str) or not value.strip()):
                raise MeasurementError(f"{source}, {corner}: {key} must name the run")
            values[key] = value
        step, span, eye = values["largest_step_ps"], values["range_ps"], values["eye_ui"]
        if not (math.isfinite(span) and span > 0 and math.isfinite(step)):
            raise MeasurementError(f"{source}, {corner}: range {span} ps must be positive")
        if not step >= span / (DESKEW_CODES - 1):
            raise MeasurementError(f"{source}, {corner}: largest step {step} ps lies below the mean step of "
                                   f"{span / (DESKEW_CODES - 1):.3f} ps")
        if not 0 < eye < 1:
            raise MeasurementError(f"{source}, {corner}: eye width {eye} UI must lie between 0 and 1")
        lines[corner] = CornerLine(corner, values["run"].strip(), step * 1e-12, span * 1e-12, float(eye))
    return lines


def read_lines(path=LINES):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"deskew lines not found: {path}")
    return parse_lines(path.read_text(), path.name)


def eye_width(parameters):
    """Worst-case eye width at the mid level, in UI, noise left out."""
    eye = peak_distortion_eye(parameters, parameters.mid_level, budget_phases(parameters))
    return eye.width / parameters.ui


def time_constant_for_eye(figures, eye):
    """Time constant of the first-order edges whose worst-case eye at the mid level is eye UI wide."""
    def width(time_constant):
        return eye_width(first_order_parameters(dict(figures, time_constant=time_constant)))

    fast, slow = TIME_CONSTANTS
    if not width(slow) < eye < width(fast):
        raise MeasurementError(f"an eye of {eye} UI lies outside what first-order edges of {fast * 1e12:g} to "
                               f"{slow * 1e12:g} ps give")
    for _ in range(60):
        middle = math.sqrt(fast * slow)
        wide = width(middle)
        if abs(wide - eye) < EYE_TOLERANCE:
            return middle
        fast, slow = (middle, slow) if wide > eye else (fast, middle)
    raise MeasurementError(f"no time constant gives an eye of {eye} UI within {EYE_TOLERANCE} UI")


def corner_parameters(figures, line):
    """The logic bench's first-order parameters on a corner's straight line and eye width."""
    time_constant = time_constant_for_eye(figures, line.eye)
    return first_order_parameters(dict(figures, deskew_step=line.step, time_constant=time_constant))


def with_delays(parameters, delays):
    """The same parameters on a line given at every deskew code (seconds, ck and ckb alike)."""
    delays = [float(delay) for delay in delays]
    if len(delays) != DESKEW_CODES or not all(math.isfinite(delay) for delay in delays):
        raise MeasurementError(f"a line needs {DESKEW_CODES} finite delays")
    return replace(parameters, deskew_codes=list(range(DESKEW_CODES)), ck_delay=delays, ckb_delay=list(delays))


def section_line(start, steps):
    """Delays at every code of a line made of straight sections, steps given as (first code, step) pairs."""
    starts = [code for code, _ in steps]
    if not starts or starts[0] != 0 or starts != sorted(set(starts)) or starts[-1] >= DESKEW_CODES:
        raise MeasurementError("sections must start at code 0 and at rising codes inside the range")
    increments = np.zeros(DESKEW_CODES)
    for (first, step), last in zip(steps, starts[1:] + [DESKEW_CODES]):
        increments[max(first, 1):last] = step
    return start + np.cumsum(increments)


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path.name}: not TOML ({error})") from None


def typed_line(start, sections, source):
    """Delays at every code (seconds) from start_ps and sections of [first code, step in ps]."""
    try:
        steps = [(int(code), float(step) * 1e-12) for code, step in sections]
        start = float(start) * 1e-12
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{source}: sections must be [code, step] pairs ({error})") from None
    if any(isinstance(code, float) or isinstance(code, bool) for code, _ in sections):
        raise MeasurementError(f"{source}: section codes must be whole numbers")
    if not math.isfinite(start) or not all(math.isfinite(step) and step > 0 for _, step in steps):
        raise MeasurementError(f"{source}: start must be finite and every step positive")
    return section_line(start, steps)


def read_section_line(path=UNEVEN_LINE):
    """Delays at every code (seconds) of a line typed as start_ps and sections of [first code, step in ps]."""
    table = read_toml(path, "deskew line")
    name = Path(path).name
    if set(table) != {"start_ps", "sections"}:
        raise MeasurementError(f"{name}: needs start_ps and sections, has {sorted(table)}")
    return typed_line(table["start_ps"], table["sections"], name)


@dataclass(frozen=True)
class RunLine:
    eye: float
    delays: np.ndarray
    runs: tuple
    kept: int


def read_run_lines(path=RUN_LINES):
    """The kept-run cases' lines, by case name: eye width, delays at every code, run widths and the kept run."""
    tables = read_toml(path, "kept-run lines")
    name = Path(path).name
    if not tables:
        raise MeasurementError(f"{name}: no case table")
    lines = {}
    for case, table in tables.items():
        source = f"{name}, {case}"
        keys = {"eye_ui", "start_ps", "sections", "runs", "kept"}
        if not isinstance(table, dict) or set(table) != keys:
            raise MeasurementError(f"{source}: needs {', '.join(sorted(keys))}")
        eye, runs, kept = table["eye_ui"], table["runs"], table["kept"]
        if isinstance(eye, bool) or not isinstance(eye, (int, float)) or not 0 < eye < 1:
            raise MeasurementError(f"{source}: eye width {eye!r} UI must lie between 0 and 1")
        if (not isinstance(runs, list) or not runs
                or not all(isinstance(width, int) and not isinstance(width, bool) and width > 0 for width in runs)):
            raise MeasurementError(f"{source}: runs must be whole numbers of codes")
        if isinstance(kept, bool) or not isinstance(kept, int) or not 0 <= kept < len(runs):
            raise MeasurementError(f"{source}: kept must name one of the runs")
        lines[case] = RunLine(float(eye), typed_line(table["start_ps"], table["sections"], source), tuple(runs), kept)
    return lines


def sweep_skews(ui, count=SWEEP_SKEWS):
    return [index * ui / count for index in range(count)]


def kept_run(runs, min_eye):
    """The run the sweep takes: the first at least three quarters as wide as the widest, None for no eye."""
    if not runs:
        return None
    widths = [last - first + 1 for first, last in runs]
    widest = max(widths)
    if widest < min_eye:
        return None
    return next(run for run, width in zip(runs, widths) if 4 * width >= 3 * widest)


def eye_centres(open_at, min_eye, resolution=FINE_CODES):
    """Centres, in fractional codes, of the eyes whose runs the sweep's rule can take; empty for no eye.

    open_at(codes) tells for each code, whole or fractional, whether the lane decides every bit right there. Runs
    are found on whole codes, as the sweep sees them, and each eye's edges are then found between codes. An open
    code at either end of the range that lies within one code of an eye edge can read as an error with noise, and
    then the run beside it has errors at both ends, so both readings are taken.
    """
    codes = np.arange(DESKEW_CODES)
    open_ = np.asarray(open_at(codes), dtype=bool)
    outside = np.asarray(open_at(np.array([-1.0, DESKEW_CODES])), dtype=bool)
    marginal = [end for end, beyond in ((0, outside[0]), (DESKEW_CODES - 1, outside[1])) if open_[end] and not beyond]
    readings = []
    for count in range(2 ** len(marginal)):
        reading = open_.copy()
        for bit, end in enumerate(marginal):
            if count >> bit & 1:
                reading[end] = False
        readings.append(reading)

    centres = []
    for reading in readings:
        run = kept_run(error_free_runs(reading), min_eye)
        if run is None:
            continue
        first, last = run
        fine = np.arange(first - 2, last + 2 + resolution / 2, resolution)
        inside = np.asarray(open_at(fine), dtype=bool)
        middle = int(np.argmin(np.abs(fine - (first + last) / 2)))
        if not inside[middle]:
            raise MeasurementError(f"run {run} is closed at its own centre between codes")
        closed = np.flatnonzero(~inside)
        before, after = closed[closed < middle], closed[closed > middle]
        if not len(before) or not len(after):
            raise MeasurementError(f"run {run} has no closed code within two codes of its ends")
        centre = (fine[before[-1] + 1] + fine[after[0] - 1]) / 2
        if all(abs(centre - other) > resolution for other in centres):
            centres.append(centre)
    return centres
