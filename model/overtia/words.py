import numpy as np

from .errors import MeasurementError


def rising_edges(time, v, threshold):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.shape != v.shape or time.ndim != 1:
        raise MeasurementError("clock and time vectors differ in shape")
    below = v[:-1] < threshold
    above = v[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, v, at):
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError(
            f"sample time outside the simulated span {time[0]:.6g} to {time[-1]:.6g} s")
    return np.interp(at, time, np.asarray(v, dtype=float))


def serial_stream(time, vectors, serial_order, edges, delay, vdd):
    missing = [name for name in serial_order if name not in vectors]
    if missing:
        raise MeasurementError(f"demux outputs missing from the data: {', '.join(missing)}")
    if len(set(serial_order)) != len(serial_order):
        raise MeasurementError("serial order names an output twice")
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no word clock edge to sample on")

    at = edges + delay
    levels = np.stack([sample(time, vectors[name], at) for name in serial_order], axis=1)
    return (levels > vdd / 2).astype(np.uint8).reshape(-1)
