from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .pda import open_regions, peak_distortion_eye
from .prbs import PERIOD, prbs7
from .responses import crosstalk_peak, pattern_waveform

BIT_ERROR_RATE = 1e-12
PEAK_TO_PEAK = 14.07
RANDOM_JITTER_RMS = 0.5e-12
PHASE_STEP = 0.25e-12
TRAINING_SEED = 0x7F

ASSUMPTIONS = {
    "bit error rate for the group": f"{BIT_ERROR_RATE:g}",
    "noise and jitter peak to peak": f"{PEAK_TO_PEAK} x rms (Q = {PEAK_TO_PEAK / 2:.3f})",
    "random jitter between data and clock": f"{RANDOM_JITTER_RMS * 1e12:g} ps rms",
    "residual offset after the search": "half a replica step",
    "training pattern of the deskew sweep": f"PRBS7, {PERIOD} bits, no noise",
}


@dataclass
class Term:
    name: str
    figure: str
    value: float


@dataclass
class Budget:
    quantity: str
    terms: list
    sample_phase: float
    threshold: float
    reference: str

    @property
    def margin(self):
        return float(sum(term.value for term in self.terms))


def budget_phases(parameters):
    stop = len(parameters.rise) * parameters.step + 2 * parameters.ui
    return np.arange(1, int(stop / PHASE_STEP)) * PHASE_STEP


def level_centre(parameters):
    return (parameters.level_low + parameters.level_high) / 2


def deskew_step(parameters):
    codes = np.diff(np.asarray(parameters.deskew_codes, dtype=float))
    steps = [np.abs(np.diff(delays)) / codes for delays in (parameters.ck_delay, parameters.ckb_delay)]
    return float(np.max(steps))


def duty_cycle_error(parameters):
    # ckb samples the odd bits, so a duty error moves them against the even ones by its share of a clock period
    return max(abs(parameters.duty_ck - 0.5), abs(parameters.duty_ckb - 0.5)) * 2 * parameters.ui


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


def voltage_budget(parameters, phases=None, sample_phase=None):
    phases = budget_phases(parameters) if phases is None else np.asarray(phases, dtype=float)
    if sample_phase is None:
        sample_phase = peak_distortion_eye(parameters, parameters.mid_level, phases).sample_phase

    # margins are taken at the centre of the levels and the mid-level error then moves the threshold, so a mid
    # level off centre costs the smaller margin exactly and never helps it
    centre = level_centre(parameters)
    eye = peak_distortion_eye(parameters, centre, phases, sample_phase)
    side = "ones" if eye.margin_high < eye.margin_low else "zeros"
    terms = [
        Term(f"worst-case margin at the level centre ({side})", "worst_case", min(eye.margin_high, eye.margin_low)),
        Term("residual offset after the search", "residual_offset", -abs(parameters.replica_step) / 2),
        Term("driver mid-level error", "mid_level_error", -abs(parameters.mid_level - centre)),
        Term(f"noise, {PEAK_TO_PEAK} x {parameters.noise_rms * 1e3:.3g} mV rms", "noise",
             -PEAK_TO_PEAK * parameters.noise_rms),
        Term("crosstalk, worst of both neighbours", "crosstalk", -float(crosstalk_peak(parameters, sample_phase)[0])),
        Term("slicer sensitivity", "slicer_sensitivity", -parameters.slicer_sensitivity),
    ]
    return Budget("voltage", terms, float(sample_phase), centre, "from the level centre")


def timing_budget(parameters, phases=None, sample_phase=None):
    phases = budget_phases(parameters) if phases is None else np.asarray(phases, dtype=float)
    eye = peak_distortion_eye(parameters, parameters.mid_level, phases, sample_phase)
    if eye.width <= 0:
        raise MeasurementError("worst-case eye is closed at the threshold, so no timing budget can be made")

    centre = eye.sample_phase - eye.margin_left + eye.width / 2
    centring = abs(training_eye_centre(parameters, parameters.mid_level, phases, centre) - centre)
    drift = abs(parameters.drift["temp_10c"]) + abs(parameters.drift["supply_1pct"])
    terms = [
        Term("worst-case width at the threshold", "worst_case", eye.width),
        Term(f"random jitter, {PEAK_TO_PEAK} x {RANDOM_JITTER_RMS * 1e12:g} ps rms", "random_jitter",
             -PEAK_TO_PEAK * RANDOM_JITTER_RMS),
        Term("half a deskew step", "deskew_step", -deskew_step(parameters) / 2),
        Term("sweep centring error", "centring", -centring),
        Term("residual duty-cycle error", "duty_cycle", -duty_cycle_error(parameters)),
        Term("slicer aperture", "aperture", -parameters.slicer_aperture),
        Term("clock-minus-data drift, 10 C and 1% supply", "drift", -drift),
    ]
    return Budget("timing", terms, eye.sample_phase, parameters.mid_level, "at the mid level")


def format_budget(parameters, voltage, timing):
    lines = [f"16 Gb/s budget at {BIT_ERROR_RATE:g} for the group, corner {parameters.corner}, from the link model "
             "(margins are estimates)", ""]
    for budget, unit, scale in ((voltage, "mV", 1e3), (timing, "ps", 1e12)):
        width = max(len(term.name) for term in budget.terms) + 2
        lines.append(f"{budget.quantity} budget {budget.reference}, {budget.threshold * 1e3:.1f} mV, "
                     f"sampling {budget.sample_phase * 1e12:.1f} ps after the bit is launched")
        lines += [f"  {term.name:<{width}}{term.value * scale:+9.1f} {unit}" for term in budget.terms]
        lines.append(f"  {'margin':<{width}}{budget.margin * scale:+9.1f} {unit}")
        lines.append("")
    lines.append("assumed:")
    lines += [f"  {name}: {value}" for name, value in ASSUMPTIONS.items()]
    lines.append("")

    lines.append(f"voltage_margin_mv = {voltage.margin * 1e3:.2f}")
    lines.append(f"timing_margin_ui = {timing.margin / parameters.ui:.4f}")
    lines += [f"voltage_{term.figure}_mv = {term.value * 1e3:.2f}" for term in voltage.terms]
    lines += [f"timing_{term.figure}_ps = {term.value * 1e12:.2f}" for term in timing.terms]
    lines.append(f"assumed_jitter_rms_ps = {RANDOM_JITTER_RMS * 1e12:g}")
    return "\n".join(lines)
