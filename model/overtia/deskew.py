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


@dataclass
class Segment:
    code: int
    start: float
    end: float
    settle: float
    # thermometer group switched in at the end of the segment, 0 for none
    group: int = 0


def code_delays(entered, left, binary_done, group_done, segments, what):
    """Mean delay a code segment, from the edges that crossed the line at that code alone.

    entered, left and binary_done are the times at which each edge of one direction entered the line, left it and
    passed the last node that carries binary loads; group_done maps a thermometer group to the times at which the
    same edges passed its last node. An edge counts for a segment when it entered the segment's settle time after
    the change, passed the binary loads before the next change and, where that change switches a thermometer
    group in, passed the group too.
    """
    entered, left, delays = paired_delays(entered, left, what)
    count = len(left)

    def crossings(times, name):
        times = np.asarray(times, dtype=float)
        if len(times) < count:
            raise MeasurementError(f"{what}: {len(times)} edges at {name} for {count} through the line")
        times = times[:count]
        if np.any(times <= entered) or np.any(times >= left):
            raise MeasurementError(f"{what}: an edge at {name} lies outside its crossing of the line")
        return times

    binary_done = crossings(binary_done, "the binary loads")
    result = []
    for segment in segments:
        chosen = (entered >= segment.start + segment.settle) & (binary_done <= segment.end)
        if segment.group:
            if segment.group not in group_done:
                raise MeasurementError(f"{what}: no probe on thermometer group {segment.group}")
            chosen &= crossings(group_done[segment.group], f"group {segment.group}") <= segment.end
        if not chosen.any():
            raise MeasurementError(f"{what}: no edge crossed the line at code {segment.code} alone "
                                   f"({segment.start * 1e12:.0f} to {segment.end * 1e12:.0f} ps)")
        result.append(float(np.mean(delays[chosen])))
    return result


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
