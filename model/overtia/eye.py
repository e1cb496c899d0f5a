from dataclasses import dataclass, replace

import numpy as np

from .errors import MeasurementError

UI = 62.5e-12
PHASES = 256


@dataclass
class Eye:
    height_mv: float
    width_ui: float
    best_phase: float
    phase: np.ndarray
    opening_mv: np.ndarray
    ui: float
    threshold: float
    lowest_one_mv: np.ndarray
    highest_zero_mv: np.ndarray
    sample_phase: float
    margin_high_mv: float
    margin_low_mv: float
    margin_left_ps: float
    margin_right_ps: float


def fold_phases(ui=UI, phases=PHASES):
    # two UI around the slot, so an eye open over most of the UI never meets the ends of the fold
    return (np.arange(2 * phases) - phases // 2) * ui / phases


def fold_levels(time, v, t0, bits, ui=UI, phases=PHASES):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = np.asarray(bits)
    if time.shape != v.shape:
        raise MeasurementError("eye waveform and time vectors differ in shape")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("eye bits must be a stream of 0 and 1")
    if bits.all() or not bits.any():
        raise MeasurementError("eye needs both ones and zeros")
    phase = fold_phases(ui, phases)
    begin, stop = t0 + phase[0], t0 + (len(bits) - 1) * ui + phase[-1]
    if begin < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"eye window {begin:.6g} to {stop:.6g} s lies outside the data {time[0]:.6g} to {time[-1]:.6g} s")

    samples = np.interp(t0 + np.arange(len(bits))[:, None] * ui + phase[None, :], time, v)
    return phase, samples[bits == 1].min(axis=0), samples[bits == 0].max(axis=0)


def open_regions(phase, margin):
    phase = np.asarray(phase, dtype=float)
    margin = np.asarray(margin, dtype=float)
    open_ = margin > 0
    if open_[0] or open_[-1]:
        raise MeasurementError("eye is open at the slot boundary, so the bit start t0 is misplaced by half a UI")

    edges = np.flatnonzero(np.diff(open_.astype(int)))

    def crossing(index):
        step = phase[index + 1] - phase[index]
        return phase[index] + step * margin[index] / (margin[index] - margin[index + 1])

    return [(crossing(rise), crossing(fall)) for rise, fall in zip(edges[::2], edges[1::2])]


def _nearest(regions, sample_phase):
    return min(regions, key=lambda region: max(region[0] - sample_phase, sample_phase - region[1], 0.0))


def sampled(eye, sample_phase):
    regions = open_regions(eye.phase, np.minimum(eye.lowest_one_mv, -eye.highest_zero_mv))
    if not regions:
        raise MeasurementError("eye is closed at the threshold at every phase, so no edge can be measured")

    # a phase given modulo one UI is placed on the copy nearest the eye
    widest = max(regions, key=lambda region: region[1] - region[0])
    copies = sample_phase + eye.ui * np.array([-1.0, 0.0, 1.0])
    sample_phase = float(min(copies, key=lambda copy: abs(copy - (widest[0] + widest[1]) / 2)))
    left, right = _nearest(regions, sample_phase)
    inside = left <= sample_phase <= right
    return replace(eye, sample_phase=sample_phase, width_ui=(right - left) / eye.ui if inside else 0.0,
                   margin_high_mv=float(np.interp(sample_phase, eye.phase, eye.lowest_one_mv)),
                   margin_low_mv=float(-np.interp(sample_phase, eye.phase, eye.highest_zero_mv)),
                   margin_left_ps=(sample_phase - left) * 1e12, margin_right_ps=(right - sample_phase) * 1e12)


def measure_eye(time, v, t0, bits, ui=UI, phases=PHASES, threshold=0.0, sample_phase=None):
    phase, ones, zeros = fold_levels(time, v, t0, bits, ui, phases)
    opening = (ones - zeros) * 1e3

    # the best phase is sought within one UI around the inner eye, because the rest of the fold compares
    # each bit with its neighbours' slots
    inner = open_regions(phase, opening)
    centre = (sum(max(inner, key=lambda region: region[1] - region[0])) / 2) if inner else ui / 2
    best = int(np.argmax(np.where(np.abs(phase - centre) <= ui / 2, opening, -np.inf)))
    lowest_one, highest_zero = (ones - threshold) * 1e3, (zeros - threshold) * 1e3
    eye = Eye(float(opening[best]), 0.0, float(phase[best]), phase, opening, ui, float(threshold), lowest_one,
              highest_zero, float("nan"), float("nan"), float("nan"), float("nan"), float("nan"))
    regions = open_regions(phase, np.minimum(lowest_one, -highest_zero))
    if not regions:
        return replace(eye, sample_phase=float(phase[best]), margin_high_mv=float(lowest_one[best]),
                       margin_low_mv=float(-highest_zero[best]))
    if sample_phase is None:
        left, right = max(regions, key=lambda region: region[1] - region[0])
        sample_phase = (left + right) / 2
    return sampled(eye, sample_phase)


def find_bit_start(time, v, bits, guess, search, ui=UI, phases=PHASES):
    # the fold spans two UI, so starts a quarter UI apart always hold one whole eye; the best is then moved
    # to put the inner eye's centre in the middle of the slot
    candidates = guess + np.arange(-np.floor(search / (ui / 4)), np.floor(search / (ui / 4)) + 1) * ui / 4
    phase = fold_phases(ui, phases)
    time = np.asarray(time, dtype=float)
    candidates = candidates[(candidates + phase[0] >= time[0])
                            & (candidates + (len(bits) - 1) * ui + phase[-1] <= time[-1])]
    best_width, best_start = 0.0, None
    for t0 in candidates:
        phase, ones, zeros = fold_levels(time, v, t0, bits, ui, phases)
        try:
            regions = open_regions(phase, ones - zeros)
        except MeasurementError:
            continue
        for left, right in regions:
            if right - left > best_width + 1e-15:
                best_width, best_start = right - left, t0 + (left + right) / 2 - ui / 2
    if best_start is None:
        raise MeasurementError(f"no bit start within {search:.3g} s of {guess:.6g} s gives an open eye")
    return float(best_start)


def edge_distances(sample_phase, eye):
    if not 0 <= sample_phase < eye.ui:
        raise MeasurementError(f"sample phase {sample_phase:.6g} s is not within one UI")
    # outside every open region the nearest one is used, so one distance comes out negative
    measured = sampled(eye, sample_phase)
    return measured.margin_left_ps, measured.margin_right_ps
