import numpy as np

from .errors import MeasurementError

NEIGHBOURS = ("left", "right")


def resampled_edge(time, voltage, launch, step, span):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise MeasurementError("edge waveform and time vectors must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("edge waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("edge waveform time does not rise")
    if not step > 0 or not span > step:
        raise MeasurementError("edge response step and span must be positive, with the span longer than a step")
    if launch < time[0] or launch + span > time[-1]:
        raise MeasurementError(
            f"edge response {launch:.6g} to {launch + span:.6g} s lies outside the data "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    return np.interp(launch + np.arange(round(span / step) + 1) * step, time, voltage)


def edge_responses(parameters, delays):
    return _edge_steps(parameters.rise, parameters.fall, parameters.step, delays)


def _edge_steps(rise, fall, step, delays):
    # each edge as a change from the level before it, zero before launch and held after the record ends
    index = np.clip(np.asarray(delays, dtype=float) / step, 0.0, len(rise) - 1)
    return _interpolated(rise - rise[0], index), _interpolated(fall - fall[0], index)


def _interpolated(table, index):
    # np.interp is slow on large scattered inputs, so the linear interpolation is written out
    base = np.minimum(index.astype(np.intp), len(table) - 2)
    return table[base] + (index - base) * (table[base + 1] - table[base])


def _bit_array(bits):
    bits = np.asarray(bits)
    if bits.ndim < 1 or bits.shape[-1] < 1:
        raise MeasurementError("a pattern needs at least one bit")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("pattern bits must be 0 or 1")
    return bits.astype(np.int8)


def _double_edge_sum(rise, fall, step, ui, bits, times, start):
    bits = _bit_array(bits)
    times = np.asarray(times, dtype=float)
    start = np.asarray(start, dtype=float)
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(start))):
        raise MeasurementError("pattern times must be finite")

    size = len(rise) + 1
    table, slope = _step_table(rise, fall)
    launches = start[..., None] + np.arange(1, bits.shape[-1]) * ui
    index = np.clip((times[..., :, None] - launches[..., None, :]) * (1.0 / step), 0.0, size - 1)
    base = index.astype(np.intp)
    fraction = index - base
    changes = np.diff(bits, axis=-1)[..., None, :]
    base = base + (changes < 0) * size + (changes == 0) * (2 * size)
    steps = table[base] + fraction * slope[base]
    return np.where(bits[..., :1] == 1, rise[-1], rise[0]) + np.add.reduce(steps, axis=-1)


_tables = {}


def _step_table(rise, fall):
    # rise steps, fall steps and zeros in one table, so a bit costs one lookup; it is kept for read-only
    # responses because building it costs more than a whole call
    key = (id(rise), id(fall))
    if key in _tables and _tables[key][0] is rise and _tables[key][1] is fall and not rise.flags.writeable:
        return _tables[key][2:]
    table = np.concatenate((rise - rise[0], rise[-1:] - rise[0], fall - fall[0], fall[-1:] - fall[0],
                            np.zeros(len(rise) + 1)))
    slope = np.append(np.diff(table), 0.0)
    slope[len(rise):len(rise) + 1] = 0.0
    slope[2 * len(rise) + 1:2 * len(rise) + 2] = 0.0
    if not rise.flags.writeable and not fall.flags.writeable:
        if len(_tables) > 16:
            _tables.clear()
        _tables[key] = (rise, fall, table, slope)
    return table, slope


def pattern_waveform(parameters, bits, times, start=0.0):
    # the line is settled at the first bit's level before that bit; bits (..., N) and times (..., M) broadcast
    return _double_edge_sum(parameters.rise, parameters.fall, parameters.step, parameters.ui, bits, times, start)


def crosstalk_waveform(parameters, left_bits, right_bits, times, start=0.0):
    # change at the victim's slicer input from neighbours held low before their first bits
    total = 0.0
    for side, bits in zip(NEIGHBOURS, (left_bits, right_bits)):
        rise = parameters.crosstalk[f"{side}_rise"]
        fall = parameters.crosstalk[f"{side}_fall"]
        total = total + _double_edge_sum(rise, fall, parameters.step, parameters.ui, bits, times, start) - rise[0]
    return total


def pattern_extremes(rising, falling, high, cursor=None, cursor_bit=None):
    # rising and falling (phases, bits) hold each window bit's edge, oldest first, after a free settled bit at
    # 0 or high; an edge depends only on its bit and the one before, so the last bit is the whole state
    rising = np.atleast_2d(rising)
    falling = np.atleast_2d(falling)
    shape = rising.shape[:1]
    low_sum = [np.zeros(shape), np.full(shape, float(high))]
    high_sum = [np.zeros(shape), np.full(shape, float(high))]
    for index in range(rising.shape[1]):
        rise, fall = rising[:, index], falling[:, index]
        low_sum = [np.minimum(low_sum[0], low_sum[1] + fall), np.minimum(low_sum[0] + rise, low_sum[1])]
        high_sum = [np.maximum(high_sum[0], high_sum[1] + fall), np.maximum(high_sum[0] + rise, high_sum[1])]
        if index == cursor:
            low_sum[1 - cursor_bit] = np.full(shape, np.inf)
            high_sum[1 - cursor_bit] = np.full(shape, -np.inf)
    return np.minimum(*low_sum), np.maximum(*high_sum)


def window_bits(ui, span, phases):
    # bits launched before the window have settled at every phase, bits after it are not launched yet
    first = min(int(np.floor((np.min(phases) - span) / ui)) + 1, 0)
    last = max(int(np.ceil(np.max(phases) / ui)) - 1, 0)
    return np.arange(first, last + 1)


def phase_array(phases):
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    if phases.ndim != 1 or len(phases) < 1 or not np.all(np.isfinite(phases)):
        raise MeasurementError("phases must be a finite one-dimensional array")
    return phases


def crosstalk_peak(parameters, phases):
    phases = phase_array(phases)
    lowest, highest = 0.0, 0.0
    for side in NEIGHBOURS:
        rise = parameters.crosstalk[f"{side}_rise"]
        fall = parameters.crosstalk[f"{side}_fall"]
        if rise.ndim != 1 or len(rise) < 2 or rise.shape != fall.shape:
            raise MeasurementError(f"{side} crosstalk responses must be sampled waveforms of equal length")
        bits = window_bits(parameters.ui, len(rise) * parameters.step, phases)
        rising, falling = _edge_steps(rise, fall, parameters.step, phases[:, None] - bits[None, :] * parameters.ui)
        smallest, largest = pattern_extremes(rising, falling, rise[-1] - rise[0])
        lowest, highest = lowest + smallest, highest + largest
    return np.maximum(-lowest, highest)
