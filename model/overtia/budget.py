from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .pda import open_regions, peak_distortion_eye, worst_levels
from .prbs import PERIOD, prbs7
from .responses import NEIGHBOURS, pattern_extremes, pattern_waveform, phase_array, window_bits

BIT_ERROR_RATE = 1e-12
# one-sided Q at 1e-12, applied to the root-sum-square of the random terms
Q = 7.03
RANDOM_JITTER_RMS = 0.5e-12
PHASE_STEP = 0.25e-12
TRAINING_SEED = 0x7F
CODES = 64
# The sweep keeps the first whole eye, whose centre lies within 1.5 UI of code 0's delay for any lane skew, so the
# ck-to-ckb spacing is taken at its worst over those codes.
TRAINED_SPAN_UI = 1.5

ASSUMPTIONS = {
    "bit error rate for the group": f"{BIT_ERROR_RATE:g}",
    "random terms": f"Q = {Q} times their root-sum-square, against a one-sided margin",
    "random jitter of each clock and data edge": f"{RANDOM_JITTER_RMS * 1e12:g} ps rms",
    "threshold of another lane": "from its crossing to one replica step above it",
    "clock jitter": "early and late peaks of one noiseless transient, counted with no Q",
    "training pattern of the deskew sweep": f"PRBS7, {PERIOD} bits, no noise",
}


@dataclass
class Term:
    name: str
    figure: str
    value: float


@dataclass
class Side:
    name: str
    terms: list

    @property
    def margin(self):
        return float(sum(term.value for term in self.terms))


@dataclass
class Budget:
    quantity: str
    sides: list
    sample_phase: float
    threshold: float

    @property
    def margin(self):
        return min(side.margin for side in self.sides)

    @property
    def limiting(self):
        return min(self.sides, key=lambda side: side.margin).name

    @property
    def terms(self):
        return [Term(term.name, f"{side.name}_{term.figure}", term.value) for side in self.sides
                for term in side.terms]


def budget_phases(parameters):
    stop = len(parameters.rise) * parameters.step + 2 * parameters.ui
    return np.arange(1, int(stop / PHASE_STEP)) * PHASE_STEP


def trained_threshold(parameters, slicer="even"):
    # the search keeps the last code that decides zero at the mid level, the nearest threshold above it
    thresholds = np.array([parameters.threshold(slicer, code) for code in range(CODES)])
    above = thresholds[thresholds > parameters.mid_level]
    if not len(above):
        raise MeasurementError(f"no {slicer} replica code decides zero at the mid level")
    return float(above.min())


def residual_offset(parameters, slicer="even"):
    return trained_threshold(parameters, slicer) - parameters.mid_level


def crosstalk_extremes(parameters, phases):
    """Largest fall and largest rise that both neighbours together can put on the victim at each phase."""
    phases = phase_array(phases)
    lowest, highest = np.zeros(len(phases)), np.zeros(len(phases))
    for side in NEIGHBOURS:
        rise = parameters.crosstalk[f"{side}_rise"]
        fall = parameters.crosstalk[f"{side}_fall"]
        if rise.ndim != 1 or len(rise) < 2 or rise.shape != fall.shape:
            raise MeasurementError(f"{side} crosstalk responses must be sampled waveforms of equal length")
        grid = np.arange(len(rise)) * parameters.step
        bits = window_bits(parameters.ui, grid[-1], phases)
        delays = phases[:, None] - bits[None, :] * parameters.ui
        rising, falling = np.interp(delays, grid, rise - rise[0]), np.interp(delays, grid, fall - fall[0])
        smallest, largest = pattern_extremes(rising, falling, rise[-1] - rise[0])
        lowest, highest = lowest + smallest, highest + largest
    return np.maximum(-lowest, 0.0), np.maximum(highest, 0.0)


def deskew_step(parameters):
    codes = np.diff(np.asarray(parameters.deskew_codes, dtype=float))
    steps = [np.abs(np.diff(delays)) / codes for delays in (parameters.ck_delay, parameters.ckb_delay)]
    return float(np.max(steps))


def spacing_error(parameters):
    """Worst ck-to-ckb rising spacing error over the codes the sweep can train, and that code."""
    codes = np.arange(int(parameters.deskew_codes[0]), int(parameters.deskew_codes[-1]) + 1)
    ck = np.array([parameters.clock_delay("ck", code) for code in codes])
    ckb = np.array([parameters.clock_delay("ckb", code) for code in codes])
    period = 2 * parameters.ui
    # ckb's delay runs from the clock driver's falling input, half a period after the rising one
    error = (ckb - ck + period / 2) % period - period / 2
    reach = ck <= ck[0] + TRAINED_SPAN_UI * parameters.ui
    worst = int(np.argmax(np.where(reach, np.abs(error), -np.inf)))
    return float(error[worst]), int(codes[worst])


def training_eye_centre(parameters, threshold, phases, near):
    # the sweep centres on the error-free run of its own pattern, whose eye is wider than the worst case
    phases = phases[np.abs(phases - near) <= parameters.ui]
    history = int(np.ceil(len(parameters.rise) * parameters.step / parameters.ui)) + 1
    later = int(np.ceil(phases[-1] / parameters.ui))
    stream = prbs7(PERIOD, seed=TRAINING_SEED)
    index = (np.arange(PERIOD)[:, None] + np.arange(-history, later + 1)[None, :]) % PERIOD
    v = pattern_waveform(parameters, stream[index], phases, start=-history * parameters.ui)
    margin = np.minimum(v[stream == 1].min(axis=0) - threshold, threshold - v[stream == 0].max(axis=0))
    region = next((region for region in open_regions(phases, margin) if region[0] <= near <= region[1]), None)
    if region is None:
        raise MeasurementError("training pattern's eye is closed at the centre of the worst-case eye")
    return (region[0] + region[1]) / 2


@dataclass
class Opening:
    left: float
    right: float
    slope_left: float
    slope_right: float

    @property
    def width(self):
        return self.right - self.left

    @property
    def centre(self):
        return (self.left + self.right) / 2


def threshold_opening(parameters, phases):
    """Worst-case opening at the trained thresholds with crosstalk: ones above the highest, zeros below the lowest.

    Every lane's threshold lies from its crossing (the mid level) to one replica step above it.
    """
    one, zero = worst_levels(parameters, phases)
    down, up = crosstalk_extremes(parameters, phases)
    margin = np.minimum(one - parameters.mid_level - abs(parameters.replica_step) - down,
                        parameters.mid_level - zero - up)
    regions = open_regions(phases, margin)
    if not regions:
        raise MeasurementError("worst-case eye is closed at the trained thresholds, so no timing budget can be made")
    left, right = max(regions, key=lambda region: region[1] - region[0])
    slope = np.gradient(margin, phases)
    return Opening(float(left), float(right), float(np.interp(left, phases, slope)),
                   float(-np.interp(right, phases, slope)))


def voltage_budget(parameters, phases=None, sample_phase=None):
    phases = budget_phases(parameters) if phases is None else phase_array(phases)
    if sample_phase is None:
        try:
            sample_phase = threshold_opening(parameters, phases).centre
        except MeasurementError:
            # a closed eye still has a voltage budget, at the best phase of the eye at the mid level
            sample_phase = peak_distortion_eye(parameters, parameters.mid_level, phases).sample_phase
    threshold = trained_threshold(parameters)
    residual = threshold - parameters.mid_level
    step = abs(parameters.replica_step)
    one, zero = (float(level[0]) for level in worst_levels(parameters, [sample_phase]))
    down, up = (float(level[0]) for level in crosstalk_extremes(parameters, [sample_phase]))
    noise = Term(f"noise, {Q} x {parameters.noise_rms * 1e3:.3g} mV rms", "noise", -Q * parameters.noise_rms)
    sensitivity = Term("slicer sensitivity", "slicer_sensitivity", -parameters.slicer_sensitivity)
    ones = Side("ones", [
        Term("worst-case ones above the trained threshold", "worst_case", one - threshold),
        Term("another lane's threshold, one step less the residual", "residual_offset", -(step - residual)),
        Term("crosstalk pulling a one down", "crosstalk", -down),
        sensitivity, noise,
    ])
    zeros = Side("zeros", [
        Term("worst-case zeros below the trained threshold", "worst_case", threshold - zero),
        Term("another lane's threshold at its crossing, the residual", "residual_offset", -residual),
        Term("crosstalk pulling a zero up", "crosstalk", -up),
        sensitivity, noise,
    ])
    return Budget("voltage", [ones, zeros], float(sample_phase), threshold)


def random_jitter(noise_rms, slope):
    # clock and data edges each jitter on their own, and noise moves a crossing by its rms over the edge's slope
    if not slope > 0:
        raise MeasurementError("the eye edge has no slope to convert noise through")
    return Q * float(np.sqrt(2 * RANDOM_JITTER_RMS ** 2 + (noise_rms / slope) ** 2))


def timing_budget(parameters, phases=None, sample_phase=None):
    if not parameters.clock_jitter:
        raise MeasurementError("the parameters carry no clock jitter, so no timing budget can be made")
    phases = budget_phases(parameters) if phases is None else phase_array(phases)
    opening = threshold_opening(parameters, phases)
    centre = opening.centre if sample_phase is None else float(sample_phase)
    if not opening.left < centre < opening.right:
        raise MeasurementError("sampling phase lies outside the worst-case opening")

    # sweep centring: each lane trains at its own threshold, from the mid level to one step above
    shifts = [training_eye_centre(parameters, level, phases, centre) - centre
              for level in (parameters.mid_level, parameters.mid_level + abs(parameters.replica_step))]
    drift = abs(parameters.drift["temp_10c"]) + abs(parameters.drift["supply_1pct"])
    spacing, code = spacing_error(parameters)
    shared = [
        Term("half a deskew step", "deskew_step", -deskew_step(parameters) / 2),
        Term("clock-minus-data drift, 10 C and 1% supply", "drift", -drift),
        Term(f"ck-to-ckb spacing error at code {code}, half", "duty_cycle", -abs(spacing) / 2),
        Term("half the slicer aperture", "aperture", -parameters.slicer_aperture / 2),
    ]
    early = Side("early", [
        Term("half the worst-case width at the trained thresholds", "half_width", centre - opening.left),
        Term("sweep centring error, earlier", "centring", -max(0.0, -min(shifts))),
        *shared,
        Term("clock jitter against the data, early peak", "clock_jitter", -parameters.clock_jitter["early"]),
        Term(f"random, {Q} x rss", "random", -random_jitter(parameters.noise_rms, opening.slope_left)),
    ])
    late = Side("late", [
        Term("half the worst-case width at the trained thresholds", "half_width", opening.right - centre),
        Term("sweep centring error, later", "centring", -max(0.0, max(shifts))),
        *shared,
        Term("clock jitter against the data, late peak", "clock_jitter", -parameters.clock_jitter["late"]),
        Term(f"random, {Q} x rss", "random", -random_jitter(parameters.noise_rms, opening.slope_right)),
    ])
    return Budget("timing", [early, late], centre, parameters.mid_level)


def timing_margin_ui(parameters, timing):
    # the opening left at the sampling point, twice its smaller side
    return 2 * timing.margin / parameters.ui


def format_budget(parameters, voltage, timing):
    lines = [f"16 Gb/s budget at {BIT_ERROR_RATE:g} for the group, corner {parameters.corner}, from the link model "
             "(margins are estimates)", ""]
    step = abs(parameters.replica_step)
    headings = (f"seed 1's trained threshold {voltage.threshold * 1e3:.1f} mV",
                f"trained thresholds {timing.threshold * 1e3:.1f} to {(timing.threshold + step) * 1e3:.1f} mV")
    for budget, heading, unit, scale in ((voltage, headings[0], "mV", 1e3), (timing, headings[1], "ps", 1e12)):
        lines.append(f"{budget.quantity} budget, {heading}, "
                     f"sampling {budget.sample_phase * 1e12:.1f} ps after the bit is launched")
        width = max(len(term.name) for side in budget.sides for term in side.terms) + 2
        for side in budget.sides:
            lines.append(f" {side.name} side")
            lines += [f"  {term.name:<{width}}{term.value * scale:+9.2f} {unit}" for term in side.terms]
            lines.append(f"  {'margin':<{width}}{side.margin * scale:+9.2f} {unit}")
        lines.append("")
    lines.append("assumed:")
    lines += [f"  {name}: {value}" for name, value in ASSUMPTIONS.items()]
    lines.append("")

    lines.append(f"voltage_margin_mv = {voltage.margin * 1e3:.2f}")
    lines.append(f"timing_margin_ui = {timing_margin_ui(parameters, timing):.4f}")
    for budget, unit, scale in ((voltage, "mv", 1e3), (timing, "ps", 1e12)):
        for side in budget.sides:
            lines += [f"{budget.quantity}_{side.name}_{term.figure}_{unit} = {term.value * scale:.2f}"
                      for term in side.terms]
            lines.append(f"{budget.quantity}_{side.name}_margin_{unit} = {side.margin * scale:.2f}")
    lines.append(f"assumed_jitter_rms_ps = {RANDOM_JITTER_RMS * 1e12:g}")
    lines.append(f"assumed_q = {Q}")
    return "\n".join(lines)
