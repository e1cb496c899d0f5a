from dataclasses import dataclass

import numpy as np

from . import words
from .errors import MeasurementError

CLOCK_PERIOD = 125e-12


def falling_edges(time, v, threshold):
    return words.rising_edges(time, -np.asarray(v, dtype=float), -threshold)


def paired_delays(source, target, what, largest_jump=CLOCK_PERIOD / 4):
    """Delay of each target edge after the source edge of the same count, from a line that starts at rest.

    Returns the source edge times, the target edge times and their delays.
    """
    source = np.asarray(source, dtype=float)
    target = np.asarray(target, dtype=float)
    if len(target) < 2:
        raise MeasurementError(f"{what}: {len(target)} output edges")
    if len(target) > len(source):
        raise MeasurementError(f"{what}: {len(target)} output edges after {len(source)} input edges")
    delays = target - source[:len(target)]
    if delays.min() <= 0:
        raise MeasurementError(f"{what}: an output edge comes before its input edge")
    # A lost or extra edge shifts the pairing by one period, so the delay jumps by about a period.
    jumps = np.abs(np.diff(delays))
    if jumps.max() > largest_jump:
        at = target[1:][np.argmax(jumps)]
        raise MeasurementError(f"{what}: delay jumps by {jumps.max() * 1e12:.1f} ps at {at * 1e9:.3f} ns, "
                               "an edge was lost or added")
    return source[:len(target)], target, delays


# two edges of one direction at a held code agree this closely once the line has settled
SETTLED = 0.05e-12


@dataclass
class Segment:
    code: int
    start: float
    end: float
    settle: float


def held_delays(entered, left, binary_done, segments, what, settled=SETTLED):
    """Delay of each held code, from the last edge that crossed the line at that code alone, and the largest spread
    of the edges counted at one code.

    entered, left and binary_done are the times at which each edge of one direction entered the line, left it and
    passed the last node that carries binary loads. An edge counts for a segment when it entered the segment's
    settle time after the change and passed the binary loads before the next change. Every segment needs two such
    edges, and they must agree within settled.
    """
    entered, left, delays = paired_delays(entered, left, what)
    count = len(left)
    binary_done = np.asarray(binary_done, dtype=float)
    if len(binary_done) < count:
        raise MeasurementError(f"{what}: {len(binary_done)} edges at the binary loads for {count} through the line")
    binary_done = binary_done[:count]
    if np.any(binary_done <= entered) or np.any(binary_done >= left):
        raise MeasurementError(f"{what}: an edge at the binary loads lies outside its crossing of the line")
    result, largest = [], 0.0
    for segment in segments:
        chosen = delays[(entered >= segment.start + segment.settle) & (binary_done <= segment.end)]
        if len(chosen) < 2:
            raise MeasurementError(f"{what}: {len(chosen)} edges crossed the line at code {segment.code} alone "
                                   f"({segment.start * 1e12:.0f} to {segment.end * 1e12:.0f} ps), 2 needed")
        spread = float(chosen.max() - chosen.min())
        if spread > settled:
            raise MeasurementError(f"{what}: code {segment.code} has not settled, its last edges differ by "
                                   f"{spread * 1e12:.3f} ps")
        result.append(float(chosen[-1]))
        largest = max(largest, spread)
    return result, largest


@dataclass
class Steps:
    codes: list
    delays: list
    largest: float
    smallest: float
    at: int
    range: float


def steps(codes, delays, what):
    """Steps between neighbouring codes, and the range, of one edge's delay against code."""
    codes = list(codes)
    if len(codes) != len(delays):
        raise MeasurementError(f"{what}: {len(codes)} codes and {len(delays)} delays")
    if codes != list(range(codes[0], codes[0] + len(codes))) or len(codes) < 2:
        raise MeasurementError(f"{what}: the codes are not consecutive")
    delays = np.asarray(delays, dtype=float)
    if not np.all(np.isfinite(delays)):
        raise MeasurementError(f"{what}: a delay is not finite")
    step = np.diff(delays)
    worst = int(np.argmax(np.abs(step)))
    return Steps(codes, list(delays), float(abs(step[worst])), float(step.min()), codes[worst],
                 float(delays[-1] - delays[0]))


def worst(found):
    """Largest step, its code, the smallest step and the shorter range over the edges of {edge: Steps}."""
    if not found:
        raise MeasurementError("no edge measured")
    largest = max(found.values(), key=lambda steps: steps.largest)
    return (largest.largest, largest.at, min(steps.smallest for steps in found.values()),
            min(steps.range for steps in found.values()))


def sweep_range_margin(range_, largest, ui=CLOCK_PERIOD / 2):
    """Range left over two UI and two of the largest steps, which the training sweep needs to see an eye with
    errors at both ends wherever the lane's skew falls."""
    if not (np.isfinite(range_) and np.isfinite(largest)) or largest < 0:
        raise MeasurementError(f"range {range_} and largest step {largest} do not give a margin")
    return float(range_ - 2 * ui - 2 * largest)


def whole_periods(phase, estimate, period=CLOCK_PERIOD):
    """The delay that is phase modulo one period and lies nearest the estimate."""
    return phase + period * round((estimate - phase) / period)


def phase(source, target, window, period=CLOCK_PERIOD, what="delay"):
    """Delay modulo one period of the target edges in the window after the source edges before them."""
    source = np.asarray(source, dtype=float)
    target = np.asarray(target, dtype=float)
    target = target[(target > window[0]) & (target <= window[1])]
    if len(target) < 2:
        raise MeasurementError(f"{what}: {len(target)} edges in the window")
    index = np.searchsorted(source, target) - 1
    if index.min() < 0:
        raise MeasurementError(f"{what}: an edge arrives before any input edge")
    delays = (target - source[index]) % period
    angle = np.exp(2j * np.pi * delays / period)
    if abs(np.mean(angle)) < 0.99:
        raise MeasurementError(f"{what}: delays spread from {delays.min() * 1e12:.1f} to "
                               f"{delays.max() * 1e12:.1f} ps")
    return float(np.angle(np.mean(angle)) % (2 * np.pi) * period / (2 * np.pi))
