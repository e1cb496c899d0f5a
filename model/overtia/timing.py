from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

EDGES = ("rise", "fall", "both")


@dataclass(frozen=True)
class Margins:
    setup: float
    hold: float
    setup_at: float
    hold_at: float
    edges: int


def _waveform(time, v, what):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or time.shape != v.shape:
        raise MeasurementError(f"{what}: waveform and time vectors differ in shape")
    if len(time) < 2:
        raise MeasurementError(f"{what}: waveform holds fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{what}: waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{what}: time does not increase")
    return time, v


def crossings(time, v, threshold, edge="both", what="signal"):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    time, v = _waveform(time, v, what)

    # a point on the threshold counts as above it
    above = v >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transitions(time, v, threshold, what="signal"):
    return (len(crossings(time, v, threshold, "rise", what)), len(crossings(time, v, threshold, "fall", what)))


def setup_hold(changes, edges, start=None, stop=None, what="interface"):
    changes = np.sort(np.asarray(changes, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if changes.ndim != 1 or edges.ndim != 1:
        raise MeasurementError(f"{what}: data changes and sampling edges must be one-dimensional")
    if not (np.all(np.isfinite(changes)) and np.all(np.isfinite(edges))):
        raise MeasurementError(f"{what}: a data change or sampling edge is not finite")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if not len(edges):
        raise MeasurementError(f"{what}: no sampling edge inside the window")
    if not len(changes):
        raise MeasurementError(f"{what}: the data never changes")

    # setup runs from the last change at or before the edge, hold to the first change after it
    before = np.searchsorted(changes, edges, side="right") - 1
    after = before + 1
    has_before = before >= 0
    has_after = after < len(changes)
    if not has_before.any():
        raise MeasurementError(f"{what}: no data change before any sampling edge")
    if not has_after.any():
        raise MeasurementError(f"{what}: no data change after any sampling edge")

    setup = edges[has_before] - changes[before[has_before]]
    hold = changes[after[has_after]] - edges[has_after]
    worst_setup = int(np.argmin(setup))
    worst_hold = int(np.argmin(hold))
    return Margins(setup=float(setup[worst_setup]), hold=float(hold[worst_hold]),
                   setup_at=float(edges[has_before][worst_setup]), hold_at=float(edges[has_after][worst_hold]),
                   edges=len(edges))


def worst(margins):
    margins = list(margins)
    if not margins:
        raise MeasurementError("no margins to take the worst of")
    setup = min(margins, key=lambda item: item.setup)
    hold = min(margins, key=lambda item: item.hold)
    return Margins(setup=setup.setup, hold=hold.hold, setup_at=setup.setup_at, hold_at=hold.hold_at,
                   edges=sum(item.edges for item in margins))
