import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import jitter, mismatch, neighbours, words
from .errors import MeasurementError
from .parameters import LinkParameters
from .spice import (Job, SimulationError, bits, channel, code_nodes, deskew_levels, deskew_nodes, quiet_neighbours,
                     sources)

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
SOURCE_EDGE = 20e-12
RAMP = SOURCE_EDGE / 0.8
RESPONSE_STEP = 1e-12
RESPONSE_SPAN = 2.5e-9
EDGE_AT = 100e-12
CODES = 64
# Current pushed into each pad for the gain sweep, about 0.5 mV at the pad. The one-sided difference agrees with
# a two-sided one within 0.6% at tt.
GAIN_CURRENT = 10e-6

# rx_deskew leaves its switched load capacitors floating while they are off, so every node gets a shunt.
SHUNT = ".option rshunt=1e9"
# When gmin and source stepping fail, the fallback transient operating point must step in picoseconds: at
# 5 ps it still failed on a drift deck at tt, at 1 ps it converged.
OPTRAN = "optran 1 1 1 1p 2n 0"

# delay deck: a lone step fixes whole periods, then the clock toggles and the deskew code steps
# Every delay deck starts at the drift code, so the drift runs and the sweep share the operating point and the
# lone step that fixes whole periods.
DRIFT_CODE = 64
DESKEW_CODES = (DRIFT_CODE, 0, 16, 32, 48, 80, 96, 112, 127)
DESKEW_DRIFT = (DRIFT_CODE,)
DELAY_START = 100e-12
DELAY_TOGGLE = DELAY_START + 2 * CLOCK_PERIOD
# At ss the clock receiver skips edges for about 1.5 ns after the toggling starts, so the first code is read
# 2.75 ns into it, where ck's phase and duty cycle at tt, ss and ff lie within 0.03 ps and 0.0004 of their values
# two periods later. Each later code is read over the last three of eight periods, where the phase lies within
# 0.03 ps of its value two periods later.
DELAY_FIRST = 22 * CLOCK_PERIOD
DELAY_SEGMENT = 8 * CLOCK_PERIOD
# The drift decks stop after 16 periods, and each drift is taken against the delay deck's phase in the same
# window. Both creep alike, so the drifts lie within 0.04 ps of those read after 22 periods at tt, ss and ff.
DRIFT_FIRST = 16 * CLOCK_PERIOD
DRIFT_TEMP_STEP = 10.0
DRIFT_SUPPLY_SCALE = 1.01
# The delay path's operating point is solved once, at the drift deck's 10 C above the corner, and the delay and
# drift decks start from its node voltages as nodesets. At tt gmin and source stepping fail at the corner itself,
# and OPTRAN's transient then leaves nb 75 mV low, which the first code's segment does not settle.
OPERATING_POINT = re.compile(r"^([a-z_][\w.]*) = ([-+]?\d\.\d+e[-+]\d+)\s*$", re.MULTILINE | re.IGNORECASE)
OPERATING_POINT_NODES = ("nb", "pb", "spine", "ck", "ckb", "evenp", "evenn")

# slicer ramp: differential input swept linearly while the slicers decide every period
RAMP_SPAN = 0.08
# rx_clk2cmos decides continuously, so its wider ramp costs no resolution
CLOCK_RAMP_SPAN = 0.2
RAMP_START = 0.3e-9
RAMP_STOP = 12.3e-9

# settling from standby
WAKE_AT = 0.2e-9
WAKE_SPAN = 10e-9
SETTLE_TOLERANCE = {"analog": 1e-3, "clock_amplifier": 10e-3}

# serializer and demux decks
WORD_CHANGE = 450e-12
WORD_PERIOD = 16 * UI
CK8_DELAY = 100e-12
RB_TX = 310e-12
SERIALIZER_WORDS = 7
DEMUX_RESET = 0.3e-9
SLICER_SWING = 0.1

NOISE_BAND = (1e6, 100e9)
APERTURE_ASSUMED = 5e-12

# lane instance paths and their names in these decks
FRONT_PREFIXES = {"xslice.xbias.": "xbias.", "xslice.xlane.xfront.": "xfront."}
CLOCK_FRONT_PREFIXES = {"xslice.xclock.xtia.": "xclock_tia.", "xslice.xclock.xreplica.": "xclock_replica.",
                        "xslice.xclock.xs2d.": "xclock_s2d.", "xslice.xclock.xs2d_load.": "xclock_s2d_load."}
SLICER_PREFIXES = {"xslice.xlane.xslicer_even.": "xslicer_even.", "xslice.xlane.xslicer_odd.": "xslicer_odd.",
                   "xslice.xlane.xclock_buffer.": "xclock_buffer.", "xslice.xlane.xsplit.": "xsplit.",
                   "xslice.xclock.xcmos.": "xclock_cmos.", "xslice.xclock.xspine_pre.": "xclock_spine_pre."}
SERIALIZER_PREFIXES = {"xslice.xserializer.": "xserializer.", "xslice.xclock_serializer.": "xclock_serializer."}
DELAY_PREFIXES = {
    "xslice.xbias.": "xbias.", "xslice.xdriver.": "xdriver.", "xslice.xclock_driver.": "xclock_driver.",
    "xslice.xclock.": "xclock.", "xslice.xlane.xfront.": "xfront.", "xslice.xlane.xclock_buffer.": "xclock_buffer.",
    "xslice.xlane.xdeskew.": "xdeskew.", "xslice.xlane.xsplit.": "xsplit.",
    "xslice.xlane.xslicer_even.": "xslicer_even.", "xslice.xlane.xslicer_odd.": "xslicer_odd.",
    "xslice.xlane.xdiv4.": "xdiv4.", "xslice.xlane.xretime_even.": "xretime_even.",
}
# rx_lane's own wire loads on the nets that the delay decks share with it
LANE_WIRES = ("evenp", "evenn", "oddp", "oddn", "qeven", "qevenb", "qodd", "qoddb", "retimed", "buffered", "delayed",
              "ck", "ckb", "ck4", "ck4b")


def _alters(values, prefixes):
    if values is None:
        return []
    present = {lane: block for lane, block in prefixes.items() if any(path.startswith(lane) for path in values)}
    try:
        return mismatch.alter_lines(values, present)
    except MeasurementError as error:
        raise SimulationError(f"mismatch table: {error}") from None


def _control(alters, analyses, shunt=True):
    return "\n".join([SHUNT if shunt else "", ".control", "set filetype=binary", OPTRAN, *alters, *analyses,
                      ".endc", ".end", ""])


def _pwl(points):
    return neighbours.pwl_text(points)


def _step(vdd, at, rising):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return _pwl([(0, low), (at - RAMP / 2, low), (at + RAMP / 2, high)])


def _code_sources(setup, codes):
    nodes = code_nodes("codee", 6) + code_nodes("codeo", 6) + code_nodes("codec", 6)
    levels = bits(codes["even"], 6) + bits(codes["odd"], 6) + bits(codes["clock"], 6)
    return nodes, sources("code", nodes, levels, setup.vdd)


def _front_end(codes_nodes, loads=True):
    front = f"Xfront data_in nb pb stby {' '.join(codes_nodes[:12])} evenp evenn oddp oddn vdd 0 rx_frontend\n"
    if not loads:
        return front
    return (front + "* slicers as loads, clock held low so both sit in precharge\n"
            "Xslicer_even evenp evenn slicer_clock qeven qevenb vdd 0 rx_slicer\n"
            "Xslicer_odd oddp oddn slicer_clock qodd qoddb vdd 0 rx_slicer\n"
            "rslicer_clock slicer_clock 0 1k\n")


def _clock_front_end(codes_nodes, loads=True):
    front = (f"Xclock_tia clock_in clock_tia nb pb stby vdd 0 rx_tia\n"
            f"Xclock_replica clock_replica {' '.join(codes_nodes[12:])} nb pb stby vdd 0 rx_replica\n"
            "Xclock_s2d clock_replica clock_tia clockp clockn nb stby vdd 0 rx_s2d\n"
            "Xclock_s2d_load clock_replica clock_tia clock_loadp clock_loadn nb vdd vdd 0 rx_s2d\n"
            "Cw_clock_tia clock_tia 0 {cwire}\nCw_clock_replica clock_replica 0 {cwire}\n"
            "Cw_clockp clockp 0 {cwire}\nCw_clockn clockn 0 {cwire}\n")
    if not loads:
        return front
    return (front + "* clock receiver comparator input as the load\n"
            "Xclock_cmos clockp clockn hold clock_cmos stby vdd 0 rx_clk2cmos\n"
            "Xclock_spine_pre clock_cmos clock_spine_in vdd 0 clk_buf\n")


# front end at the mid level against replica code

def dc_deck(setup, values, gain=False):
    # every replica takes the code of one swept source, decoded into bits by bench sources
    nodes = code_nodes("codee", 6) + code_nodes("codeo", 6) + code_nodes("codec", 6)
    lines = ["vindex index 0 0"]
    if gain:
        lines += ["ipad_data 0 data_in 0", "ipad_clock 0 clock_in 0"]
    for bit in range(6):
        lines.append(f"bcode{bit} code{bit}_src 0 v={setup.vdd:g}*(floor(v(index)/{1 << bit}+1e-3)"
                     f" - 2*floor(v(index)/{2 << bit}+1e-3))")
    for node in nodes:
        lines.append(f"rcode_{node} code{node[-1]}_src {node} 1k")
    analyses = [
        f"dc vindex 0 {CODES - 1} 1",
        "let veven = v(evenp) - v(evenn)", "let vodd = v(oddp) - v(oddn)", "let vclock = v(clockp) - v(clockn)",
        "let vpad = v(data_in)",
        "let ceven = (v(evenp) + v(evenn))/2", "let codd = (v(oddp) + v(oddn))/2",
        "let cclock = (v(clockp) + v(clockn))/2",
        "print veven vodd vclock vpad ceven codd cclock",
    ]
    if gain:
        analyses += _gain_sweep()
    return f"""front end at the mid level against replica code
{setup.includes()}
vsupply vdd 0 {{vdd}}
{sources("ctl", ["stby", "hold", "driver_d"], [0, 0, 0], setup.vdd)}
{sources("ctl", ["mid", "oe"], [1, 1], setup.vdd)}
{chr(10).join(lines)}
Xbias nb pb stby vdd 0 bias_gen

* both drivers at mid through their channels
Xdriver driver_d mid oe data_pad vdd 0 tx_driver
{channel("data", "data_pad", "data_in")}{quiet_neighbours("data")}
Xclock_driver driver_d mid oe clock_pad vdd 0 tx_driver
{channel("clock", "clock_pad", "clock_in")}{quiet_neighbours("clock")}

* the decision stages hold no charge at dc, so they are left out of the operating points
{_front_end(nodes, loads=False)}
{_clock_front_end(nodes, loads=False)}
{_control(_alters(values, FRONT_PREFIXES | CLOCK_FRONT_PREFIXES), analyses)}"""


def _gain_sweep():
    # pad to slicer input gain at every code: the sweep is repeated with a small current pushed into both pads
    return ["let vclock_pad = v(clock_in)",
            f"alter ipad_data = {GAIN_CURRENT:g}", f"alter ipad_clock = {GAIN_CURRENT:g}",
            f"dc vindex 0 {CODES - 1} 1",
            "let geven = (v(evenp) - v(evenn) - dc1.veven) / (v(data_in) - dc1.vpad)",
            "let godd = (v(oddp) - v(oddn) - dc1.vodd) / (v(data_in) - dc1.vpad)",
            "let gclock = (v(clockp) - v(clockn) - dc1.vclock) / (v(clock_in) - dc1.vclock_pad)",
            "print geven godd gclock"]


def _printed_vectors(text, names):
    # ngspice splits a wide print into several tables, each headed by Index and its own columns
    columns = {name: {} for name in names}
    header = None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "Index":
            header = fields
            continue
        if header is None or not fields or not fields[0].isdigit() or len(fields) != len(header):
            continue
        try:
            row = [float(value) for value in fields[1:]]
        except ValueError:
            continue
        for column, value in zip(header[1:], row):
            if column in columns:
                columns[column][int(fields[0])] = value
    found = {}
    for name, rows in columns.items():
        if not rows:
            raise MeasurementError(f"no printed table of {name} in the log")
        if sorted(rows) != list(range(len(rows))):
            raise MeasurementError(f"printed table of {name} has gaps")
        found[name] = np.array([rows[index] for index in range(len(rows))])
    return found


def _printed_scalars(text, names):
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not matches:
            raise MeasurementError(f"{name} not printed in the log")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise MeasurementError(f"{name} printed as {matches[-1]!r}, not a number") from None
    return found


@dataclass
class Sweep:
    even: np.ndarray
    odd: np.ndarray
    clock: np.ndarray
    pad: np.ndarray
    common: dict
    gain: dict = None


def read_dc(text, gain=False):
    names = ["veven", "vodd", "vclock", "vpad", "ceven", "codd", "cclock"]
    if gain:
        names += ["geven", "godd", "gclock"]
    vectors = _printed_vectors(text, names)
    if any(len(values) != CODES for values in vectors.values()):
        raise MeasurementError(f"code sweep holds {len(vectors['veven'])} codes, not {CODES}")
    common = {name: vectors[f"c{name}"] for name in ("even", "odd", "clock")}
    gains = {name: vectors[f"g{name}"] for name in ("even", "odd", "clock")} if gain else None
    return Sweep(vectors["veven"], vectors["vodd"], vectors["vclock"], vectors["vpad"], common, gains)


def crossing_code(sweep, trip, what, clamp=False):
    """Fractional code at which a chain's output at the mid level crosses its decision level.

    With clamp, a trip beyond the trim range gives the end code a search would stop on.
    """
    sweep = np.asarray(sweep, dtype=float)
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError(f"{what}: output does not rise with the replica code")
    if not sweep[0] < trip < sweep[-1] and not clamp:
        raise MeasurementError(
            f"{what}: decision level {trip * 1e3:.1f} mV lies outside the trim range "
            f"{sweep[0] * 1e3:.1f} to {sweep[-1] * 1e3:.1f} mV")
    return float(np.interp(trip, sweep, np.arange(len(sweep))))


def balanced_common(sweep, name):
    # the slicer decides near balance, so its trip point is taken at the common mode where the chain balances;
    # a chain that never balances is taken at the middle code, so a search out of range still ends
    differential = getattr(sweep, name)
    if out_of_range(differential, 0.0):
        return float(sweep.common[name][CODES // 2])
    return float(np.interp(crossing_code(differential, 0.0, name), np.arange(CODES), sweep.common[name]))


def out_of_range(sweep, trip):
    return not sweep[0] < trip < sweep[-1]


def replica_slope(sweep, reference, span=16):
    codes = np.arange(max(0, reference - span), min(CODES - 1, reference + span) + 1)
    slope, _ = np.polyfit(codes, np.asarray(sweep)[codes], 1)
    if not slope > 0:
        raise MeasurementError("replica step is not positive")
    return float(slope)


# slicer and clock comparator trip points

def ramp_deck(setup, values, common_even, common_odd, common_clock, span=RAMP_SPAN, stop=RAMP_STOP, step="1p"):
    pulse = f"pulse(0 {{vdd}} 50p {SOURCE_EDGE:g} {SOURCE_EDGE:g} {UI - SOURCE_EDGE:g} {CLOCK_PERIOD:g})"
    lines = []
    for name, common in (("even", common_even), ("odd", common_odd), ("clock", common_clock)):
        half = (CLOCK_RAMP_SPAN if name == "clock" else span) / 2
        for side, sign in (("p", 1), ("n", -1)):
            points = [(0, common - sign * half / 2), (RAMP_START, common - sign * half / 2),
                      (stop, common + sign * half / 2)]
            lines.append(f"v{name}{side} {name}{side}_src 0 {_pwl(points)}")
            # the source impedance of an rx_s2d output
            lines.append(f"r{name}{side} {name}{side}_src {name}{side} {{620*rscale}}")
    return f"""slicer and clock comparator trip points on a slow differential ramp
{setup.includes()}
vsupply vdd 0 {{vdd}}
{sources("ctl", ["stby", "hold"], [0, 0], setup.vdd)}
{chr(10).join(lines)}

* slicers on a bench 8 GHz clock through the lane clock buffer and splitter
vck ck_src 0 {pulse}
rck ck_src clock 50
Xclock_buffer clock buffered vdd 0 clk_buf
Xsplit buffered ck ckb vdd 0 clk_split
Xslicer_even evenp evenn ck qeven qevenb vdd 0 rx_slicer
Xslicer_odd oddp oddn ckb qodd qoddb vdd 0 rx_slicer
cq_even qeven 0 {{0.6f*cscale}}
cq_odd qodd 0 {{0.6f*cscale}}

* clock receiver comparator with its spine buffer
Xclock_cmos clockp clockn hold clock_cmos stby vdd 0 rx_clk2cmos
Xclock_spine_pre clock_cmos clock_spine_in vdd 0 clk_buf

{_control(_alters(values, SLICER_PREFIXES), [
        f"tran {step} {stop + 0.2e-9:g}",
        "write ramp.raw v(ck) v(ckb) v(qeven) v(qodd) v(evenp) v(evenn) v(oddp) v(oddn) v(clockp) v(clockn) "
        "v(clock_cmos) v(xslicer_even.outa) v(xslicer_even.outb) v(xslicer_odd.outa) v(xslicer_odd.outb)"],
        shunt=False)}"""


@dataclass
class Trips:
    even: float
    odd: float
    clock: float
    sensitivity: float
    resolve: dict


def _ramp_value(time, span=RAMP_SPAN):
    return np.interp(time, [RAMP_START, RAMP_STOP], [-span / 2, span / 2])


def read_ramp(data, vdd, stop=RAMP_STOP):
    time = data["time"]
    half = vdd / 2
    trips = {}
    resolve = {}
    for name, ck, out in (("even", "v(ck)", "v(qeven)"), ("odd", "v(ckb)", "v(qodd)")):
        edges = words.rising_edges(time, data[ck], half)
        edges = edges[(edges > RAMP_START + CLOCK_PERIOD) & (edges < stop - UI)]
        decided = words.sample(time, data[out], edges + UI) > half
        flips = np.nonzero(decided[1:] != decided[:-1])[0]
        if len(flips) != 1 or decided[0] or not decided[-1]:
            raise MeasurementError(
                f"{name} slicer: decisions flip {len(flips)} times on the ramp, expected once from 0 to 1")
        differential = data[f"v({name}p)"] - data[f"v({name}n)"]
        at = words.sample(time, differential, edges)
        trips[name] = float((at[flips[0]] + at[flips[0] + 1]) / 2)

        # decision time of the strongarm against overdrive: the first output node to cross half the supply
        delays = []
        for edge in edges:
            window = (time > edge) & (time < edge + UI)
            low = np.minimum(data[f"v(xslicer_{name}.outa)"], data[f"v(xslicer_{name}.outb)"])[window]
            below = np.nonzero(low < half)[0]
            delays.append(time[window][below[0]] - edge if len(below) else np.inf)
        resolve[name] = (at - trips[name], np.array(delays))

    output = data["v(clock_cmos)"]
    rising = words.rising_edges(time, output, half)
    rising = rising[rising > RAMP_START]
    if len(rising) != 1:
        raise MeasurementError(f"clock comparator: output rises {len(rising)} times on the ramp, expected once")
    differential = data["v(clockp)"] - data["v(clockn)"]
    trips["clock"] = float(words.sample(time, differential, rising)[0])

    sensitivity = max(_sensitivity(*resolve[name]) for name in ("even", "odd"))
    return Trips(trips["even"], trips["odd"], trips["clock"], sensitivity, resolve)


def _sensitivity(overdrive, delays):
    # A noiseless transient resolves any overdrive, so the figure is the ramp's own resolution: the larger of
    # the two overdrives either side of the trip, provided both decisions finished within the evaluation half.
    nearest = np.argsort(np.abs(overdrive))[:2]
    if np.any(delays[nearest] > UI):
        raise MeasurementError(
            f"slicer ramp: a decision {np.abs(overdrive[nearest]).max() * 1e3:.2f} mV from the trip point "
            f"did not finish within half a period")
    return float(np.abs(overdrive[nearest]).max())


# edge responses at the slicer input

def response_deck(setup, reference, rising):
    codes = {"even": reference, "odd": reference, "clock": reference}
    nodes, code_lines = _code_sources(setup, codes)
    stop = EDGE_AT + RESPONSE_SPAN + 50e-12
    name = "rise" if rising else "fall"
    return f"""{name} edge response at the slicer input
{setup.includes()}
vsupply vdd 0 {{vdd}}
{sources("ctl", ["stby", "mid"], [0, 0], setup.vdd)}
{sources("ctl", ["oe"], [1], setup.vdd)}
{code_lines}
Xbias nb pb stby vdd 0 bias_gen

vd d_src 0 {_step(setup.vdd, EDGE_AT, rising)}
rd d_src d 200
Xdriver d mid oe data_pad vdd 0 tx_driver
{channel("data", "data_pad", "data_in")}{quiet_neighbours("data")}
{_front_end(nodes)}
{_control([], [f"tran 1p {stop:g} 0 1p", f"write {name}.raw v(d) v(data_pad) v(data_in) v(evenp) v(evenn) "
                                               "v(oddp) v(oddn)"])}"""


def crosstalk_deck(setup, reference, side):
    codes = {"even": reference, "odd": reference, "clock": reference}
    nodes, code_lines = _code_sources(setup, codes)
    fall_at = EDGE_AT + RESPONSE_SPAN
    stop = fall_at + RESPONSE_SPAN + 50e-12
    other = "right" if side == "left" else "left"
    points = [(0, 0), (EDGE_AT - RAMP / 2, 0), (EDGE_AT + RAMP / 2, setup.vdd),
              (fall_at - RAMP / 2, setup.vdd), (fall_at + RAMP / 2, 0)]
    return f"""{side} neighbour edges at the victim slicer input
{setup.includes()}
vsupply vdd 0 {{vdd}}
{sources("ctl", ["stby", "mid", "driver_d"], [0, 0, 0], setup.vdd)}
{sources("ctl", ["oe"], [1], setup.vdd)}
{code_lines}
Xbias nb pb stby vdd 0 bias_gen

* victim driver holds a zero, one neighbour steps up and down from a 50 ohm source, the other is quiet
Xdriver driver_d mid oe data_pad vdd 0 tx_driver
{channel("data", "data_pad", "data_in")}
vneighbour neighbour_src 0 {_pwl(points)}
rneighbour neighbour_src data_{side}_in {neighbours.SOURCE_RESISTANCE}
rneighbour_end data_{side}_out 0 50
rquiet_in data_{other}_in 0 50
rquiet_out data_{other}_out 0 50
{_front_end(nodes)}
{_control([], [f"tran 1p {stop:g} 0 1p", f"write crosstalk_{side}.raw v(neighbour_src) v(evenp) v(evenn)"])}"""


def edge_response(data, vdd, node="v(d)", level=None):
    time = data["time"]
    crossing = _crossings(time, data[node], vdd / 2 if level is None else level)
    if len(crossing) != 1:
        raise MeasurementError(f"{node} crosses its mid level {len(crossing)} times, expected once")
    v = data["v(evenp)"] - data["v(evenn)"]
    grid = crossing[0] + np.arange(round(RESPONSE_SPAN / RESPONSE_STEP) + 1) * RESPONSE_STEP
    if grid[-1] > time[-1]:
        raise MeasurementError("edge response runs past the end of the transient")
    return crossing[0], np.interp(grid, time, v)


def pad_delay(data, low, high):
    # receiver pad to slicer input, each at the middle of its own levels
    time = data["time"]
    pad = data["v(data_in)"]
    at_pad = _crossings(time, pad, (pad[0] + pad[-1]) / 2)
    at_slicer = _crossings(time, data["v(evenp)"] - data["v(evenn)"], (low + high) / 2)
    if len(at_pad) != 1 or len(at_slicer) != 1:
        raise MeasurementError("edge response: pad or slicer input crosses its middle more than once")
    return float(at_slicer[0] - at_pad[0])


def crosstalk_responses(data, vdd):
    time = data["time"]
    crossings = _crossings(time, data["v(neighbour_src)"], vdd / 2)
    if len(crossings) != 2:
        raise MeasurementError(f"neighbour source crosses its mid level {len(crossings)} times, expected twice")
    v = data["v(evenp)"] - data["v(evenn)"]
    quiet = float(np.interp(crossings[0], time, v))
    count = round(RESPONSE_SPAN / RESPONSE_STEP) + 1
    result = []
    for at in crossings:
        grid = at + np.arange(count) * RESPONSE_STEP
        if grid[-1] > time[-1]:
            raise MeasurementError("crosstalk response runs past the end of the transient")
        result.append(np.interp(grid, time, v) - quiet)
    return result


def _crossings(time, v, level):
    # a sample exactly on the level belongs to the side above, so it never counts twice
    v = np.asarray(v) - level
    above = v >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# noise

def noise_deck(setup, reference):
    codes = {"even": reference, "odd": reference, "clock": reference}
    nodes, code_lines = _code_sources(setup, codes)
    return f"""front end noise at the slicer input, driver at mid
{setup.includes()}
vsupply vdd 0 {{vdd}}
{sources("ctl", ["stby"], [0], setup.vdd)}
{sources("ctl", ["mid", "oe"], [1, 1], setup.vdd)}
{code_lines}
Xbias nb pb stby vdd 0 bias_gen

* the driver input source is only the reference of the analysis, which needs an ac value on it
vctl_driver_d driver_d_src 0 dc 0 ac 1
rctl_driver_d driver_d_src driver_d 1k
Xdriver driver_d mid oe data_pad vdd 0 tx_driver
{channel("data", "data_pad", "data_in")}{quiet_neighbours("data")}
{_front_end(nodes)}
.control
noise v(evenp,evenn) vctl_driver_d dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot noise2
print onoise_total
.endc
.end
"""


def read_noise(text):
    return _printed_scalars(text, ["onoise_total"])["onoise_total"]


# clock and data delays

def _delay_pattern(vdd, stop):
    points = [(0, 0), (DELAY_START, 0), (DELAY_START + RAMP, vdd)]
    time, level = DELAY_TOGGLE, vdd
    while time < stop:
        points += [(time, level), (time + RAMP, vdd - level)]
        time, level = time + UI, vdd - level
    return _pwl(points)


def delay_stop(codes, first=DELAY_FIRST):
    return DELAY_TOGGLE + first + (len(codes) - 1) * DELAY_SEGMENT


def bench_clock():
    # I and IB through 50 ohm
    clock = f"{CK8_DELAY:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {UI - SOURCE_EDGE:g} {CLOCK_PERIOD:g}"
    return f"""vck8 ck8_src 0 pulse(0 {{vdd}} {clock})
vck8b ck8b_src 0 pulse({{vdd}} 0 {clock})
rck8 ck8_src ck8 50
rck8b ck8b_src ck8b 50
"""


def delay_path(nodes, deskew):
    # both drivers and channels, the data front end, the clock lane and one lane's clocking with its loads
    return f"""Xdriver data_d mid oe data_pad vdd 0 tx_driver
{channel("data", "data_pad", "data_in")}{quiet_neighbours("data")}
Xclock_driver clock_d mid oe clock_pad vdd 0 tx_driver
{channel("clock", "clock_pad", "clock_in")}{quiet_neighbours("clock")}

Xfront data_in nb pb stby {" ".join(nodes[:12])} evenp evenn oddp oddn vdd 0 rx_frontend
Xclock clock_in {" ".join(nodes[12:])} nb pb stby hold spine vdd 0 clock_lane

* lane clocking with its slicer, retime and divider loads
Xclock_buffer spine buffered vdd 0 clk_buf
Xdeskew buffered delayed {" ".join(deskew)} vdd 0 rx_deskew
Xsplit delayed ck ckb vdd 0 clk_split
Xslicer_even evenp evenn ck qeven qevenb vdd 0 rx_slicer
Xslicer_odd oddp oddn ckb qodd qoddb vdd 0 rx_slicer
Xretime_even qeven ck ckb retimed vdd 0 rx_retime
Xdiv4 ck ckb rb ck4 ck4b vdd 0 clk_div2
{"".join(f"Cw_{node} {node} 0 {{cwire}}{chr(10)}" for node in LANE_WIRES)}"""


def jitter_deck(setup, values, codes):
    # the delay path with both serializers and every neighbour running, deskew at the drift code
    nodes, code_lines = _code_sources(setup, codes)
    path = delay_path(nodes, deskew_nodes())
    alters = _alters(values, DELAY_PREFIXES | SERIALIZER_PREFIXES)
    return jitter.jitter_deck(setup, code_lines, path, lambda analyses: _control(alters, analyses), DRIFT_CODE)


def delay_deck(setup, values, codes, deskew_codes, name="delay", temp_step=0.0, supply_scale=1.0, nodesets=None,
               analyses=None, first=DELAY_FIRST):
    vdd = setup.vdd * supply_scale
    stop = delay_stop(deskew_codes, first)
    nodes, code_lines = _code_sources(setup, codes)
    code_lines = code_lines.replace(f" {setup.vdd:g}\n", f" {vdd:g}\n")
    deskew = deskew_nodes()
    # The operating point is found at code 0 and the first code follows 20 ps later, because an operating
    # point with many loads switched in does not always converge. The code then steps within the one run.
    steps = []
    for position, node in enumerate(deskew):
        levels = [deskew_levels(code)[position] for code in deskew_codes]
        start = vdd * deskew_levels(0)[position]
        points = [(0, start), (20e-12, start), (20e-12 + SOURCE_EDGE, vdd * levels[0])]
        for segment in range(1, len(levels)):
            change = DELAY_TOGGLE + first + (segment - 1) * DELAY_SEGMENT
            points += [(change, vdd * levels[segment - 1]), (change + SOURCE_EDGE, vdd * levels[segment])]
        steps.append(f"vcode_{node} {node}_src 0 {_pwl(points)}")
        steps.append(f"rcode_{node} {node}_src {node} 1k")
    temperature = f".temp {setup.temp + temp_step:g}\n" if temp_step else ""
    if analyses is None:
        analyses = [f"tran 2p {stop:g}",
                    f"write {name}.raw v(clock_d) v(data_d) v(ck) v(ckb) v(evenp) v(evenn) v(oddp) v(oddn)"]
    return f"""clock and data delays from the driver inputs
{setup.includes()}{temperature}
vsupply vdd 0 {vdd:g}
{sources("ctl", ["stby", "hold", "mid"], [0, 0, 0], vdd)}
{sources("ctl", ["oe", "rb"], [1, 1], vdd)}
{code_lines}
{chr(10).join(steps)}
Xbias nb pb stby vdd 0 bias_gen

* both drivers step high, hold, then send 1010 with their edges together
vclock_d clock_d_src 0 {_delay_pattern(vdd, stop)}
rclock_d clock_d_src clock_d 200
vdata_d data_d_src 0 {_delay_pattern(vdd, stop)}
rdata_d data_d_src data_d 200
{delay_path(nodes, deskew)}
{nodeset_lines(nodesets) if nodesets else ""}
{_control(_alters(values, DELAY_PREFIXES), analyses)}"""


def operating_point_deck(setup, values, codes):
    return delay_deck(setup, values, codes, DESKEW_DRIFT, "operating_point", temp_step=DRIFT_TEMP_STEP,
                      analyses=["op", "print all"])


def read_operating_point(text):
    """Node voltages printed after an operating point, without device-internal nodes or branch currents."""
    found = {name.lower(): float(value) for name, value in OPERATING_POINT.findall(text)}
    missing = [name for name in OPERATING_POINT_NODES if name not in found]
    if missing:
        raise MeasurementError(f"operating point: no voltage printed for {', '.join(missing)}")
    return found


def nodeset_lines(voltages, per_line=6):
    # nodes held by a bench source need no guess
    items = [f"v({name})={value:.10g}" for name, value in voltages.items() if not name.endswith("_src")]
    if not items:
        raise MeasurementError("operating point: no node voltage to start from")
    return "".join((".nodeset " if start == 0 else "+ ") + " ".join(items[start:start + per_line]) + "\n"
                   for start in range(0, len(items), per_line))


def _first_after(events, at, what):
    later = events[events > at]
    if not len(later):
        raise MeasurementError(f"{what}: no edge after {at * 1e12:.0f} ps")
    return float(later[0])


def _phase(source, target, window, period, what):
    # delay modulo one period, from clock edges in the window against the driver input edges before them
    target = target[(target > window[0]) & (target < window[1])]
    if len(target) < 2:
        raise MeasurementError(f"{what}: only {len(target)} edges in the window")
    index = np.searchsorted(source, target) - 1
    if index.min() < 0:
        raise MeasurementError(f"{what}: an edge arrives before any driver edge")
    delays = (target - source[index]) % period
    angle = np.exp(2j * np.pi * delays / period)
    if abs(np.mean(angle)) < 0.97:
        raise MeasurementError(
            f"{what}: delays spread from {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")
    return float(np.angle(np.mean(angle)) % (2 * np.pi) * period / (2 * np.pi))


def _window(segment, first=DELAY_FIRST):
    end = DELAY_TOGGLE + first + segment * DELAY_SEGMENT
    return end - 3 * CLOCK_PERIOD, end


def wrap(value, period=CLOCK_PERIOD):
    return (value + period / 2) % period - period / 2


@dataclass
class Phases:
    codes: tuple
    ck: list
    ckb: list
    estimate: float
    even: float
    odd: float
    duty_ck: float
    duty_ckb: float


def read_phases(data, vdd, deskew_codes, first=DELAY_FIRST):
    time = data["time"]
    half = vdd / 2
    clock_edges = _crossings(time, data["v(clock_d)"], half)
    rising = np.interp(clock_edges + 1e-13, time, data["v(clock_d)"]) > half
    data_edges = _crossings(time, data["v(data_d)"], half)
    ck = words.rising_edges(time, data["v(ck)"], half)
    ckb = words.rising_edges(time, data["v(ckb)"], half)

    # the lone step fixes whole periods, the running clock the delay of every code segment within a period
    step = _first_after(clock_edges[rising], DELAY_START - RAMP, "clock driver step")
    data_step = _first_after(data_edges, DELAY_START - RAMP, "data driver step")
    data_delay = {}
    for name in ("even", "odd"):
        slicer = _crossings(time, data[f"v({name}p)"] - data[f"v({name}n)"], 0.0)
        data_delay[name] = _first_after(slicer, data_step, f"{name} slicer input after the step") - data_step
    estimate = _first_after(ck, step, "ck after the step") - step
    phases = {}
    for clock, events, edges in (("ck", clock_edges[rising], ck), ("ckb", clock_edges[~rising], ckb)):
        phases[clock] = [_phase(events, edges, _window(segment, first), CLOCK_PERIOD,
                                f"driver to {clock}, segment {segment}")
                         for segment in range(len(deskew_codes))]

    # duty cycle of both slicer clocks at the drift code, from the last periods of its segment
    begin, end = _window(list(deskew_codes).index(DRIFT_CODE), first)
    duty = {}
    for name in ("ck", "ckb"):
        up = words.rising_edges(time, data[f"v({name})"], half)
        down = words.rising_edges(time, -data[f"v({name})"], -half)
        up = up[(up > begin) & (up < end - CLOCK_PERIOD)]
        if not len(up):
            raise MeasurementError(f"{name}: no whole period in the duty-cycle window")
        duty[name] = float(np.mean([_first_after(down, edge, f"{name} fall") - edge for edge in up]) / CLOCK_PERIOD)
    return Phases(tuple(deskew_codes), phases["ck"], phases["ckb"], estimate, data_delay["even"], data_delay["odd"],
                  duty["ck"], duty["ckb"])


def unwrap(codes, phases, anchor_code, anchor_delay):
    # the delay rises with code by less than a period between neighbouring codes, so it unwraps both ways
    order = sorted(range(len(codes)), key=lambda index: codes[index])
    start = [codes[index] for index in order].index(anchor_code)
    delays = {anchor_code: anchor_delay}
    for previous, index in zip(order[start:-1], order[start + 1:]):
        delays[codes[index]] = delays[codes[previous]] + (phases[index] - phases[previous]) % CLOCK_PERIOD
    for previous, index in zip(order[start:0:-1], order[start - 1::-1]):
        delays[codes[index]] = delays[codes[previous]] - (phases[previous] - phases[index]) % CLOCK_PERIOD
    return delays


@dataclass
class Delays:
    codes: list
    ck: list
    ckb: list
    even: float
    odd: float
    duty_ck: float
    duty_ckb: float


def absolute_delays(sweep):
    """Absolute delays against code from one delay deck that starts at DRIFT_CODE, where its lone step anchors it."""
    if not sweep.codes or sweep.codes[0] != DRIFT_CODE:
        raise MeasurementError(f"delay deck starts at code {sweep.codes[0] if sweep.codes else None}, "
                               f"not at {DRIFT_CODE}")
    result = {}
    for clock in ("ck", "ckb"):
        phase = getattr(sweep, clock)[0]
        anchor = phase + CLOCK_PERIOD * round((sweep.estimate - phase) / CLOCK_PERIOD)
        result[clock] = unwrap(sweep.codes, getattr(sweep, clock), DRIFT_CODE, anchor)
    codes = sorted(result["ck"])
    return Delays(codes, [result["ck"][code] for code in codes], [result["ckb"][code] for code in codes],
                  sweep.even, sweep.odd, sweep.duty_ck, sweep.duty_ckb)


def drift(base, moved):
    # change of the clock-minus-data delay at the drift code, both within a few picoseconds
    index = base.codes.index(DRIFT_CODE)
    return wrap(moved.ck[moved.codes.index(DRIFT_CODE)] - base.ck[index]) - (moved.even - base.even)


# serializer: from the 2 GHz edge on which the words change to the driver input crossing of their first bit

def serializer_deck(setup):
    lines = []
    for position in range(8):
        # d0 is set in every other word and every other bit is clear, so each marked word sends one pulse
        levels = [setup.vdd * (word in _marked_words() and position == 0) for word in range(SERIALIZER_WORDS)]
        points = [(0.0, levels[0])]
        for word in range(1, SERIALIZER_WORDS):
            change = WORD_CHANGE + (word - 1) * 8 * UI
            points += [(change - RAMP / 2, levels[word - 1]), (change + RAMP / 2, levels[word])]
        lines.append(f"vd{position} d{position}_src 0 {_pwl(points)}")
        lines.append(f"rd{position} d{position}_src d{position} 200")
    # a word after the last change, well past the last marked pulse
    stop = WORD_CHANGE + (SERIALIZER_WORDS - 1) * 8 * UI
    return f"""serializer delay to the driver input
{setup.includes()}
vsupply vdd 0 {{vdd}}
{bench_clock()}vrb rb_src 0 pwl(0 0 {RB_TX:g} 0 {RB_TX + 15e-12:g} {{vdd}})
rrb rb_src rb 200
{sources("ctl", ["mid"], [0], setup.vdd)}
{sources("ctl", ["oe"], [1], setup.vdd)}
{chr(10).join(lines)}

Xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rb ck4 ck4b ck2 ck2b serial vdd 0 tx_serializer
Cw_serial serial 0 {{cwire}}
Xdriver serial mid oe data_pad vdd 0 tx_driver
{channel("data", "data_pad", "data_in")}{quiet_neighbours("data")}
* a 50 ohm end stands in for the receiver
rend data_in 0 50
{_control([], [f"tran 2p {stop:g}", "write serializer.raw v(ck2) v(serial)"])}"""


def _marked_words():
    return range(1, SERIALIZER_WORDS - 1, 2)


def read_serializer(data, vdd):
    time = data["time"]
    half = vdd / 2
    ck2 = words.rising_edges(time, data["v(ck2)"], half)
    pulses = words.rising_edges(time, data["v(serial)"], half)
    pulses = pulses[pulses > WORD_CHANGE]
    marked = list(_marked_words())
    if len(pulses) != len(marked):
        raise MeasurementError(f"serializer: {len(pulses)} pulses at the driver input for {len(marked)} marked words")
    delays = []
    for word, pulse in zip(marked, pulses):
        change = WORD_CHANGE + (word - 1) * 8 * UI
        edge = ck2[ck2 < change]
        if not len(edge) or change - edge[-1] > 8 * UI:
            raise MeasurementError(f"serializer: no 2 GHz edge in the word before the change at {change * 1e12:.0f} ps")
        delays.append(pulse - edge[-1])
    if max(delays) - min(delays) > 5e-12:
        raise MeasurementError("serializer: delays of the marked words differ by more than 5 ps")
    return float(np.mean(delays))


# demux: from the slicer clock edge deciding a word's first bit to the word clock edge taking that word

BACK_END_DROPPED = ("rx_frontend", "clk_buf", "rx_deskew")
BACK_END_PORTS = ("evenp", "evenn", "oddp", "oddn", "delayed")


def back_end(lane_file):
    """rx_lane from the slicers on, as subcircuit rx_lane_back.

    The front end, the lane clock buffer and the delay line are left out, so the slicer inputs and the delay
    line output become its first ports.
    """
    statements = []
    for line in Path(lane_file).read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    body, inside, dropped = [], False, []
    for statement in statements:
        fields = statement.split()
        if fields[:2] == [".subckt", "rx_lane"]:
            inside = True
            body.append(" ".join([".subckt rx_lane_back", *BACK_END_PORTS, *fields[2:]]))
        elif inside and fields and fields[0].lower() == ".ends":
            body.append(".ends rx_lane_back")
            inside = False
        elif inside and fields and fields[0].lower().startswith("x") and fields[-1] in BACK_END_DROPPED:
            dropped.append(fields[-1])
        elif inside and fields and fields[0].lower().startswith("cw_") and fields[1] in BACK_END_PORTS:
            continue
        elif inside:
            body.append(statement)
    if sorted(dropped) != sorted(BACK_END_DROPPED) or inside or not body:
        raise MeasurementError(f"{lane_file}: expected one rx_lane holding one each of {', '.join(BACK_END_DROPPED)}")
    return "\n".join(body) + "\n"


def demux_deck(setup):
    pulse = f"pulse(0 {{vdd}} 50p {SOURCE_EDGE:g} {SOURCE_EDGE:g} {UI - SOURCE_EDGE:g} {CLOCK_PERIOD:g})"
    rise_at, fall_at, stop = _demux_times()
    half = SLICER_SWING / 2
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        low, high = 0.55 - sign * half, 0.55 + sign * half
        points = [(0, low), (rise_at - RAMP / 2, low), (rise_at + RAMP / 2, high),
                  (fall_at - RAMP / 2, high), (fall_at + RAMP / 2, low)]
        lines.append(f"vslicer{side} slicer{side}_src 0 {_pwl(points)}")
        for name in ("even", "odd"):
            # the source impedance of an rx_s2d output
            lines.append(f"r{name}{side} slicer{side}_src {name}{side} {{620*rscale}}")
    outputs = [f"even{k}" for k in range(8)] + [f"odd{k}" for k in range(8)]
    saves = ["v(xlane.ck)", "v(xlane.ckb)", "v(evenp)", "v(evenn)", "v(oddp)", "v(oddn)", "v(ck1)"]
    saves += [f"v({node})" for node in outputs]
    lane = back_end(setup.root / "netlist" / "rx_lane.sp")
    # the front end's inputs, codes, spine clock and deskew lines are left open up to rb
    ports = lane.split("\n", 1)[0].split()[2:]
    unused = " ".join(["0"] * (ports.index("rb") - len(BACK_END_PORTS)))
    return f"""demux delay through the lane back end
{setup.includes()}
{lane}
vsupply vdd 0 {{vdd}}
vrb rb_src 0 pwl(0 0 {DEMUX_RESET:g} 0 {DEMUX_RESET + 15e-12:g} {{vdd}})
rrb rb_src rb 200

* bench 8 GHz clock through a buffer into the splitter, as the delay line would drive it
vck ck_src 0 {pulse}
rck ck_src clock_in 50
Xclock clock_in delayed vdd 0 clk_buf
Cw_delayed delayed 0 {{cwire}}

* both slicer inputs step up and down again, so every decision is plain whatever the sampling phase
{chr(10).join(lines)}
{"".join(f"Cw_{node} {node} 0 {{cwire}}{chr(10)}" for node in ("evenp", "evenn", "oddp", "oddn"))}
Xlane evenp evenn oddp oddn delayed {unused} rb
+ {" ".join(outputs)} ck1 ck1b vdd vdd vdd vdd 0 rx_lane_back
{"".join(f"cload_{node} {node} 0 {{1f*cscale}}{chr(10)}" for node in outputs + ["ck1", "ck1b"])}
{_control([], [f"save {' '.join(saves)}", f"tran 2p {stop:g}", "write demux.raw"])}"""


def _demux_times():
    # The first word after reset still holds the pipeline's own state, so the run comes a word later. The word
    # clock edge that takes both steps comes 1.77 to 1.81 ns after the fall at tt, ss and ff.
    rise_at = DEMUX_RESET + WORD_PERIOD + UI / 4
    fall_at = rise_at + 4.5 * UI
    return rise_at, fall_at, fall_at + 2.1e-9


def read_demux(data, vdd, serial_order):
    time = data["time"]
    half = vdd / 2
    ck = words.rising_edges(time, data["v(xlane.ck)"], half)
    ckb = words.rising_edges(time, data["v(xlane.ckb)"], half)
    word_edges = words.rising_edges(time, data["v(ck1)"], half)
    word_edges = word_edges[word_edges > DEMUX_RESET + 2 * WORD_PERIOD]
    if len(word_edges) < 2:
        raise MeasurementError(f"demux: only {len(word_edges)} word clock edges after reset")
    stream = words.serial_stream(time, {name: data[f"v({name})"] for name in serial_order}, serial_order,
                                 word_edges, 0.0, vdd)
    slicer = {"even": (ck, data["v(evenp)"] - data["v(evenn)"]),
              "odd": (ckb, data["v(oddp)"] - data["v(oddn)"])}
    edges = np.sort(np.concatenate([ck, ckb]))
    phase_of = {float(edge): "even" for edge in ck} | {float(edge): "odd" for edge in ckb}

    candidates = []
    for rising, target in ((True, 1), (False, 0)):
        changes = np.nonzero(stream[1:] != stream[:-1])[0] + 1
        changes = [index for index in changes if stream[index] == target]
        if len(changes) != 1:
            raise MeasurementError(f"demux: the received stream changes to {target} {len(changes)} times, not once")
        index = changes[0]
        # the first clock edge whose phase sees the new level decided the first bit that carries it
        deciding = None
        for edge in edges:
            clock_edges, v = slicer[phase_of[float(edge)]]
            level = words.sample(time, v, [edge])[0]
            if (level > 0) == rising and abs(level) > 0.02 and edge > word_edges[0] - 4 * WORD_PERIOD:
                previous = edges[edges < edge]
                if len(previous) and _sampled_before(time, slicer, phase_of, previous[-1], rising):
                    deciding = float(edge)
                    break
        if deciding is None:
            continue
        expected = "even" if serial_order[index % len(serial_order)].startswith("even") else "odd"
        if phase_of[deciding] != expected:
            raise MeasurementError(f"demux: the first {target} was decided on the {phase_of[deciding]} phase but "
                                   f"lands on {serial_order[index % len(serial_order)]}")
        word, position = divmod(index, len(serial_order))
        candidates.append(float(word_edges[word]) - (deciding - position * UI))
    if not candidates:
        raise MeasurementError("demux: no clear decision at either step")
    if max(candidates) - min(candidates) > 10e-12:
        raise MeasurementError(f"demux: the two steps give delays {', '.join(f'{c * 1e12:.1f}' for c in candidates)} ps")
    return float(np.mean(candidates))


def _sampled_before(time, slicer, phase_of, edge, rising):
    v = slicer[phase_of[float(edge)]][1]
    level = words.sample(time, v, [edge])[0]
    return (level > 0) != rising and abs(level) > 0.02


# settling from the idle state

SETTLE_NODES = {
    "tia": ("v(xfront.tiaout)", "analog"), "replica_even": ("v(xfront.refe)", "analog"),
    "replica_odd": ("v(xfront.refo)", "analog"), "nb": ("v(nb)", "analog"), "pb": ("v(pb)", "analog"),
    "clock_tia": ("v(xclock.tia)", "analog"), "clock_replica": ("v(xclock.replica)", "analog"),
    "clock_amplifier": ("v(xclock.xcmos.y)", "clock_amplifier"),
}


def settle_deck(setup, codes):
    nodes, code_lines = _code_sources(setup, codes)
    stop = WAKE_AT + WAKE_SPAN
    wake = _pwl([(0, setup.vdd), (WAKE_AT - RAMP / 2, setup.vdd), (WAKE_AT + RAMP / 2, 0)])
    enable = _pwl([(0, 0), (WAKE_AT - RAMP / 2, 0), (WAKE_AT + RAMP / 2, setup.vdd)])
    return f"""settling from the idle state
{setup.includes()}
vsupply vdd 0 {{vdd}}
* idle: drivers off, bias at standby, rx_clk2cmos held, every code in place; wake turns the drivers on low
vstby stby_src 0 {wake}
rstby stby_src stby 1k
voe oe_src 0 {enable}
roe oe_src oe 1k
{sources("ctl", ["hold"], [1], setup.vdd)}
{sources("ctl", ["mid", "driver_d"], [0, 0], setup.vdd)}
{code_lines}
Xbias nb pb stby vdd 0 bias_gen

Xdriver driver_d mid oe data_pad vdd 0 tx_driver
{channel("data", "data_pad", "data_in")}{quiet_neighbours("data")}
Xclock_driver driver_d mid oe clock_pad vdd 0 tx_driver
{channel("clock", "clock_pad", "clock_in")}{quiet_neighbours("clock")}
{_front_end(nodes)}
Xclock clock_in {" ".join(nodes[12:])} nb pb stby hold spine vdd 0 clock_lane
{_control([], [f"save {' '.join(node for node, _ in SETTLE_NODES.values())}", f"tran 2p {stop:g}",
               "write settle.raw"])}"""


def read_settle(data):
    time = data["time"]
    end = time[-1]
    tail = time > end - 0.5e-9
    last = WAKE_AT
    worst = None
    for name, (node, kind) in SETTLE_NODES.items():
        v = data[node]
        final = float(np.mean(v[tail]))
        tolerance = SETTLE_TOLERANCE[kind]
        quiet = time > end - 2e-9
        if np.max(np.abs(v[quiet] - final)) > tolerance / 2:
            raise MeasurementError(f"settling: {name} still moves in the last 2 ns of the run")
        outside = np.nonzero(np.abs(v - final) > tolerance)[0]
        if len(outside) and time[outside[-1]] > last:
            last, worst = float(time[outside[-1]]), name
    return last - WAKE_AT, worst


# the whole set for one corner

@dataclass
class Measured:
    parameters: LinkParameters
    codes: dict
    figures: dict
    assumptions: dict


def _log_text(folders, name):
    return (folders[name] / f"{name}.log").read_text(errors="replace")


def _sweeps(folders):
    nominal = read_dc(_log_text(folders, "dc_nominal"))
    seeded = read_dc(_log_text(folders, "dc_seed"))
    reference = int(round(crossing_code(nominal.even, 0.0, "even chain without mismatch", clamp=True)))
    return nominal, seeded, reference


def _searched(setup, folders):
    # the codes that a search at the mid level ends on: where each seeded chain crosses its slicer's trip point
    _, seeded, _ = _sweeps(folders)
    trips = read_ramp(setup.raw(folders["ramp"] / "ramp.raw"), setup.vdd)
    crossing = {name: crossing_code(getattr(seeded, name), getattr(trips, name), f"{name} chain, seed", clamp=True)
                for name in ("even", "odd", "clock")}
    return trips, crossing, {name: int(round(value)) for name, value in crossing.items()}


def deck_codes(crossing, codes):
    # A chain whose search ran out of range keeps the middle code in the delay and settling decks, because
    # their operating points need not converge at an end code. The search itself still ends on the end code.
    return {name: codes[name] if 0 < crossing[name] < CODES - 1 else CODES // 2 for name in codes}


def run_blocks(setup, values, workers=None, decks=None):
    """Runs the block decks of one corner, or only those named in decks and the decks they wait for."""
    def with_reference(build):
        return lambda folders: build(_sweeps(folders)[2])

    def with_codes(build):
        return lambda folders: build(deck_codes(*_searched(setup, folders)[1:]))

    def from_point(build):
        return lambda folders: build(deck_codes(*_searched(setup, folders)[1:]),
                                     read_operating_point(_log_text(folders, "operating_point")))

    def ramp(folders):
        _, seeded, _ = _sweeps(folders)
        return ramp_deck(setup, values, *(balanced_common(seeded, name) for name in ("even", "odd", "clock")))

    dc = ("dc_nominal", "dc_seed")
    jobs = [
        Job("dc_nominal", dc_deck(setup, None), steady=True),
        Job("dc_seed", dc_deck(setup, values), steady=True),
        Job("ramp", ramp, dc),
        Job("operating_point", with_codes(lambda codes: operating_point_deck(setup, values, codes)), ("ramp",),
            steady=True),
        Job("delay", from_point(lambda codes, point: delay_deck(setup, values, codes, DESKEW_CODES, "delay",
                                                                 nodesets=point)), ("ramp", "operating_point")),
        Job("jitter", with_codes(lambda codes: jitter_deck(setup, values, codes)), ("ramp",)),
        Job("demux", demux_deck(setup)),
        Job("drift_temp", from_point(lambda codes, point: delay_deck(
            setup, values, codes, DESKEW_DRIFT, "drift_temp", temp_step=DRIFT_TEMP_STEP, nodesets=point,
            first=DRIFT_FIRST)),
            ("ramp", "operating_point")),
        Job("drift_supply", from_point(lambda codes, point: delay_deck(
            setup, values, codes, DESKEW_DRIFT, "drift_supply", supply_scale=DRIFT_SUPPLY_SCALE, nodesets=point,
            first=DRIFT_FIRST)),
            ("ramp", "operating_point")),
        Job("crosstalk_left", with_reference(lambda reference: crosstalk_deck(setup, reference, "left")), dc),
        Job("crosstalk_right", with_reference(lambda reference: crosstalk_deck(setup, reference, "right")), dc),
        Job("settle", with_codes(lambda codes: settle_deck(setup, codes)), ("ramp",)),
        Job("rise", with_reference(lambda reference: response_deck(setup, reference, True)), dc),
        Job("fall", with_reference(lambda reference: response_deck(setup, reference, False)), dc),
        Job("serializer", serializer_deck(setup)),
        Job("noise", with_reference(lambda reference: noise_deck(setup, reference)), dc, steady=True),
    ]
    if decks is not None:
        jobs = _needed(jobs, decks)
    return setup.run_jobs(jobs, **({} if workers is None else {"workers": workers}))


def _needed(jobs, decks):
    known = {job.name: job for job in jobs}
    unknown = sorted(set(decks) - set(known))
    if unknown:
        raise SimulationError(f"no block deck named {', '.join(unknown)}")
    wanted, pending = set(), list(decks)
    while pending:
        name = pending.pop()
        if name not in wanted:
            wanted.add(name)
            pending.extend(known[name].after)
    return [job for job in jobs if job.name in wanted]


def measure(setup, values, serial_order, workers=None):
    """Block simulations of one corner, as LinkParameters, with the codes a search of seed 1 would find."""
    return read_blocks(setup, run_blocks(setup, values, workers), serial_order)


@dataclass
class DataPath:
    nominal: Sweep
    seeded: Sweep
    reference: int
    trips: Trips
    crossing: dict
    codes: dict
    replica_step: float
    mid_level: float
    offsets: dict
    rise: np.ndarray
    fall: np.ndarray
    gain: float
    pad_to_slicer: float
    noise: float
    sweep: Phases
    delays: Delays
    serializer_delay: float
    demux_delay: float


def read_data_path(setup, folders, serial_order):
    """The decks from the transmit word register to the receive one, which the model and latency benches share."""
    nominal, seeded, reference = _sweeps(folders)
    trips, crossing, codes = _searched(setup, folders)
    replica_step = -replica_slope(nominal.even, reference)
    mid_level = float(nominal.even[reference])
    offsets = {name: mid_level - (crossing[name] - reference) * replica_step for name in crossing}

    rise_data = setup.raw(folders["rise"] / "rise.raw")
    _, rise = edge_response(rise_data, setup.vdd)
    _, fall = edge_response(setup.raw(folders["fall"] / "fall.raw"), setup.vdd)
    pad = rise_data["v(data_in)"]
    sweep = read_phases(setup.raw(folders["delay"] / "delay.raw"), setup.vdd, DESKEW_CODES)
    return DataPath(
        nominal=nominal, seeded=seeded, reference=reference, trips=trips, crossing=crossing, codes=codes,
        replica_step=replica_step, mid_level=mid_level, offsets=offsets, rise=rise, fall=fall,
        gain=float((rise[-1] - rise[0]) / (pad[-1] - pad[0])), pad_to_slicer=pad_delay(rise_data, rise[0], rise[-1]),
        noise=read_noise(_log_text(folders, "noise")), sweep=sweep, delays=absolute_delays(sweep),
        serializer_delay=read_serializer(setup.raw(folders["serializer"] / "serializer.raw"), setup.vdd),
        demux_delay=read_demux(setup.raw(folders["demux"] / "demux.raw"), setup.vdd, serial_order))


def read_blocks(setup, folders, serial_order):
    path = read_data_path(setup, folders, serial_order)
    nominal, seeded, reference, trips, crossing = path.nominal, path.seeded, path.reference, path.trips, path.crossing
    rise, delays, offsets, noise = path.rise, path.delays, path.offsets, path.noise

    crosstalk = {}
    for side in ("left", "right"):
        responses = crosstalk_responses(setup.raw(folders[f"crosstalk_{side}"] / f"crosstalk_{side}.raw"),
                                        setup.vdd)
        crosstalk[f"{side}_rise"], crosstalk[f"{side}_fall"] = responses

    base = read_phases(setup.raw(folders["delay"] / "delay.raw"), setup.vdd, DESKEW_DRIFT, DRIFT_FIRST)
    drifts = {key: drift(base, read_phases(setup.raw(folders[name] / f"{name}.raw"), setup.vdd, DESKEW_DRIFT,
                                           DRIFT_FIRST))
              for name, key in (("drift_temp", "temp_10c"), ("drift_supply", "supply_1pct"))}
    settle_time, settle_node = read_settle(setup.raw(folders["settle"] / "settle.raw"))
    clock_jitter = jitter.read_jitter(setup.raw(folders["jitter"] / "jitter.raw"), setup.vdd)

    notes = {
        "responses": "even slicer input (S2D output, differential), replica at code_reference, no mismatch, "
                     "slicers in precharge as loads; time zero at the driver input crossing",
        "crosstalk": "change at the victim's even slicer input, victim driver holding a zero; time zero at the "
                     "neighbour source crossing (50 ohm source)",
        "replica_step": "signed: a higher code lowers the threshold, so a 1 at the mid level asks for a lower code",
        "offsets": "seed 1; threshold at which each chain decides 1 at the mid level, from dc code sweeps of the "
                   "front end and one ramped transient of each slicer and of rx_clk2cmos",
        "noise": f".noise of driver at mid, channel and front end, integrated {NOISE_BAND[0]:g} to "
                 f"{NOISE_BAND[1]:g} Hz",
        "delays": "from the clock driver input edge (rising for ck, falling for ckb) to the slicer clock, seed 1, "
                  "clock replica at its searched code; data from the data driver input to the slicer input",
        "drift": f"change of the clock-minus-data delay at deskew code {DRIFT_CODE}",
        "clock_jitter": f"sampling edges against the data launches, deskew code {DRIFT_CODE}, PRBS on the data and "
                        "every neighbour; peaks from the median of each phase",
        "settle": f"idle to within {SETTLE_TOLERANCE['analog'] * 1e3:g} mV (TIA, replicas, nb, pb) and "
                  f"{SETTLE_TOLERANCE['clock_amplifier'] * 1e3:g} mV (rx_clk2cmos amplifier); last: {settle_node}",
        "slicer_sensitivity": "upper bound set by the ramp resolution; every decision finished within half a period",
        "slicer_aperture": f"assumed {APERTURE_ASSUMED * 1e12:g} ps, not measured",
        "data_delay_even": delays.even, "data_delay_odd": delays.odd,
        "pad_mid": float(nominal.pad[reference]), "crossing_codes": crossing,
    }
    parameters = LinkParameters(
        corner=setup.corner, vdd=setup.vdd, step=RESPONSE_STEP, rise=rise, fall=path.fall, crosstalk=crosstalk,
        noise_rms=noise, code_reference=reference, replica_step=path.replica_step, offsets=offsets,
        mid_level=path.mid_level, gain=path.gain, deskew_codes=delays.codes, ck_delay=delays.ck,
        ckb_delay=delays.ckb, duty_ck=delays.duty_ck, duty_ckb=delays.duty_ckb,
        serializer_delay=path.serializer_delay, demux_delay=path.demux_delay,
        settle_time=settle_time, drift=drifts, slicer_sensitivity=trips.sensitivity,
        slicer_aperture=APERTURE_ASSUMED, notes=notes,
        clock_jitter={"early": clock_jitter.early, "late": clock_jitter.late})

    level_low, level_high = float(rise[0]), float(rise[-1])
    # a search that ends on an end code still trusts its threshold there, as the logic would flag it
    beyond = [out_of_range(nominal.even, 0.0)]
    beyond += [out_of_range(getattr(seeded, name), getattr(trips, name)) for name in ("even", "odd", "clock")]
    figures = {
        "search_out_of_range": sum(beyond),
        "code_reference": reference,
        "replica_step_mv": path.replica_step * 1e3,
        "mid_level_mv": path.mid_level * 1e3,
        "mid_level_error_mv": (path.mid_level - (level_low + level_high) / 2) * 1e3,
        "level_low_mv": level_low * 1e3,
        "level_high_mv": level_high * 1e3,
        "gain": path.gain,
        "noise_rms_mv": noise * 1e3,
        "offset_even_mv": offsets["even"] * 1e3,
        "offset_odd_mv": offsets["odd"] * 1e3,
        "offset_clock_mv": offsets["clock"] * 1e3,
        "slicer_trip_even_mv": trips.even * 1e3,
        "slicer_trip_odd_mv": trips.odd * 1e3,
        "comparator_trip_clock_mv": trips.clock * 1e3,
        "slicer_sensitivity_mv": trips.sensitivity * 1e3,
        "data_delay_even_ps": delays.even * 1e12,
        "pad_to_slicer_ps": path.pad_to_slicer * 1e12,
        "data_delay_odd_ps": delays.odd * 1e12,
        "ck_delay_code0_ps": delays.ck[0] * 1e12,
        "ck_delay_code127_ps": delays.ck[-1] * 1e12,
        "ckb_delay_code0_ps": delays.ckb[0] * 1e12,
        "duty_ck": delays.duty_ck,
        "duty_ckb": delays.duty_ckb,
        "drift_temp_ps": drifts["temp_10c"] * 1e12,
        "drift_supply_ps": drifts["supply_1pct"] * 1e12,
        "serializer_delay_ps": path.serializer_delay * 1e12,
        "demux_delay_ps": path.demux_delay * 1e12,
        "settle_ns": settle_time * 1e9,
        "crosstalk_peak_mv": max(float(np.max(np.abs(value))) for value in crosstalk.values()) * 1e3,
        "clock_jitter_early_ps": clock_jitter.early * 1e12,
        "clock_jitter_late_ps": clock_jitter.late * 1e12,
        "clock_tie_pp_ps": clock_jitter.tie_pp * 1e12,
        "jitter_edges": clock_jitter.edges,
        "jitter_cpu_s": setup.cpu_seconds.get("jitter", 0.0),
    }
    assumptions = {"slicer_aperture_ps": APERTURE_ASSUMED * 1e12}
    return Measured(parameters, path.codes, figures, assumptions)
