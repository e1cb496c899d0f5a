from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .responses import edge_responses, pattern_extremes, pattern_waveform, phase_array, window_bits

BRUTE_FORCE_BITS = 16


@dataclass
class PeakDistortionEye:
    phase: np.ndarray
    worst_one: np.ndarray
    worst_zero: np.ndarray
    threshold: float
    height: float
    best_phase: float
    sample_phase: float
    margin_high: float
    margin_low: float
    width: float
    margin_left: float
    margin_right: float
    ui: float


def _window(parameters, phases):
    phases = phase_array(phases)
    if np.any(phases <= 0) or np.any(np.diff(phases) <= 0):
        raise MeasurementError("phases must be positive and rising, measured from the launch of the decided bit")
    return phases, window_bits(parameters.ui, len(parameters.rise) * parameters.step, phases)


def worst_levels(parameters, phases):
    phases, bits = _window(parameters, phases)
    rising, falling = edge_responses(parameters, phases[:, None] - bits[None, :] * parameters.ui)
    cursor = int(np.flatnonzero(bits == 0)[0])
    high = parameters.level_high - parameters.level_low
    worst_one = pattern_extremes(rising, falling, high, cursor, 1)[0]
    worst_zero = pattern_extremes(rising, falling, high, cursor, 0)[1]
    return parameters.level_low + worst_one, parameters.level_low + worst_zero


def brute_force_levels(parameters, phases):
    phases, bits = _window(parameters, phases)
    count = len(bits) + 1
    if count > BRUTE_FORCE_BITS:
        raise MeasurementError(f"{count} bits in the response span are too many to enumerate")
    patterns = (np.arange(2 ** count)[:, None] >> np.arange(count)[None, :]) & 1
    v = pattern_waveform(parameters, patterns, phases, start=(bits[0] - 1) * parameters.ui)
    cursor = patterns[:, 1 - bits[0]]
    return v[cursor == 1].min(axis=0), v[cursor == 0].max(axis=0)


def open_regions(phases, margin):
    open_ = margin > 0
    if open_[0] or open_[-1]:
        raise MeasurementError("eye at the threshold is open at the first or last phase, so its width is unknown")
    edges = np.flatnonzero(np.diff(open_.astype(int)))

    def crossing(index):
        return phases[index] + (phases[index + 1] - phases[index]) * margin[index] / (margin[index] - margin[index + 1])

    return [(crossing(rise), crossing(fall)) for rise, fall in zip(edges[::2], edges[1::2])]


def _eye(parameters, threshold, phases, sample_phase, levels):
    phases = phase_array(phases)
    worst_one, worst_zero = levels(parameters, phases)
    opening = worst_one - worst_zero
    best = int(np.argmax(opening))
    regions = open_regions(phases, np.minimum(worst_one - threshold, threshold - worst_zero))
    if sample_phase is None:
        if regions:
            left, right = max(regions, key=lambda region: region[1] - region[0])
            sample_phase = (left + right) / 2
        else:
            sample_phase = phases[best]

    region = next((region for region in regions if region[0] <= sample_phase <= region[1]), None)
    left, right = (sample_phase, sample_phase) if region is None else region
    one, zero = levels(parameters, [sample_phase])
    return PeakDistortionEye(phases, worst_one, worst_zero, float(threshold), float(opening[best]),
                             float(phases[best]), float(sample_phase), float(one[0] - threshold),
                             float(threshold - zero[0]), float(right - left), float(sample_phase - left),
                             float(right - sample_phase), parameters.ui)


def peak_distortion_eye(parameters, threshold, phases, sample_phase=None):
    return _eye(parameters, threshold, phases, sample_phase, worst_levels)


def brute_force_eye(parameters, threshold, phases, sample_phase=None):
    return _eye(parameters, threshold, phases, sample_phase, brute_force_levels)
