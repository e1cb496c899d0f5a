import argparse
import os
import re
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from overtia import blocks, mismatch, neighbours, prbs, rawfile, spice, timing
from overtia.spice import CORNERS, SimulationError, bits, code_nodes, deskew_levels, deskew_nodes, flatten, sources
from overtia.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
SEEDS = tuple(range(1, 11))
WORKERS = 2
CELLS = ("tx_mux2", "tx_driver", "rx_tia", "rx_replica", "rx_s2d", "rx_slicer", "rx_retime", "rx_demux2", "clk_div2",
         "rx_deskew", "clk_split", "clk_buf", "rx_clk2cmos", "bias_gen")
# A draw depends only on the seed and the instance path, so the table of the lane's own instance path
# gives every device here the value it has in the lane.
LANE_INSTANCE = "xslice.xlane"
PARENTS = ("rx_frontend", "rx_demux8", "rx_lane")
PREFIXES = {f"xslice.xlane.{name}.": f"{name}." for name in (
    "xdiv4", "xdiv2", "xdiv1", "xslicer_even", "xslicer_odd", "xretime_even", "xdemux_even", "xdemux_odd")}
FRONT_PREFIXES = {
    **{f"xslice.xlane.{name}.": f"{name}." for name in (
        "xdiv4", "xdiv2", "xslicer_even", "xslicer_odd", "xretime_even")},
    **{f"xslice.xlane.xdemux_{side}.xrank1.": f"xrank1_{side}." for side in ("even", "odd")},
}

# clock path deck, at the lane's own mismatch seed
CLOCK_SEED = 1
CLOCK_PREFIXES = {
    "xslice.xserializer.": "xserializer.", "xslice.xclock_serializer.": "xclock_serializer.",
    "xslice.xbias.": "xbias.", "xslice.xclock_driver.": "xclock_driver.", "xslice.xclock.": "xclock.",
    "xslice.xlane.xclock_buffer.": "xclock_buffer.", "xslice.xlane.xdeskew.": "xdeskew.",
    "xslice.xlane.xsplit.": "xsplit.", "xslice.xlane.xslicer_even.": "xslicer_even.",
    "xslice.xlane.xslicer_odd.": "xslicer_odd.", "xslice.xlane.xretime_even.": "xretime_even.",
    "xslice.xlane.xdiv4.": "xdiv4.",
}
CLOCK_NEIGHBOURS = {"left": 0x1C47, "right": 0x5E29}
# The sweep keeps the centre, start + (length - 1) // 2, of an error-free run of at least 8 codes that has
# an error code at each end. The lowest such run is codes 1 to 8 and the highest 119 to 126, so the trained
# code lies between 4 and 122; a longer run only moves its centre inwards.
DESKEW_CODES = (4, 122)
DRIVER_EDGE = 20e-12
# the transmit dividers leave reset as in the lane, and the clock serializer toggles from there
RB_TX = 310e-12
TOGGLE_START = RB_TX + 50e-12
# At ss the clock receiver skips edges for about 1.5 ns after the toggling starts, and after a code step the
# deskew loads still creep at ss for about seven periods.
FIRST_WINDOW = TOGGLE_START + 24 * CLOCK_PERIOD
CODE_SETTLE = 8 * CLOCK_PERIOD
WINDOW_PERIODS = 24

# capture deck stimulus
CLOCK_RESISTANCE = 100
FIRST_EDGE = 150e-12
DATA_RESISTANCE = 100
DATA_EDGE = 25e-12
SUPPLY_RAMP = 100e-12
RESET_RELEASE = 400e-12
PREAMBLE_BITS = 4
# Each block is followed by its complement, so every node of every rank flips from word to word, whatever the
# framing of the dividers.
BLOCK_BITS = 16
# PRBS7 from bit 61 gives each slicer two rising and two falling decisions inside every block
BLOCK_START = 61
# Setup is read at the slicer row's 20 mV, where the decision comes latest, and hold at the largest
# settled overdrive, where it comes earliest.
SMALL_OVERDRIVE = 0.020
# The whole path to the word register runs at every clock extreme for the seeds in FULL_SEEDS, and the
# slicer side alone (slicers, retime and the first rank) for the other seeds, because the later ranks sample a
# hundred picoseconds or more from any data change.
FULL_SEEDS = (1,)
# The front runs stop a quarter nanosecond after the last bit. Every sampling edge that follows a last data
# change comes within 20 ps of the end of the bits at tt, and measure_capture refuses a run where one does not.
# The whole path's last word changes between 0.7 and 0.8 ns after the end of the bits at tt, and 1.1 ns keeps
# 0.3 ns for the slower corners.
SHAPES = {"front": {"blocks": 2, "small_bits": 20, "latency": 0.25e-9},
          "full": {"blocks": 3, "small_bits": 28, "latency": 1.1e-9}}
REPLICA_CODE = 32
TIME_STEP = "2p"
SHUNT = ".option rshunt=1e9"
# The clock-path deck goes straight to its transient operating point. Newton, gmin stepping and source stepping
# fail on it at tt and ss, and the transient that followed them stopped at ss without the loads behind div4.
OPTRAN = "optran 0 0 0 1p 2n 0"

# receive interfaces: sampling clock, its sampling edges, and the data nodes it takes
RANKS = {
    "rank2": ("ck2b", "both", [f"xdemux_{side}.{node}" for side in ("even", "odd") for node in ("a0", "a1")]),
    "rank3": ("ck1b", "both", [f"xdemux_{side}.b{k}" for side in ("even", "odd") for k in range(4)]),
    "word": ("ck1", "rise", [f"{side}{k}" for side in ("even", "odd") for k in range(8)]),
}
SLICER_INTERFACES = {
    "retime": ("ckb", "rise", ["qeven"]),
    "rank1_odd": ("ck4b", "both", ["qodd"]),
}
FRONT_INTERFACES = {**SLICER_INTERFACES, "rank1_even": ("ck4b", "both", ["retimed"])}
INTERFACES = {**FRONT_INTERFACES, **RANKS}
ORDER = ("retime", "rank1_even", "rank1_odd", "rank2", "rank3", "word")


class CaptureError(Exception):
    pass


class Bench:
    def __init__(self, corner="tt", folder=None):
        try:
            self.setup = spice.Setup(corner, folder=folder, default_folder="build/capture", cells=CELLS, root=ROOT)
        except SimulationError as error:
            raise CaptureError(str(error)) from None
        self.corner = self.setup.corner
        self.vdd = self.setup.vdd
        self.folder = self.setup.folder
        self.header = self.setup.header
        self.netlist = self.setup.netlist
        self.environment = self.setup.environment
        self.channel = self.setup.channel
        # the fast process stalls at 2 ps, as in every other transient of this project
        self.time_step = self.setup.max_step or TIME_STEP
        self.cpu_seconds = 0.0
        self.cpu_by_kind = {}
        self.lock = threading.Lock()

    def includes(self, parents=("rx_frontend", "rx_demux8")):
        files = [self.header, self.netlist, *(ROOT / "netlist" / f"{name}.sp" for name in parents), self.channel]
        return "\n".join(f".include {path}" for path in files) + "\n"

    def run(self, folder, name, text, kind=None):
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        log = folder / f"{name}.log"
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=self.environment,
                                       stdout=handle, stderr=subprocess.STDOUT)
            # wait4 gives this child's own CPU time while other workers run beside it
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu_seconds += seconds
            kind = kind or name
            self.cpu_by_kind[kind] = self.cpu_by_kind.get(kind, 0.0) + seconds
        text = log.read_text(errors="replace")
        if process.returncode != 0:
            raise CaptureError(f"ngspice exited with {process.returncode} on {deck}, see {log}")
        return text


def _check(text, what):
    try:
        rawfile.check_log(text)
    except MeasurementError as error:
        raise CaptureError(f"{what}: {error}") from None


def _echoed(text, names, what):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CaptureError(f"{what}: expected one line '{name} = value' in the log, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise CaptureError(f"{what}: {name} is not a number ({found[0]!r})") from None
    return values


def _raw(path, stop):
    try:
        return rawfile.read_raw(path, stop)
    except MeasurementError as error:
        raise CaptureError(str(error)) from None


# slicer input levels

def levels_deck(bench):
    codes = code_nodes("codee", 6) + code_nodes("codeo", 6)
    points = []
    for name, alters in (("mid", []), ("one", ["alter vctl_mid = 0", f"alter vctl_d = {bench.vdd:g}"]),
                         ("zero", ["alter vctl_d = 0"])):
        points += alters + ["op", f"let {name}_p = v(evenp)", f"let {name}_n = v(evenn)",
                            f"echo level_{name}_p = $&{name}_p", f"echo level_{name}_n = $&{name}_n"]
    return f"""slicer input levels of the front end at mid, one and zero
{bench.includes(("rx_frontend",))}
vsupply vdd 0 {{vdd}}
{sources("ctl", ["stby", "d", "mid", "oe"], [0, 0, 1, 1], bench.vdd)}
{sources("code", codes, bits(REPLICA_CODE, 6) * 2, bench.vdd)}
Xbias nb pb stby vdd 0 bias_gen
Xdriver d mid oe pad vdd 0 tx_driver
Xchannel left_in pad right_in left_out data_in right_out interposer
{"".join(f"rquiet_{node} {node} 0 50{chr(10)}" for node in ("left_in", "right_in", "left_out", "right_out"))}
Xfront data_in nb pb stby {" ".join(codes)} evenp evenn oddp oddn vdd 0 rx_frontend

.control
{chr(10).join(points)}
.endc
.end
"""


class Levels:
    def __init__(self, values):
        # the reference search puts the threshold at the mid level, so overdrive is taken from there
        mid = values["level_mid_p"] - values["level_mid_n"]
        self.common_mode = (values["level_mid_p"] + values["level_mid_n"]) / 2
        self.one = values["level_one_p"] - values["level_one_n"] - mid
        self.zero = values["level_zero_p"] - values["level_zero_n"] - mid
        if not self.one > 0 > self.zero:
            raise CaptureError(f"front end levels: a one gives {self.one * 1e3:.1f} mV and a zero "
                               f"{self.zero * 1e3:.1f} mV about the mid level, not either side of it")
        self.large = max(self.one, -self.zero)
        if self.large <= SMALL_OVERDRIVE:
            raise CaptureError(f"front end levels: the settled overdrive {self.large * 1e3:.1f} mV is not larger "
                               f"than the small overdrive {SMALL_OVERDRIVE * 1e3:.0f} mV")


def measure_levels(bench):
    folder = bench.folder / "levels"
    text = bench.run(folder, "levels", levels_deck(bench))
    if not re.search(r"^level_zero_n\s*=", text, re.MULTILINE):
        raise CaptureError(f"levels deck printed no levels, see {folder / 'levels.log'}")
    for line in text.splitlines():
        if re.search(r"\berror\b|aborted|no convergence", line, re.IGNORECASE):
            raise CaptureError(f"levels deck: {line.strip()}, see {folder / 'levels.log'}")
    names = [f"level_{name}_{side}" for name in ("mid", "one", "zero") for side in ("p", "n")]
    return Levels(_echoed(text, names, "levels deck"))


# clock path from the clock driver to the slicer clocks

def lane_table(bench, seed, folder):
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / f"mismatch_seed{seed}.txt"
    try:
        values = mismatch.write_table(seed, "slice", bench.setup.subcircuit_files(), table, instance="xslice")
        if mismatch.read_table(table) != values:
            raise CaptureError(f"{table} does not read back as written")
        return values
    except MeasurementError as error:
        raise CaptureError(f"mismatch table, seed {seed}: {error}") from None


def clock_code(bench, values, folder):
    # the clock replica takes the code where the seeded clock chain balances at the mid level
    text = bench.run(folder, "dc", blocks.dc_deck(bench.setup, values), "clock")
    try:
        sweep = blocks.read_dc(text)
        return int(round(blocks.crossing_code(sweep.clock, 0.0, "clock chain", clamp=True)))
    except (MeasurementError, SimulationError) as error:
        raise CaptureError(f"clock code: {error}") from None


def windows(codes=DESKEW_CODES):
    found, begin = [], FIRST_WINDOW
    for index in range(len(codes)):
        if index:
            begin = found[-1][1] + CODE_SETTLE
        found.append((begin, begin + WINDOW_PERIODS * CLOCK_PERIOD))
    return found


def _deskew_steps(vdd, codes, spans):
    # the first code is in place for the operating point, the next steps in through 1k with a real edge
    lines = []
    for position, node in enumerate(deskew_nodes()):
        levels = [deskew_levels(code)[position] * vdd for code in codes]
        points = [(0, levels[0])]
        for index in range(1, len(codes)):
            change = spans[index - 1][1]
            points += [(change, levels[index - 1]), (change + DRIVER_EDGE, levels[index])]
        lines.append(f"vcode_{node} {node}_src 0 {neighbours.pwl_text(points)}")
        lines.append(f"rcode_{node} {node}_src {node} 1k")
    return "\n".join(lines) + "\n"


def _clock_neighbours(count, vdd):
    lines = []
    for side, seed in CLOCK_NEIGHBOURS.items():
        points = neighbours.pwl_points(neighbours.prbs15(count, seed), DRIVER_EDGE, vdd)
        lines.append(f"vclock_{side} clock_{side}_bits 0 {neighbours.pwl_text(points)}")
        lines.append(f"rclock_{side}_source clock_{side}_bits clock_{side}_in {neighbours.SOURCE_RESISTANCE}")
        lines.append(f"rclock_{side}_end clock_{side}_out 0 50")
    return "\n".join(lines) + "\n"


def clock_stop():
    return windows()[-1][1] + CLOCK_PERIOD


def clock_deck(bench, values, code, common_mode):
    vdd = bench.vdd
    stop = clock_stop()
    codes = code_nodes("codec", 6)
    deskew = deskew_nodes()
    alters = mismatch.alter_lines(values, CLOCK_PREFIXES) if values is not None else []
    inputs = [f"v{node} {node}_src 0 {common_mode + sign * SMALL_OVERDRIVE / 4:g}\nr{node} {node}_src {node} "
              f"{DATA_RESISTANCE}" for node, sign in (("evenp", 1), ("evenn", -1), ("oddp", -1), ("oddn", 1))]
    # The data driver behind the serializer and the loads on div4's outputs are left out. Neither moved a clock
    # extreme by more than 0.005 ps at tt, and together they held 200 of the deck's 1,296 transistors.
    loads = ("buffered", "delayed", "ck", "ckb", "lane_ck4", "lane_ck4b", "qeven", "qevenb", "qodd", "qoddb",
             "retimed", "evenp", "evenn", "oddp", "oddn", "ck4", "ck4b", "ck2", "ck2b", "clock_d", "serial")
    words = [f"d{k}" for k in range(8)]
    return f"""clock path from the bench 8 GHz clock to the slicer clocks at deskew codes {" and ".join(map(str, DESKEW_CODES))}
{bench.setup.includes()}
vsupply vdd 0 {{vdd}}
{sources("ctl", ["stby", "hold", "mid"], [0, 0, 0], vdd)}
{sources("ctl", ["oe", "rb", "run"], [1, 1, 1], vdd)}
{sources("ctl", words, [0] * 8, vdd)}
{sources("code", codes, bits(code, 6), vdd)}
{_deskew_steps(vdd, DESKEW_CODES, windows())}
Xbias nb pb stby vdd 0 bias_gen

* bench clock I and IB through 50 ohm, the transmit dividers and the clock serializer as in the lane
{blocks.bench_clock()}vrb_tx rb_tx_src 0 pwl(0 0 {RB_TX:g} 0 {RB_TX + 15e-12:g} {{vdd}})
rrb_tx rb_tx_src rb_tx 200
Xserializer {" ".join(words)} ck8 ck8b rb_tx ck4 ck4b ck2 ck2b serial vdd 0 tx_serializer
Xclock_serializer run ck8 ck8b ck4 ck4b clock_d vdd 0 clock_serializer

* clock driver and channel with both neighbours running
Xclock_driver clock_d mid oe clock_pad vdd 0 tx_driver
Xclock_channel clock_left_in clock_pad clock_right_in clock_left_out clock_in clock_right_out interposer
{_clock_neighbours(int(stop / UI) + 2, vdd)}
* clock receiver and spine, then one lane's clocking
Xclock clock_in {" ".join(codes)} nb pb stby hold spine vdd 0 clock_lane
Xclock_buffer spine buffered vdd 0 clk_buf
Xdeskew buffered delayed {" ".join(deskew)} vdd 0 rx_deskew
Xsplit delayed ck ckb vdd 0 clk_split

* slicer clock loads as in the lane
{chr(10).join(inputs)}
Xslicer_even evenp evenn ck qeven qevenb vdd 0 rx_slicer
Xslicer_odd oddp oddn ckb qodd qoddb vdd 0 rx_slicer
Xretime_even qeven ck ckb retimed vdd 0 rx_retime
Xdiv4 ck ckb rb lane_ck4 lane_ck4b vdd 0 clk_div2
{"".join(f"Cw_{node} {node} 0 {{cwire}}{chr(10)}" for node in loads)}
.options klu
{SHUNT}
.control
set filetype=binary
{OPTRAN}
{chr(10).join(alters)}
save v(ck) v(ckb)
tran {bench.time_step} {stop:.12g}
write clock.raw
.endc
.end
"""


@dataclass(frozen=True)
class ClockExtremes:
    high_min: float
    high_max: float
    period_min: float
    period_max: float
    ckb_high_min: float
    ckb_high_max: float
    # ckb's rise after ck's fall and ckb's fall after ck's rise, averaged over the window
    rise_offset: float
    fall_offset: float
    edge: float
    cycles: int


def _edges(time, v, level, edge, what):
    try:
        return timing.crossings(time, v, level, edge, what)
    except MeasurementError as error:
        raise CaptureError(str(error)) from None


def _nearest(events, at, what):
    index = np.clip(np.searchsorted(events, at), 1, len(events) - 1)
    nearer = np.where(np.abs(events[index - 1] - at) < np.abs(events[index] - at), index - 1, index)
    found = events[nearer] - at
    if np.any(np.abs(found) > UI):
        raise CaptureError(f"{what}: an edge lies more than a UI from its partner")
    return found


def _edge_time(time, v, vdd, edge, window, what):
    # 10-90% transition time of every full edge that starts inside the window
    low = _edges(time, v, 0.1 * vdd, edge, what)
    high = _edges(time, v, 0.9 * vdd, edge, what)
    starts, ends = (low, high) if edge == "rise" else (high, low)
    starts = starts[(starts >= window[0]) & (starts <= window[1])]
    index = np.searchsorted(ends, starts)
    keep = index < len(ends)
    if not keep.any():
        raise CaptureError(f"{what}: no whole {edge} edge in the window")
    spans = ends[index[keep]] - starts[keep]
    if np.any(spans <= 0) or np.any(spans > UI):
        raise CaptureError(f"{what}: a {edge} edge takes {spans.max() * 1e12:.1f} ps")
    return spans


def clock_extremes(time, ck, ckb, vdd, window, what="clock"):
    time = np.asarray(time, dtype=float)
    for name, v in (("ck", ck), ("ckb", ckb)):
        if v is None:
            raise CaptureError(f"{what}: v({name}) missing from the raw file")
        if np.shape(v) != time.shape:
            raise CaptureError(f"{what}: v({name}) and time differ in shape")
        if not np.all(np.isfinite(v)):
            raise CaptureError(f"{what}: v({name}) holds a value that is not finite")
    half = vdd / 2
    begin, end = window
    found = {}
    for name, v in (("ck", ck), ("ckb", ckb)):
        rises = _edges(time, v, half, "rise", name)
        falls = _edges(time, v, half, "fall", name)
        rises = rises[(rises >= begin) & (rises <= end)]
        if len(rises) < 3:
            raise CaptureError(f"{what}: only {len(rises)} rising {name} edges in the window")
        # each high runs from a rising edge to the next falling edge, inside the last whole period
        index = np.searchsorted(falls, rises[:-1])
        if np.any(index >= len(falls)) or np.any(falls[np.minimum(index, len(falls) - 1)] > rises[1:]):
            raise CaptureError(f"{what}: {name} does not fall once in every period")
        found[name] = (rises, falls, falls[index] - rises[:-1], np.diff(rises))
    rises, falls, highs, periods = found["ck"]
    if periods.min() < CLOCK_PERIOD / 2 or periods.max() > 1.5 * CLOCK_PERIOD:
        raise CaptureError(f"{what}: ck periods run from {periods.min() * 1e12:.1f} to "
                           f"{periods.max() * 1e12:.1f} ps, not near the 8 GHz clock")
    ckb_rises, ckb_falls, ckb_highs, _ = found["ckb"]
    inside = falls[(falls >= begin) & (falls <= end)]
    rise_offset = float(np.mean(_nearest(ckb_rises, inside, f"{what}: ckb rise after ck fall")))
    ckb_inside = ckb_falls[(ckb_falls >= begin) & (ckb_falls <= end)]
    fall_offset = -float(np.mean(_nearest(rises, ckb_inside, f"{what}: ckb fall after ck rise")))
    edges = np.concatenate([_edge_time(time, v, vdd, edge, window, f"{what} {name}")
                            for name, v in (("ck", ck), ("ckb", ckb)) for edge in ("rise", "fall")])
    return ClockExtremes(float(highs.min()), float(highs.max()), float(periods.min()), float(periods.max()),
                         float(ckb_highs.min()), float(ckb_highs.max()), rise_offset, fall_offset,
                         float(np.mean(edges)), len(periods))


@dataclass(frozen=True)
class Condition:
    name: str
    code: int
    high: float
    period: float
    rise_offset: float
    fall_offset: float
    edge: float

    @property
    def spacing(self):
        return self.high + self.rise_offset


def conditions(extremes):
    # the even decision is shortest with the shortest high in the longest period, the odd one with the
    # longest high in the shortest period
    found = []
    for code, measured in extremes.items():
        for name, high, period in (("short", measured.high_min, measured.period_max),
                                   ("long", measured.high_max, measured.period_min)):
            found.append(Condition(f"code{code}_{name}", code, high, period, measured.rise_offset,
                                   measured.fall_offset, measured.edge))
    return found


def measure_clock(bench, levels):
    folder = bench.folder / "clock"
    values = lane_table(bench, CLOCK_SEED, folder)
    code = clock_code(bench, values, folder)
    text = bench.run(folder, "clock", clock_deck(bench, values, code, levels.common_mode))
    _check(text, "clock deck")
    data = _raw(folder / "clock.raw", clock_stop())
    extremes = {}
    for deskew, window in zip(DESKEW_CODES, windows()):
        extremes[deskew] = clock_extremes(data["time"], data.get("v(ck)"), data.get("v(ckb)"), bench.vdd, window,
                                          f"clock deck, deskew code {deskew}")
    return code, extremes


# capture deck

class Stimulus:
    def __init__(self, condition, levels, vdd, shape="full"):
        self.vdd = vdd
        self.levels = levels
        self.condition = condition
        self.shape = shape
        blocks_count, small_bits, latency = (SHAPES[shape][key] for key in ("blocks", "small_bits", "latency"))
        period = condition.period
        if not 0 < condition.spacing < period:
            raise CaptureError(f"{condition.name}: ckb rises {condition.spacing * 1e12:.1f} ps after ck, "
                               f"outside its {period * 1e12:.1f} ps period")
        preamble = np.tile([1, 0], PREAMBLE_BITS // 2).astype(np.uint8)
        block = prbs.prbs7(BLOCK_START + BLOCK_BITS)[BLOCK_START:]
        blocks = [block if k % 2 == 0 else 1 - block for k in range(blocks_count)]
        self.bits = np.concatenate([preamble, *blocks]).astype(np.uint8)
        self.overdrive = np.where(np.arange(len(self.bits)) < small_bits, SMALL_OVERDRIVE, levels.large)

        # Each slicer gets its own bits, each held for a whole period centred on that slicer's rising clock
        # edge, because ck is not high for half a period.
        first = FIRST_EDGE + period * np.ceil((RESET_RELEASE - PREAMBLE_BITS * period / 2 - FIRST_EDGE) / period)
        index = np.arange(len(self.bits))
        self.centres = first + (index // 2) * period + (index % 2) * condition.spacing
        self.start = self.centres[PREAMBLE_BITS] - period / 2
        self.switch = self.centres[small_bits] - period / 4
        self.end = self.centres[-1] + period / 2
        self.stop = float(np.ceil((self.end + latency) / 1e-12)) * 1e-12

    def clocks(self):
        # ck rises at every period from FIRST_EDGE, ckb follows ck's edges by the measured offsets
        condition = self.condition
        ramp = condition.edge / 0.8
        vdd = self.vdd
        ck = (f"pulse(0 {vdd:g} {FIRST_EDGE - ramp / 2:.6g} {ramp:.6g} {ramp:.6g} {condition.high - ramp:.6g} "
              f"{condition.period:.6g})")
        low = condition.spacing - condition.fall_offset
        ckb = (f"pulse({vdd:g} 0 {FIRST_EDGE + condition.fall_offset - ramp / 2:.6g} {ramp:.6g} {ramp:.6g} "
               f"{low - ramp:.6g} {condition.period:.6g})")
        return (f"vck ck_src 0 {ck}\nrck ck_src ck {CLOCK_RESISTANCE}\n"
                f"vckb ckb_src 0 {ckb}\nrckb ckb_src ckb {CLOCK_RESISTANCE}\n")

    def sources(self, name):
        chosen = slice({"even": 0, "odd": 1}[name], None, 2)
        signed = np.where(self.bits[chosen] == 1, 1.0, -1.0) * self.overdrive[chosen] / 2
        boundaries = self.centres[chosen][1:] - self.condition.period / 2
        ramp = DATA_EDGE / 0.8
        lines = []
        for side, sign in (("p", 1), ("n", -1)):
            values = self.levels.common_mode + sign * signed
            points = [(0.0, values[0])]
            for k, boundary in enumerate(boundaries, 1):
                points += [(boundary - ramp / 2, values[k - 1]), (boundary + ramp / 2, values[k])]
            points.append((self.stop, values[-1]))
            lines.append(f"v{name}{side} {name}{side}_src 0 {neighbours.pwl_text(points)}")
            lines.append(f"r{name}{side} {name}{side}_src {name}{side} {DATA_RESISTANCE}")
        return "\n".join(lines) + "\n"


def interfaces(shape):
    return INTERFACES if shape == "full" else FRONT_INTERFACES


def saved_nodes(shape="full"):
    nodes = {"ck", "ckb"}
    for clock_node, _, data in interfaces(shape).values():
        nodes.add(clock_node)
        nodes.update(data)
    return sorted(nodes)


def _back_end(shape):
    if shape == "full":
        outputs = [f"{side}{k}" for side in ("even", "odd") for k in range(8)]
        return f"""Xdiv1 ck2 ck2b rb ck1 ck1b vdd 0 clk_div2
Xdemux_even retimed ck4 ck4b ck2 ck2b ck1 ck1b {" ".join(outputs[:8])} vdd 0 rx_demux8
Xdemux_odd qodd ck4 ck4b ck2 ck2b ck1 ck1b {" ".join(outputs[8:])} vdd 0 rx_demux8

* word register inputs
{"".join(f"cload_{node} {node} 0 {{1f*cscale}}{chr(10)}" for node in outputs + ["ck1", "ck1b"])}"""
    # The first demux rank of each tree drives only its wires here. The second rank's load on a0 and a1 moved no
    # slicer-side margin by more than 0.006 ps at tt, and it held 216 of the deck's 446 transistors.
    lines = []
    for side, data in (("even", "retimed"), ("odd", "qodd")):
        lines.append(f"Xrank1_{side} {data} ck4b a0_{side} a1_{side} vdd 0 rx_demux2")
        lines += [f"Cw_{node}_{side} {node}_{side} 0 {{cwire}}" for node in ("a0", "a1")]
    return "\n".join(lines) + "\n"


def capture_deck(bench, stimulus, alters, seed):
    reset = f"pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 15e-12:g} {{vdd}})"
    wires = ("evenp", "evenn", "oddp", "oddn", "qeven", "qevenb", "qodd", "qoddb", "retimed", "ck", "ckb", "ck4",
             "ck4b", "ck2", "ck2b")
    reach = "the word register" if stimulus.shape == "full" else "the first demux rank"
    return f"""capture timing from the slicers to {reach}, {stimulus.condition.name}, mismatch seed {seed}
{bench.includes()}
* The latches' operating point needs source stepping, which costs more than the transient, so the supply
* ramps up from zero and the transient starts with uic.
vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})

* slicer clocks at the measured clock extreme
{stimulus.clocks()}vrb rb_src 0 {reset}
rrb rb_src rb 200
Xdiv4 ck ckb rb ck4 ck4b vdd 0 clk_div2
Xdiv2 ck4 ck4b rb ck2 ck2b vdd 0 clk_div2

* slicer inputs from bench sources
{stimulus.sources("even")}{stimulus.sources("odd")}
Xslicer_even evenp evenn ck qeven qevenb vdd 0 rx_slicer
Xslicer_odd oddp oddn ckb qodd qoddb vdd 0 rx_slicer
Xretime_even qeven ck ckb retimed vdd 0 rx_retime
{_back_end(stimulus.shape)}
{"".join(f"Cw_{node} {node} 0 {{cwire}}{chr(10)}" for node in wires)}
.options klu
{SHUNT}
.control
set filetype=binary
{chr(10).join(alters)}
save {" ".join(f"v({node})" for node in saved_nodes(stimulus.shape))}
tran {bench.time_step} {stimulus.stop:.12g} uic
write capture.raw
.endc
.end
"""


def seed_alters(bench, seed, folder, prefixes=PREFIXES):
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / "cells_flat.sp"
    flat.write_text(flatten(bench.netlist))
    files = [flat, *(ROOT / "netlist" / f"{name}.sp" for name in PARENTS)]
    table = folder / f"mismatch_seed{seed}.txt"
    try:
        values = mismatch.write_table(seed, "rx_lane", files, table, instance=LANE_INSTANCE)
        if mismatch.read_table(table) != values:
            raise CaptureError(f"{table} does not read back as written")
        return mismatch.alter_lines(values, prefixes)
    except MeasurementError as error:
        raise CaptureError(f"mismatch table, seed {seed}: {error}") from None


def interface_margins(data, vdd, clock_node, edge, nodes, start, stop, what, closed=False):
    # closed: the last change of every node must be sampled by an edge inside the window
    threshold = vdd / 2
    time = data["time"]
    try:
        edges = timing.crossings(time, data[f"v({clock_node})"], threshold, edge, clock_node)
        result = []
        for node in nodes:
            vector = data.get(f"v({node})")
            if vector is None:
                raise CaptureError(f"{what}: v({node}) missing from the raw file")
            inside = (time >= start) & (time <= stop)
            rises, falls = timing.transitions(time[inside], vector[inside], threshold, node)
            if not rises or not falls:
                raise CaptureError(f"{what}: {node} makes {rises} rising and {falls} falling changes, "
                                   "so the pattern does not exercise it")
            changes = timing.crossings(time, vector, threshold, "both", node)
            if closed and not np.any((edges > changes[-1]) & (edges <= stop)):
                raise CaptureError(f"{what}: {node} changes at {changes[-1] * 1e12:.1f} ps with no sampling edge "
                                   f"after it before {stop * 1e12:.1f} ps")
            result.append(timing.setup_hold(changes, edges, start, stop, f"{what} {node}"))
        return timing.worst(result)
    except MeasurementError as error:
        raise CaptureError(str(error)) from None


def measure_capture(data, stimulus, vdd):
    margins = {}
    period = stimulus.condition.period
    stop = stimulus.stop - period
    for name, (clock_node, edge, nodes) in interfaces(stimulus.shape).items():
        margins[name] = interface_margins(data, vdd, clock_node, edge, nodes, stimulus.start, stop, name,
                                          closed=name in FRONT_INTERFACES)

    # the slicer interfaces again, split at the change of overdrive
    windows = {"small": (stimulus.start, stimulus.switch), "large": (stimulus.switch + period,
                                                                     stimulus.end + period)}
    for name, (clock_node, edge, nodes) in SLICER_INTERFACES.items():
        for size, (start, end) in windows.items():
            margins[f"{name}_{size}"] = interface_margins(data, vdd, clock_node, edge, nodes, start, end,
                                                          f"{name} at the {size} overdrive")
    return margins


def run_seed(bench, stimulus, seed, alters):
    folder = bench.folder / stimulus.shape / stimulus.condition.name / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    text = bench.run(folder, "capture", capture_deck(bench, stimulus, alters, seed), stimulus.shape)
    _check(text, f"capture deck, {stimulus.condition.name}, seed {seed}")
    return stimulus.condition.name, seed, stimulus.shape, measure_capture(_raw(folder / "capture.raw", stimulus.stop), stimulus,
                                                          bench.vdd)


def report_clock(code, extremes):
    print(f"clock_replica_code = {code}")
    for deskew, found in extremes.items():
        print(f"ck_high_min_ps_code{deskew} = {found.high_min * 1e12:.1f}")
        print(f"ck_high_max_ps_code{deskew} = {found.high_max * 1e12:.1f}")
        print(f"ck_period_min_ps_code{deskew} = {found.period_min * 1e12:.1f}")
        print(f"ck_period_max_ps_code{deskew} = {found.period_max * 1e12:.1f}")
        print(f"ckb_high_min_ps_code{deskew} = {found.ckb_high_min * 1e12:.1f}")
        print(f"ckb_high_max_ps_code{deskew} = {found.ckb_high_max * 1e12:.1f}")
        print(f"ckb_rise_after_ck_fall_ps_code{deskew} = {found.rise_offset * 1e12:.1f}")
        print(f"ckb_fall_after_ck_rise_ps_code{deskew} = {found.fall_offset * 1e12:.1f}")
        print(f"clock_edge_ps_code{deskew} = {found.edge * 1e12:.1f}")
        print(f"clock_periods_code{deskew} = {found.cycles}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="setup and hold at every receive interface over mismatch seeds "
                                                 "and clock extremes")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--folder", help="run folder (default build/capture/CORNER)")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs (default {WORKERS})")
    arguments = parser.parse_args(argv)

    began = clock.time()
    try:
        bench = Bench(arguments.corner, arguments.folder)
        levels = measure_levels(bench)
        code, extremes = measure_clock(bench, levels)
        report_clock(code, extremes)
        found = conditions(extremes)
        print(f"input_common_mode_v = {levels.common_mode:.3f}")
        print(f"small_overdrive_mv = {SMALL_OVERDRIVE * 1e3:.1f}")
        print(f"large_overdrive_mv = {levels.large * 1e3:.1f}")
        sys.stdout.flush()

        jobs = []
        # the whole path's runs measure the slicer side as well, so their seeds need no front run
        full = [seed for seed in arguments.seeds if seed in FULL_SEEDS]
        front = [seed for seed in arguments.seeds if seed not in FULL_SEEDS]
        for shape, seeds, prefixes in (("full", full, PREFIXES), ("front", front, FRONT_PREFIXES)):
            for seed in seeds:
                alters = seed_alters(bench, seed, bench.folder / shape / f"seed{seed}", prefixes)
                jobs += [(Stimulus(condition, levels, bench.vdd, shape), seed, alters) for condition in found]
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            results = list(pool.map(lambda job: run_seed(bench, *job), jobs))
    except (CaptureError, MeasurementError, SimulationError) as error:
        print(f"capture bench failed: {error}", file=sys.stderr)
        return 1

    rows = [(name, condition, seed, margins[name]) for condition, seed, _, margins in results for name in margins]
    names = list(ORDER) + [f"{name}_{size}" for name in SLICER_INTERFACES for size in ("small", "large")]
    for name in names:
        chosen = [item for row, _, _, item in rows if row == name]
        if not chosen:
            print(f"capture bench failed: no run measured {name}", file=sys.stderr)
            return 1
        worst = timing.worst(chosen)
        print(f"{name}_setup_ps = {worst.setup * 1e12:.1f}")
        print(f"{name}_hold_ps = {worst.hold * 1e12:.1f}")
    for condition in found:
        worst = timing.worst(item for row, name, _, item in rows if name == condition.name and row in ORDER)
        print(f"{condition.name}_setup_ps = {worst.setup * 1e12:.1f}")
        print(f"{condition.name}_hold_ps = {worst.hold * 1e12:.1f}")
    setup = min(((item.setup, seed, name, row) for row, name, seed, item in rows if row in ORDER))
    hold = min(((item.hold, seed, name, row) for row, name, seed, item in rows if row in ORDER))
    print(f"setup_ps = {setup[0] * 1e12:.1f}")
    print(f"hold_ps = {hold[0] * 1e12:.1f}")
    print(f"worst setup at {setup[3]}, {setup[2]}, seed {setup[1]}; "
          f"worst hold at {hold[3]}, {hold[2]}, seed {hold[1]}")
    for kind in ("levels", "clock", "full", "front"):
        print(f"cpu_s_{kind} = {bench.cpu_by_kind.get(kind, 0.0):.0f}")
    print(f"cpu_s = {bench.cpu_seconds:.0f}")
    print(f"wall_s = {clock.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
