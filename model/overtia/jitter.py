from dataclasses import dataclass

import numpy as np

from . import neighbours, words
from .errors import MeasurementError
from .prbs import prbs7
from .spice import deskew_levels, deskew_nodes, sources
from .timing import crossings

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
DRIVER_EDGE = 20e-12
INPUT_RESISTANCE = 200
DESKEW_CODE = 64
NEIGHBOUR_SEEDS = {"data_left": 0x2A5B, "data_right": 0x6D13, "clock_left": 0x1C47, "clock_right": 0x5E29}

# serializer timing as in the lane: reset, then a new 8-bit word every 2 GHz period
RB_TX = 310e-12
WORD_CHANGE = 450e-12
WORD_SPAN = 8 * UI
# The first ck edge comes 1.1 ns (tt) to 1.3 ns (ss) into the run and the first periods are short, so edges before
# SETTLED are left out.
SETTLED = 2.5e-9
STOP = 7.5e-9
TIME_STEP = "2p"
MIN_EDGES = 8


@dataclass
class SamplingJitter:
    early: float
    late: float
    early_edges: int
    late_edges: int


@dataclass
class ClockJitter:
    early: float
    late: float
    phases: dict
    delays: dict
    tie_pp: float
    edges: int


def _times(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{what} must be a one-dimensional array of times")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} holds a time that is not finite")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{what} must rise")
    return values


def _nearest(times, targets, tolerance):
    # index of the time within tolerance of each target, or -1 where there is none
    index = np.clip(np.searchsorted(times, targets), 1, max(len(times) - 1, 1))
    below, above = times[index - 1], times[np.minimum(index, len(times) - 1)]
    pick = np.where(np.abs(targets - below) <= np.abs(above - targets), index - 1, index)
    pick = np.minimum(pick, len(times) - 1)
    return np.where(np.abs(times[pick] - targets) <= tolerance, pick, -1)


def sampling_jitter(edges, launches, ui, delay):
    """Early and late peaks of the sampling edges against the launches of the bits they sample.

    delay is the time from a bit's launch to the edge that samples it, known to within a quarter UI. Each edge is
    measured from the launch crossing that opens its bit and to the one that closes it, where the bit has them.
    """
    edges = _times(edges, "sampling edges")
    launches = _times(launches, "data launches")
    if not ui > 0 or not np.isfinite(delay):
        raise MeasurementError("unit interval must be positive and the sampling delay finite")
    if len(launches) < 2:
        raise MeasurementError(f"only {len(launches)} data launches")

    opening = _nearest(launches, edges - delay, ui / 2)
    closing = _nearest(launches, edges - delay + ui, ui / 2)
    after = edges[opening >= 0] - launches[opening[opening >= 0]]
    before = launches[closing[closing >= 0]] - edges[closing >= 0]
    if len(after) < MIN_EDGES or len(before) < MIN_EDGES:
        raise MeasurementError(
            f"{len(after)} edges with an opening launch and {len(before)} with a closing one, "
            f"at least {MIN_EDGES} of each needed")
    if np.ptp(after) > ui / 2 or np.ptp(before) > ui / 2:
        raise MeasurementError("sampling edges wander by more than half a UI against the data launches")

    # the median is the jitter-free position, because a duty error or a static skew is a term of its own
    return SamplingJitter(float(np.median(after) - after.min()), float(np.median(before) - before.min()),
                          len(after), len(before))


def data_delay(launches, arrivals, ui, longest=16):
    """Delay from the launch of a bit to its arrival, whole UIs found by matching the two crossing patterns."""
    launches = _times(launches, "data launches")
    arrivals = _times(arrivals, "data arrivals")
    if len(launches) < MIN_EDGES or len(arrivals) < MIN_EDGES:
        raise MeasurementError("too few data crossings to match launches with arrivals")
    fraction = np.angle(np.mean(np.exp(2j * np.pi * (arrivals[:, None] - launches[None, :]) / ui)))
    fraction = float(fraction % (2 * np.pi) * ui / (2 * np.pi))
    scores = []
    for count in range(longest + 1):
        delay = fraction + count * ui
        matched = _nearest(arrivals, launches + delay, ui / 4) >= 0
        inside = (launches + delay > arrivals[0] - ui / 4) & (launches + delay < arrivals[-1] + ui / 4)
        scores.append(np.count_nonzero(matched & inside) / max(np.count_nonzero(inside), 1))
    best = int(np.argmax(scores))
    if scores[best] < 0.9:
        raise MeasurementError(f"data arrivals match their launches at {scores[best]:.0%} of crossings at best")
    delay = fraction + best * ui
    matched = _nearest(arrivals, launches + delay, ui / 4)
    return float(np.median(arrivals[matched[matched >= 0]] - launches[matched >= 0]))


def sampling_delay(edges, launches, arrivals, ui):
    # the launch-to-arrival delay plus the edge's place within the bit at the slicer input
    edges = _times(edges, "sampling edges")
    arrival = data_delay(launches, arrivals, ui)
    grid = _times(arrivals, "data arrivals")
    previous = np.searchsorted(grid, edges) - 1
    inside = previous >= 0
    if not inside.any():
        raise MeasurementError("no data arrival before any sampling edge")
    place = (edges[inside] - grid[previous[inside]]) % ui
    place = float(np.angle(np.mean(np.exp(2j * np.pi * place / ui))) % (2 * np.pi) * ui / (2 * np.pi))
    return arrival + place


def time_interval_error(edges, period):
    # against the straight line through the edges at the nominal period
    edges = _times(edges, "clock edges")
    if len(edges) < MIN_EDGES:
        raise MeasurementError(f"only {len(edges)} clock edges")
    count = np.round((edges - edges[0]) / period)
    slope, offset = np.polyfit(count, edges, 1)
    return edges - (offset + slope * count)


def jitter_inputs(vdd, stop=STOP):
    pattern = prbs7(int(np.ceil(stop / UI)) + 16)
    words_sent = pattern[:len(pattern) // 8 * 8].reshape(-1, 8)
    ramp = DRIVER_EDGE / 0.8
    lines = []
    for position in range(8):
        levels = words_sent[:, position] * vdd
        points = [(0.0, levels[0])]
        for word in range(1, len(levels)):
            change = WORD_CHANGE + (word - 1) * WORD_SPAN
            points += [(change - ramp / 2, levels[word - 1]), (change + ramp / 2, levels[word])]
        lines.append(f"vd{position} d{position}_src 0 {neighbours.pwl_text(points)}")
        lines.append(f"rd{position} d{position}_src d{position} {INPUT_RESISTANCE}")
    return "\n".join(lines) + "\n"


def running_neighbours(path, vdd, stop=STOP, seeds=NEIGHBOUR_SEEDS):
    # every quiet neighbour input of the path is driven by a PRBS15 source through 50 ohm instead
    count = int(np.ceil(stop / UI)) + 2
    for name in seeds:
        quiet = f"r{name}_in {name}_in 0 50\n"
        if path.count(quiet) != 1:
            raise MeasurementError(f"the delay path does not end neighbour {name} in one quiet 50 ohm")
        points = neighbours.pwl_points(neighbours.prbs15(count, seeds[name]), DRIVER_EDGE, vdd)
        path = path.replace(quiet, f"v{name} {name}_bits 0 {neighbours.pwl_text(points)}\n"
                                   f"r{name}_source {name}_bits {name}_in {neighbours.SOURCE_RESISTANCE}\n")
    return path


def jitter_deck(setup, code_lines, path, control, deskew_code=DESKEW_CODE, stop=STOP):
    vdd = setup.vdd
    deskew = deskew_nodes()
    return f"""sampling-edge jitter against the data, PRBS on the data and every neighbour
{setup.includes()}
vsupply vdd 0 {{vdd}}
{sources("ctl", ["stby", "hold", "mid"], [0, 0, 0], vdd)}
{sources("ctl", ["oe", "rb", "run"], [1, 1, 1], vdd)}
{code_lines}
{sources("code", deskew, deskew_levels(deskew_code), vdd)}
Xbias nb pb stby vdd 0 bias_gen

* both serializers on the shared 8 GHz lines, as in the slice
vck8 ck8_src 0 pulse(0 {{vdd}} 100p {DRIVER_EDGE:g} {DRIVER_EDGE:g} {UI - DRIVER_EDGE:g} {CLOCK_PERIOD:g})
vck8b ck8b_src 0 pulse({{vdd}} 0 100p {DRIVER_EDGE:g} {DRIVER_EDGE:g} {UI - DRIVER_EDGE:g} {CLOCK_PERIOD:g})
rck8 ck8_src ck8 50
rck8b ck8b_src ck8b 50
vrb_tx rb_tx_src 0 pwl(0 0 {RB_TX:g} 0 {RB_TX + 15e-12:g} {{vdd}})
rrb_tx rb_tx_src rb_tx 200
{jitter_inputs(vdd, stop)}
Xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rb_tx tx_ck4 tx_ck4b tx_ck2 tx_ck2b data_d vdd 0 tx_serializer
Xclock_serializer run ck8 ck8b tx_ck4 tx_ck4b clock_d vdd 0 clock_serializer
Cw_data_d data_d 0 {{cwire}}
Cw_clock_d clock_d 0 {{cwire}}
Cw_tx_ck4 tx_ck4 0 {{cwire}}
Cw_tx_ck4b tx_ck4b 0 {{cwire}}
Cw_tx_ck2 tx_ck2 0 {{cwire}}
Cw_tx_ck2b tx_ck2b 0 {{cwire}}

{running_neighbours(path, vdd, stop)}
{control([f"tran {TIME_STEP} {stop:g}",
          "write jitter.raw v(data_d) v(clock_d) v(clock_pad) v(clock_in) v(spine) v(ck) v(ckb) v(evenp) v(evenn) "
          "v(oddp) v(oddn)"])}"""


NODES = ("v(data_d)", "v(ck)", "v(ckb)", "v(evenp)", "v(evenn)", "v(oddp)", "v(oddn)")


def clock_jitter(time, launch, clocks, vdd, start, stop, ui=UI):
    """Sampling jitter of each slicer clock against the data launches, between start and stop.

    launch is the data driver input, clocks maps a clock name to its waveform and its slicer's differential input.
    """
    half = vdd / 2
    launches = crossings(time, launch, half, what="data driver input")
    peaks, delays, early, late, count = {}, {}, 0.0, 0.0, 0
    for name, (clock, slicer) in clocks.items():
        edges = words.rising_edges(time, clock, half)
        edges = edges[(edges > start) & (edges < min(stop, time[-1] - ui))]
        arrivals = crossings(time, slicer, 0.0, what=f"slicer input sampled by {name}")
        arrivals = arrivals[arrivals > start - 4 * ui]
        delays[name] = sampling_delay(edges, launches, arrivals, ui)
        peaks[name] = sampling_jitter(edges, launches, ui, delays[name])
        early, late = max(early, peaks[name].early), max(late, peaks[name].late)
        count += len(edges)
    first = next(iter(clocks.values()))[0]
    edges = words.rising_edges(time, first, half)
    tie = time_interval_error(edges[(edges > start) & (edges < stop)], CLOCK_PERIOD)
    return ClockJitter(early, late, peaks, delays, float(np.ptp(tie)), count)


def edge_margins(edges, arrivals, ui=UI):
    """Worst distance from the sampling edges to the crossings that open and close the bits they sample."""
    edges = _times(edges, "sampling edges")
    arrivals = _times(arrivals, "slicer input crossings")
    index = np.searchsorted(arrivals, edges)
    opening = index > 0
    after = edges[opening] - arrivals[index[opening] - 1]
    closing = index < len(arrivals)
    before = arrivals[index[closing]] - edges[closing]
    after, before = after[after < ui], before[before < ui]
    if len(after) < MIN_EDGES or len(before) < MIN_EDGES:
        raise MeasurementError(f"{len(after)} sampled bits open and {len(before)} close with a crossing, "
                               f"at least {MIN_EDGES} of each needed")
    return float(after.min()), float(before.min())


def read_jitter(data, vdd, ui=UI, settled=SETTLED):
    missing = [node for node in ("time", *NODES) if node not in data]
    if missing:
        raise MeasurementError(f"jitter run lacks {', '.join(missing)}")
    clocks = {clock: (data[f"v({clock})"], data[f"v({slicer}p)"] - data[f"v({slicer}n)"])
              for clock, slicer in (("ck", "even"), ("ckb", "odd"))}
    return clock_jitter(data["time"], data["v(data_d)"], clocks, vdd, settled, data["time"][-1], ui)
