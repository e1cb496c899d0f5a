from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

UI = 62.5e-12


@dataclass
class Eye:
    height_mv: float
    width_ui: float
    best_phase: float
    phase: np.ndarray
    opening_mv: np.ndarray
    ui: float


def fold_opening_mv(time, v, t0, bits, ui=UI, phases=64):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = np.asarray(bits)
    if time.shape != v.shape:
        raise MeasurementError("eye waveform and time vectors differ in shape")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("eye bits must be a stream of 0 and 1")
    if bits.all() or not bits.any():
        raise MeasurementError("eye needs both ones and zeros")
    stop = t0 + len(bits) * ui
    if t0 < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"eye window {t0:.6g} to {stop:.6g} s lies outside the data {time[0]:.6g} to {time[-1]:.6g} s")

    phase = np.arange(phases) * ui / phases
    samples = np.interp(t0 + np.arange(len(bits))[:, None] * ui + phase[None, :], time, v)
    return (samples[bits == 1].min(axis=0) - samples[bits == 0].max(axis=0)) * 1e3


def open_regions(opening, ui=UI):
    opening = np.asarray(opening, dtype=float)
    step = ui / len(opening)
    open_ = opening > 0
    if open_[0] or open_[-1]:
        # a correctly placed slot starts inside a transition, so an eye open there was cut by a wrong t0
        raise MeasurementError("eye is open at the slot boundary, so the bit start t0 is misplaced")

    edges = np.nonzero(np.diff(open_.astype(int)))[0]
    regions = []
    for rise, fall in zip(edges[::2], edges[1::2]):
        left = (rise + opening[rise] / (opening[rise] - opening[rise + 1])) * step
        right = (fall + opening[fall] / (opening[fall] - opening[fall + 1])) * step
        regions.append((left, right))
    return regions


def _best_region(opening, ui):
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        return best, None
    best_phase = best * ui / len(opening)
    region = next(region for region in open_regions(opening, ui) if region[0] <= best_phase <= region[1])
    return best, region


def measure_eye(time, v, t0, bits, ui=UI, phases=64):
    opening = fold_opening_mv(time, v, t0, bits, ui, phases)
    phase = np.arange(phases) * ui / phases
    best, region = _best_region(opening, ui)
    width = 0.0 if region is None else (region[1] - region[0]) / ui
    return Eye(float(opening[best]), float(width), float(phase[best]), phase, opening, ui)


def find_bit_start(time, v, bits, guess, search, ui=UI, phases=64):
    step = ui / phases
    candidates = guess + np.arange(-round(search / step), round(search / step) + 1) * step
    widths = np.zeros(len(candidates))
    for index, t0 in enumerate(candidates):
        opening = fold_opening_mv(time, v, t0, bits, ui, phases)
        if opening[0] <= 0 and opening[-1] <= 0:
            region = _best_region(opening, ui)[1]
            widths[index] = 0.0 if region is None else region[1] - region[0]
    if widths.max() <= 0:
        raise MeasurementError(f"no bit start within {search:.3g} s of {guess:.6g} s gives an open eye")

    # centre of the longest run of starts that give the widest eye
    widest = np.isclose(widths, widths.max(), rtol=0, atol=1e-18)
    runs, start = [], None
    for index, flag in enumerate(np.append(widest, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start))
            start = None
    length, start = max(runs)
    return float(candidates[start + (length - 1) // 2])


def edge_distances(sample_phase, opening, ui=UI):
    if not 0 <= sample_phase < ui:
        raise MeasurementError(f"sample phase {sample_phase:.6g} s is not within one UI")
    regions = open_regions(opening, ui)
    if not regions:
        raise MeasurementError("eye is closed at every phase, so no edge can be measured")

    # outside every open region the nearest one is used, so one distance comes out negative
    left, right = min(regions, key=lambda region: max(region[0] - sample_phase, sample_phase - region[1], 0.0))
    return (sample_phase - left) * 1e12, (right - sample_phase) * 1e12
