import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from overtia import energy, eye, mismatch, neighbours, prbs, rawfile, words
from overtia.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * CLOCK_PERIOD
SEED = 1
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
CORNERS = {
    "tt": {"process": "TT", "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss": {"process": "SS", "vdd": 0.665, "temp": 105, "rscale": 1.2, "cscale": 1.2},
    "ff": {"process": "FF", "vdd": 0.735, "temp": 0, "rscale": 0.8, "cscale": 0.8},
}
CWIRE = 0.15e-15
CELLS = ("tx_mux2", "tx_driver", "rx_tia", "rx_replica", "rx_s2d", "rx_slicer", "rx_demux2", "clk_div2",
         "rx_deskew", "clk_split", "clk_buf", "rx_clk2cmos", "bias_gen")
PARENTS = ("tx_serializer", "clock_serializer", "rx_frontend", "rx_demux8", "clock_lane", "rx_lane", "slice")

# serial order out of tx_serializer q and out of each rx_demux8, earliest bit first
TX_ORDER = ("d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7")
DEMUX_ORDER = ("q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7")
# The first demux rank samples both slicers a divider delay after ck rises. The odd bit taken on the
# ck falling edge before is then stable, while the even slicer has not yet launched the bit of that
# same ck edge, so each word pairs an even bit with the odd bit that follows it.
ODD_FIRST = False

SOURCE_EDGE = 20e-12
DRIVER_EDGE = 20e-12
NEIGHBOUR_SEEDS = {"data_left": 0x2A5B, "data_right": 0x6D13, "clock_left": 0x1C47, "clock_right": 0x5E29}
MAJORITY = 5
CLOCK_SETTLE = 0.8e-9
DESKEW_CODES = (0, 42, 85, 127)
DELAY_START = 100e-12
DELAY_TOGGLE = DELAY_START + 4 * CLOCK_PERIOD
# The clock receiver follows the toggling only about 400 ps after the long high, and after a code step
# the deskew loads settle in about three periods at tt but still creep by 1 ps a period after seven at ss.
DELAY_FIRST = 8 * CLOCK_PERIOD
DELAY_SEGMENT = 10 * CLOCK_PERIOD
DELAY_STOP = DELAY_TOGGLE + DELAY_FIRST + (len(DESKEW_CODES) - 1) * DELAY_SEGMENT

# gearbox stand-in and resets: the words change 50 ps after ck2 rises, which follows the bench ck8 edge
# at 350 ps out of reset, and the receive dividers leave reset once the forwarded clock runs cleanly
CK8_DELAY = 100e-12
RB_TX = 310e-12
WORD_CHANGE = 450e-12
RB_RX = 1.1e-9
PREAMBLE_WORDS = 3
PRBS_WORDS = 18
SETTLED_WORDS = 3
LATENCY_ALLOWANCE = 3.5e-9
TIME_STEP = "2p"
EYE_SEARCH = 1e-9

# rx_deskew leaves its switched load capacitors floating while they are off, so every node gets a shunt.
SHUNT = ".option rshunt=1e9"
# When gmin and source stepping fail, the fallback transient operating point must step in picoseconds,
# not in the default 100 ns, or it fails as well.
OPTRAN = "optran 1 1 1 5p 2n 0"

# lane instance paths and the names of the same blocks in the block decks
COMMON_PREFIXES = {
    "xslice.xbias.": "xbias.",
    "xslice.xlane.xfront.": "xfront.",
    "xslice.xlane.xclock_buffer.": "xclock_buffer.",
    "xslice.xlane.xsplit.": "xsplit.",
    "xslice.xlane.xslicer_even.": "xslicer_even.",
    "xslice.xlane.xslicer_odd.": "xslicer_odd.",
}
DATA_SEARCH_PREFIXES = COMMON_PREFIXES | {"xslice.xdriver.": "xdriver."}
CLOCK_SEARCH_PREFIXES = {
    "xslice.xbias.": "xbias.",
    "xslice.xclock_driver.": "xclock_driver.",
    "xslice.xclock.xtia.": "xclock_tia.",
    "xslice.xclock.xreplica.": "xclock_replica.",
    "xslice.xclock.xs2d.": "xclock_s2d.",
    "xslice.xclock.xs2d_load.": "xclock_s2d_load.",
    "xslice.xclock.xcmos.": "xclock_cmos.",
    "xslice.xclock.xspine_pre.": "xclock_spine_pre.",
}
DELAY_PREFIXES = COMMON_PREFIXES | {
    "xslice.xdriver.": "xdriver.",
    "xslice.xclock_driver.": "xclock_driver.",
    "xslice.xclock.": "xclock.",
    "xslice.xlane.xdeskew.": "xdeskew.",
    "xslice.xlane.xdiv4.": "xdiv4.",
}
SUPPLIES = {
    "driver": "vdd_driver", "serializer": "vdd_serializer", "front_end": "vdd_front", "slicers": "vdd_slicers",
    "demux": "vdd_demux", "lane_clock": "vdd_clocking", "bias": "vdd_bias", "clock_driver": "vdd_clock_driver",
    "clock_receiver": "vdd_clock_receiver",
}
POWER_NAMES = {
    "driver": "p_driver_mw", "serializer": "p_serializer_mw", "front_end": "p_frontend_mw",
    "slicers": "p_slicers_mw", "demux": "p_demux_mw", "lane_clock": "p_clocking_mw", "bias": "p_bias_mw",
    "clock_driver": "p_clock_driver_mw", "clock_receiver": "p_clock_receiver_mw",
}


class LaneError(Exception):
    pass


class Bench:
    def __init__(self, corner="tt", netlist=None, folder=None):
        if "SIGNOFF_HEADER" in os.environ:
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.environment = dict(os.environ)
        else:
            self.corner = corner
            values = CORNERS[corner]
            self.vdd = values["vdd"]
            self.folder = Path(folder or ROOT / "build" / "lane" / corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text("\n".join([
                f".include {PDK}/ngspice/7nm_{values['process']}.pm",
                f".temp {values['temp']}",
                f".param vdd={values['vdd']}",
                f".param rscale={values['rscale']} cscale={values['cscale']} cwire={CWIRE}",
            ]) + "\n")
            (self.folder / ".spiceinit").write_text(
                f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK}/osdi/bsimcmg.osdi\n")
            self.environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
            if netlist:
                self.netlist = Path(netlist).resolve()
            else:
                missing = [cell for cell in CELLS if not (ROOT / "cells" / f"{cell}.sp").is_file()]
                if missing:
                    raise LaneError(f"cells missing: {', '.join(missing)} (give --netlist for other cell files)")
                self.netlist = self.folder / "cells.spice"
                self.netlist.write_text("".join(f".include {ROOT}/cells/{cell}.sp\n" for cell in CELLS))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parents = [ROOT / "netlist" / f"{name}.sp" for name in PARENTS]
        missing = [str(path) for path in self.parents if not path.is_file()]
        if missing:
            raise LaneError(f"parent netlists missing: {', '.join(missing)}")
        self.channel = ROOT / "benches" / "interposer.sp"
        self.cpu_seconds = {}

    def includes(self):
        files = [self.header, self.netlist, *self.parents, self.channel]
        return "\n".join(f".include {path}" for path in files) + "\n"

    def subcircuit_files(self):
        flat = self.folder / "cells_flat.sp"
        flat.write_text(_flatten(self.netlist))
        return [flat, *self.parents]

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                  stdout=handle, stderr=subprocess.STDOUT, check=False)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_seconds[name] = self.cpu_seconds.get(name, 0.0) + used
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise LaneError(f"ngspice exited with {done.returncode} on {deck}, see {log}")
        try:
            rawfile.check_log(text)
        except MeasurementError as error:
            raise LaneError(f"{deck.name}: {error}, see {log}") from None

    def raw(self, name, stop=None):
        try:
            return rawfile.read_raw(self.folder / name, stop)
        except MeasurementError as error:
            raise LaneError(str(error)) from None


def _flatten(path, depth=0):
    if depth > 8:
        raise LaneError(f"includes nested too deep at {path}")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            if not target.is_absolute():
                target = Path(path).parent / target
            lines.append(_flatten(target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def _bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def _code_nodes(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


def _sources(prefix, nodes, levels, vdd):
    lines = []
    for node, level in zip(nodes, levels):
        lines.append(f"v{prefix}_{node} {node}_src 0 {vdd * level:g}")
        lines.append(f"r{prefix}_{node} {node}_src {node} 1k")
    return "\n".join(lines) + "\n"


def _channel(name, pad, receiver):
    return (f"X{name}_channel {name}_left_in {pad} {name}_right_in {name}_left_out {receiver} {name}_right_out "
            "interposer\n")


def _quiet_neighbours(name):
    return "".join(f"r{name}_{side}_{end} {name}_{side}_{end} 0 50\n"
                   for side in ("left", "right") for end in ("in", "out"))


def _neighbour_sources(name, count, vdd):
    lines = []
    for side in ("left", "right"):
        bits = neighbours.prbs15(count, NEIGHBOUR_SEEDS[f"{name}_{side}"])
        points = neighbours.pwl_points(bits, DRIVER_EDGE, vdd)
        lines.append(f"v{name}_{side} {name}_{side}_bits 0 {neighbours.pwl_text(points)}")
        lines.append(f"r{name}_{side}_source {name}_{side}_bits {name}_{side}_in {neighbours.SOURCE_RESISTANCE}")
        lines.append(f"r{name}_{side}_end {name}_{side}_out 0 50")
    return "\n".join(lines) + "\n"


def _control(alters, analyses):
    return "\n".join([SHUNT, ".control", "set filetype=binary", OPTRAN, *alters, *analyses, ".endc", ".end", ""])


# mismatch

def mismatch_table(bench):
    table_path = bench.folder / f"mismatch_seed{SEED}.txt"
    try:
        values = mismatch.write_table(SEED, "slice", bench.subcircuit_files(), table_path, instance="xslice")
        if mismatch.read_table(table_path) != values:
            raise LaneError(f"{table_path} does not read back as written")
    except MeasurementError as error:
        raise LaneError(f"mismatch table: {error}") from None
    return values


def block_alters(values, prefixes):
    # a behavioural cell given by --netlist holds no transistor, so its prefix has nothing to map
    present = {lane: block for lane, block in prefixes.items() if any(path.startswith(lane) for path in values)}
    try:
        return mismatch.alter_lines(values, present)
    except MeasurementError as error:
        raise LaneError(f"mismatch table: {error}") from None


# reference codes

def data_search_deck(bench, values, codes):
    names = _code_nodes("codee", 6) + _code_nodes("codeo", 6)
    stop = 50e-12 + (MAJORITY + 1.5) * CLOCK_PERIOD
    pulse = f"pulse(0 {{vdd}} 50p {SOURCE_EDGE:g} {SOURCE_EDGE:g} {UI - SOURCE_EDGE:g} {CLOCK_PERIOD:g})"
    return f"""slicer reference search at the mid level
{bench.includes()}
vsupply vdd 0 {{vdd}}
{_sources("ctl", ["stby", "driver_d"], [0, 0], bench.vdd)}
{_sources("ctl", ["mid", "oe"], [1, 1], bench.vdd)}
{_sources("code", names, _bits(codes[0], 6) + _bits(codes[1], 6), bench.vdd)}
Xbias nb pb stby vdd 0 bias_gen

* data driver at mid through its channel
Xdriver driver_d mid oe data_pad vdd 0 tx_driver
{_channel("data", "data_pad", "data_in")}{_quiet_neighbours("data")}
Xfront data_in nb pb stby {" ".join(names)} evenp evenn oddp oddn vdd 0 rx_frontend

* slicers on a bench 8 GHz clock through the lane clock buffer and splitter
vck ck_src 0 {pulse}
rck ck_src clock 50
Xclock_buffer clock buffered vdd 0 clk_buf
Xsplit buffered ck ckb vdd 0 clk_split
Xslicer_even evenp evenn ck qeven qevenb vdd 0 rx_slicer
Xslicer_odd oddp oddn ckb qodd qoddb vdd 0 rx_slicer

{_control(block_alters(values, DATA_SEARCH_PREFIXES),
          [f"tran {TIME_STEP} {stop:g}", "write data_search.raw v(qeven) v(qodd) v(ck) v(ckb)"])}"""


def clock_search_deck(bench, values, code):
    names = _code_nodes("codec", 6)
    return f"""clock reference search at the mid level
{bench.includes()}
vsupply vdd 0 {{vdd}}
{_sources("ctl", ["stby", "hold", "driver_d"], [0, 0, 0], bench.vdd)}
{_sources("ctl", ["oe"], [1], bench.vdd)}
{_sources("code", names, _bits(code, 6), bench.vdd)}
Xbias nb pb stby vdd 0 bias_gen

* The receiver sits at its trip point with the driver at mid, where its operating point does not
* converge, so the deck starts from a zero at the pad and goes to mid at 20 ps.
vmid mid_src 0 pwl(0 0 20p 0 {20e-12 + SOURCE_EDGE:g} {{vdd}})
rmid mid_src mid 1k
Xclock_driver driver_d mid oe clock_pad vdd 0 tx_driver
{_channel("clock", "clock_pad", "clock_in")}{_quiet_neighbours("clock")}

* clock receiver up to the spine input
Xclock_tia clock_in clock_tia nb pb stby vdd 0 rx_tia
Xclock_replica clock_replica {" ".join(names)} nb pb stby vdd 0 rx_replica
Xclock_s2d clock_replica clock_tia clock_outp clock_outn nb stby vdd 0 rx_s2d
Xclock_s2d_load clock_replica clock_tia clock_loadp clock_loadn nb vdd vdd 0 rx_s2d
Xclock_cmos clock_outp clock_outn hold clock_cmos stby vdd 0 rx_clk2cmos
Xclock_spine_pre clock_cmos clock_spine_in vdd 0 clk_buf

{_control(block_alters(values, CLOCK_SEARCH_PREFIXES),
          [f"tran {TIME_STEP} {CLOCK_SETTLE:g}", "write clock_search.raw v(clock_cmos)"])}"""


def data_decisions(bench, data):
    time = data["time"]
    half = bench.vdd / 2
    result = []
    for clock, output in (("v(ck)", "v(qeven)"), ("v(ckb)", "v(qodd)")):
        edges = words.rising_edges(time, data[clock], half)
        edges = edges[edges > 50e-12 + CLOCK_PERIOD][:MAJORITY]
        if len(edges) < MAJORITY:
            raise LaneError(f"reference search: only {len(edges)} slicer clock edges on {clock}")
        ones = int(np.sum(words.sample(time, data[output], edges + 0.45 * CLOCK_PERIOD) > half))
        result.append(1 if ones > MAJORITY // 2 else 0)
    return result


def clock_decision(bench, data):
    level = data["v(clock_cmos)"][-1]
    half = bench.vdd / 2
    if half * 0.4 < level < half * 1.6:
        raise LaneError(f"reference search: clock receiver output sits at {level:.3f} V, not at a rail")
    return 1 if level > half else 0


def reference_codes(bench, values):
    # a 1 means the replica sits above the tia output, so that bit of the code is cleared
    data, clock = [0, 0], 0
    for bit in reversed(range(6)):
        trial = [code | (1 << bit) for code in data]
        bench.run("data_search", data_search_deck(bench, values, trial))
        decided = data_decisions(bench, bench.raw("data_search.raw"))
        data = [trial[k] if decided[k] == 0 else data[k] for k in range(2)]
    for bit in reversed(range(6)):
        trial = clock | (1 << bit)
        bench.run("clock_search", clock_search_deck(bench, values, trial))
        if clock_decision(bench, bench.raw("clock_search.raw")) == 0:
            clock = trial
    return data[0], data[1], clock


# deskew code

def _step_pattern(vdd, codes=None):
    # one rising step, a held high, then 1010 at 16 Gb/s; or each deskew code bit held for its segment
    if codes is None:
        points = [(0, 0), (DELAY_START, 0), (DELAY_START + SOURCE_EDGE / 0.8, vdd)]
        time, level = DELAY_TOGGLE, vdd
        while time < DELAY_STOP:
            points += [(time, level), (time + SOURCE_EDGE / 0.8, vdd - level)]
            time, level = time + UI, vdd - level
    else:
        points = [(0, vdd * codes[0])]
        for segment, bit in enumerate(codes[1:], 1):
            change = DELAY_TOGGLE + DELAY_FIRST + (segment - 1) * DELAY_SEGMENT
            points += [(change, vdd * codes[segment - 1]), (change + SOURCE_EDGE, vdd * bit)]
    return neighbours.pwl_text(points)


def delay_deck(bench, values, codes):
    names = _code_nodes("codee", 6) + _code_nodes("codeo", 6) + _code_nodes("codec", 6)
    levels = _bits(codes[0], 6) + _bits(codes[1], 6) + _bits(codes[2], 6)
    deskew = _code_nodes("deskew", 7)
    # The deskew code steps during the one run, because an operating point with many loads switched in
    # does not always converge.
    steps = []
    for position, node in enumerate(deskew):
        bits = [_bits(code, 7)[position] for code in DESKEW_CODES]
        steps.append(f"vcode_{node} {node}_src 0 {_step_pattern(bench.vdd, bits)}")
        steps.append(f"rcode_{node} {node}_src {node} 1k")
    return f"""clock and data delays from the receiver pads
{bench.includes()}
vsupply vdd 0 {{vdd}}
{_sources("ctl", ["stby", "hold", "mid"], [0, 0, 0], bench.vdd)}
{_sources("ctl", ["oe", "rb"], [1, 1], bench.vdd)}
{_sources("code", names, levels, bench.vdd)}
{chr(10).join(steps)}
Xbias nb pb stby vdd 0 bias_gen

* both drivers step high, hold, then send 1010 with their edges together
vclock_d clock_d_src 0 {_step_pattern(bench.vdd)}
rclock_d clock_d_src clock_d 200
vdata_d data_d_src 0 {_step_pattern(bench.vdd)}
rdata_d data_d_src data_d 200
Xdriver data_d mid oe data_pad vdd 0 tx_driver
{_channel("data", "data_pad", "data_in")}{_quiet_neighbours("data")}
Xclock_driver clock_d mid oe clock_pad vdd 0 tx_driver
{_channel("clock", "clock_pad", "clock_in")}{_quiet_neighbours("clock")}

Xfront data_in nb pb stby {" ".join(names[:12])} evenp evenn oddp oddn vdd 0 rx_frontend
Xclock clock_in {" ".join(names[12:])} nb pb stby hold spine vdd 0 clock_lane

* lane clocking with its slicer and divider loads
Xclock_buffer spine buffered vdd 0 clk_buf
Xdeskew buffered delayed {" ".join(deskew)} vdd 0 rx_deskew
Xsplit delayed ck ckb vdd 0 clk_split
Xslicer_even evenp evenn ck qeven qevenb vdd 0 rx_slicer
Xslicer_odd oddp oddn ckb qodd qoddb vdd 0 rx_slicer
Xdiv4 ck ckb rb ck4 ck4b vdd 0 clk_div2

{_control(block_alters(values, DELAY_PREFIXES), [f"tran {TIME_STEP} {DELAY_STOP:g}",
          "write delay.raw v(clock_in) v(data_in) v(ck) v(ckb) v(evenp) v(evenn) v(oddp) v(oddn)"])}"""


def _crossings(time, v, level):
    v = np.asarray(v) - level
    index = np.nonzero((np.sign(v[:-1]) != np.sign(v[1:])) & (v[:-1] != v[1:]))[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index]), v[index + 1] > v[index]


def _first_after(events, time, what):
    later = events[events > time]
    if not len(later):
        raise LaneError(f"{what}: no edge after {time * 1e12:.0f} ps")
    return float(later[0])


def _phase(source, target, window, period, what):
    # delay modulo one period, from far-end edges in the window against the pad edges before them
    target = target[(target > window[0]) & (target < window[1])]
    if len(target) < 2:
        raise LaneError(f"{what}: only {len(target)} edges in the window")
    index = np.searchsorted(source, target) - 1
    if index.min() < 0:
        raise LaneError(f"{what}: an edge arrives before any pad edge")
    delays = (target - source[index]) % period
    angle = np.exp(2j * np.pi * delays / period)
    if abs(np.mean(angle)) < 0.97:
        raise LaneError(f"{what}: delays spread from {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")
    return float(np.angle(np.mean(angle)) % (2 * np.pi) * period / (2 * np.pi))


def _wrap(value, period):
    return (value + period / 2) % period - period / 2


def measure_delays(bench, data):
    time = data["time"]
    half = bench.vdd / 2
    settled = (time > DELAY_TOGGLE - 2 * UI) & (time < DELAY_TOGGLE)
    clock_mid = (data["v(clock_in)"][settled].max() + data["v(clock_in)"][time < DELAY_START].min()) / 2
    data_mid = (data["v(data_in)"][settled].max() + data["v(data_in)"][time < DELAY_START].min()) / 2
    pad, rising = _crossings(time, data["v(clock_in)"], clock_mid)
    data_pad, _ = _crossings(time, data["v(data_in)"], data_mid)
    ck = words.rising_edges(time, data["v(ck)"], half)
    ckb = words.rising_edges(time, data["v(ckb)"], half)

    # the lone step fixes whole periods, the running clock the delay of every code segment within a period
    step = _first_after(pad[rising], DELAY_START, "clock pad step")
    data_step = _first_after(data_pad, DELAY_START, "data pad step")
    delays = {}
    for name in ("even", "odd"):
        slicer, _ = _crossings(time, data[f"v({name}p)"] - data[f"v({name}n)"], 0.0)
        delays[name] = _first_after(slicer, data_step, f"{name} slicer input after the step") - data_step
    estimate = _first_after(ck, step, "ck after the step") - step
    for clock, events, edges in (("ck", pad[rising], ck), ("ckb", pad[~rising], ckb)):
        phases = []
        for segment in range(len(DESKEW_CODES)):
            if segment == 0:
                window = (DELAY_TOGGLE + DELAY_FIRST - 3 * CLOCK_PERIOD, DELAY_TOGGLE + DELAY_FIRST)
            else:
                begin = DELAY_TOGGLE + DELAY_FIRST + (segment - 1) * DELAY_SEGMENT
                window = (begin + DELAY_SEGMENT - 3 * CLOCK_PERIOD, begin + DELAY_SEGMENT)
            phases.append(_phase(events, edges, window, CLOCK_PERIOD, f"clock pad to {clock}, segment {segment}"))
        delays[clock] = [phases[0] + CLOCK_PERIOD * round((estimate - phases[0]) / CLOCK_PERIOD)]
        # each code segment adds less than one period, so the absolute delays unwrap in order
        for segment in range(1, len(DESKEW_CODES)):
            delays[clock].append(delays[clock][-1] + (phases[segment] - phases[segment - 1]) % CLOCK_PERIOD)
    return delays


def deskew_code(bench, values, codes):
    bench.run("delay", delay_deck(bench, values, codes))
    delays = measure_delays(bench, bench.raw("delay.raw", DELAY_STOP))

    # each slicer samples best half a UI after the data transitions at its input
    grid = np.arange(128)
    ck = np.interp(grid, DESKEW_CODES, delays["ck"])
    ckb = np.interp(grid, DESKEW_CODES, delays["ckb"])
    error = (_wrap(ck - delays["even"] - UI / 2, UI) + _wrap(ckb - delays["odd"] - UI / 2, UI)) / 2
    centred = [code if abs(error[code]) <= abs(error[code + 1]) else code + 1
               for code in grid[:-1] if error[code] < 0 <= error[code + 1] and error[code + 1] - error[code] < UI / 4]
    if not centred:
        centred = [int(np.argmin(np.abs(error)))]
    # of the centred codes, the one nearest mid range leaves room for drift either way
    code = int(min(centred, key=lambda candidate: abs(candidate - 64)))
    return code, float(ck[code]), delays["even"]


# lane

class Stimulus:
    def __init__(self, vdd):
        self.vdd = vdd
        self.preamble = np.tile([1, 0], 4 * PREAMBLE_WORDS).astype(np.uint8)
        self.prbs = prbs.prbs7(8 * PRBS_WORDS)
        self.serial = np.concatenate([self.preamble, self.prbs])
        self.words = self.serial.reshape(-1, 8)

    def change(self, word):
        return WORD_CHANGE + (word - 1) * WORD_PERIOD / 2

    def sources(self):
        lines = []
        ramp = SOURCE_EDGE / 0.8
        for position, pin in enumerate(TX_ORDER):
            levels = self.words[:, position] * self.vdd
            points = [(0.0, levels[0])]
            for word in range(1, len(levels)):
                points += [(self.change(word) - ramp / 2, levels[word - 1]),
                           (self.change(word) + ramp / 2, levels[word])]
            lines.append(f"v{pin} {pin}_src 0 {neighbours.pwl_text(points)}")
            lines.append(f"r{pin} {pin}_src {pin} 200")
        return "\n".join(lines) + "\n"

    def stop(self):
        return self.change(len(self.words)) + LATENCY_ALLOWANCE


def tia_path(bench):
    try:
        subcircuits = mismatch.parse_subcircuits(bench.subcircuit_files())
    except MeasurementError as error:
        raise LaneError(str(error)) from None
    found = [name for name, cell in subcircuits["rx_frontend"]["instances"].items() if cell == "rx_tia"]
    if len(found) != 1:
        raise LaneError(f"rx_frontend holds {len(found)} rx_tia instances, expected one")
    return f"xslice.xlane.xfront.{found[0]}"


def lane_deck(bench, values, codes, deskew, stimulus):
    vdd = bench.vdd
    stop = stimulus.stop()
    code_nodes = _code_nodes("codee", 6) + _code_nodes("codeo", 6) + _code_nodes("codec", 6)
    code_levels = _bits(codes[0], 6) + _bits(codes[1], 6) + _bits(codes[2], 6)
    outputs = [f"even{k}" for k in range(8)] + [f"odd{k}" for k in range(8)]
    saves = (["v(ck1)", "v(data_pad)", "v(clock_pad)", "v(data_in)", "v(clock_in)"]
             + [f"v(xslice.xlane.{node})" for node in ("evenp", "evenn", "oddp", "oddn", "ck", "ckb")]
             + [f"@n.{tia_path(bench)}.nm1[ids]"] + [f"v({node})" for node in outputs]
             + [f"i(v{group})" for group in SUPPLIES] + [f"v({node})" for node in SUPPLIES.values()])
    clock = f"{CK8_DELAY:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {UI - SOURCE_EDGE:g} {CLOCK_PERIOD:g}"
    return f"""whole lane, PRBS7 at 16 Gb/s
{bench.includes()}
* supplies, one a group
{"".join(f"v{group} {node} 0 {{vdd}}{chr(10)}" for group, node in SUPPLIES.items())}
* bench clock I and IB through 50 ohm
vck8 ck8_src 0 pulse(0 {{vdd}} {clock})
vck8b ck8b_src 0 pulse({{vdd}} 0 {clock})
rck8 ck8_src ck8 50
rck8b ck8b_src ck8b 50

* resets
vrb_tx rb_tx_src 0 pwl(0 0 {RB_TX:g} 0 {RB_TX + 15e-12:g} {{vdd}})
rrb_tx rb_tx_src rb_tx 200
vrb_rx rb_rx_src 0 pwl(0 0 {RB_RX:g} 0 {RB_RX + 15e-12:g} {{vdd}})
rrb_rx rb_rx_src rb_rx 200

{_sources("ctl", ["run", "oe_data", "oe_clock", "mid_data", "mid_clock", "stby", "hold"], [1, 1, 1, 0, 0, 0, 0], vdd)}
{_sources("code", code_nodes + _code_nodes("deskew", 7), code_levels + _bits(deskew, 7), vdd)}
* gearbox stand-in
{stimulus.sources()}
Xslice d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b run rb_tx mid_data oe_data mid_clock oe_clock
+ data_pad clock_pad data_in clock_in stby hold rb_rx {" ".join(code_nodes)} {" ".join(_code_nodes("deskew", 7))}
+ {" ".join(outputs)} ck1 ck1b {" ".join(SUPPLIES.values())} 0 slice

* word register inputs
{"".join(f"cload_{node} {node} 0 1f{chr(10)}" for node in outputs + ["ck1", "ck1b"])}
* channels with their neighbours
{_channel("data", "data_pad", "data_in")}{_channel("clock", "clock_pad", "clock_in")}
{_neighbour_sources("data", int(stop / UI) + 2, vdd)}{_neighbour_sources("clock", int(stop / UI) + 2, vdd)}
{_control(_lane_alters(values), [f"save {' '.join(saves)}", f"tran {TIME_STEP} {stop:g}", "write lane.raw"])}"""


def _lane_alters(values):
    try:
        return mismatch.alter_lines(values)
    except MeasurementError as error:
        raise LaneError(f"mismatch table: {error}") from None


def serial_order():
    even = [f"even{q[1:]}" for q in DEMUX_ORDER]
    odd = [f"odd{q[1:]}" for q in DEMUX_ORDER]
    first, second = (odd, even) if ODD_FIRST else (even, odd)
    return [name for pair in zip(first, second) for name in pair]


def received_stream(bench, data):
    time = data["time"]
    edges = words.rising_edges(time, data["v(ck1)"], bench.vdd / 2)
    edges = edges[edges > RB_RX][SETTLED_WORDS:]
    if len(edges) < 2:
        raise LaneError(f"only {len(edges)} word clock edges after the demux settled")
    order = serial_order()
    # the last rank changes on ck1 falling, so the word register takes it on ck1 rising
    try:
        return edges, words.serial_stream(time, {name: data[f"v({name})"] for name in order}, order, edges, 0.0,
                                          bench.vdd)
    except MeasurementError as error:
        raise LaneError(str(error)) from None


def compare(stimulus, received):
    sent = stimulus.serial
    try:
        shift, _, _ = prbs.align(sent, received, len(sent) - prbs.PERIOD)
    except MeasurementError as error:
        raise LaneError(f"alignment: {error}") from None
    index = shift + np.arange(len(received))
    inside = (index >= len(stimulus.preamble)) & (index < len(sent))
    errors = int(np.count_nonzero(received[inside] != sent[index[inside]]))
    return index[inside], errors


def fold_eye(time, v, bits, start):
    # the compared bits reach the slicer input within two nanoseconds of entering the serializer
    try:
        offset = eye.find_bit_start(time, v, bits, start + EYE_SEARCH, EYE_SEARCH)
        return offset, eye.measure_eye(time, v, offset, bits)
    except MeasurementError as error:
        raise LaneError(f"eye: {error}") from None


def sampling_phase(time, clock, offset, count, vdd):
    edges = words.rising_edges(time, clock, vdd / 2)
    edges = edges[(edges > offset) & (edges < offset + count * UI)]
    if not len(edges):
        raise LaneError("no slicer clock edge inside the compared window")
    angle = 2 * np.pi * ((edges - offset) % UI) / UI
    return float(np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) * UI / (2 * np.pi))


def report(bench, data, stimulus, data_delay):
    time = data["time"]
    _, received = received_stream(bench, data)
    index, errors = compare(stimulus, received)
    if len(index) < prbs.PERIOD:
        raise LaneError(f"only {len(index)} PRBS7 bits reached the demux outputs before {time[-1] * 1e9:.2f} ns")
    first, last = int(index[0]), int(index[-1])
    bits = stimulus.serial[first:last + 1]
    print(f"bits_sent = {len(stimulus.prbs)}")
    print(f"bits_compared = {len(index)}")
    print(f"bit_errors = {errors}")

    # eyes at both slicer inputs, searched from the time the first compared bit enters the serializer
    start = stimulus.change(first // 8)
    eyes = {}
    for name in ("even", "odd"):
        v = data[f"v(xslice.xlane.{name}p)"] - data[f"v(xslice.xlane.{name}n)"]
        eyes[name] = fold_eye(time, v, bits, start)
    print(f"eye_height_mv = {min(measured.height_mv for _, measured in eyes.values()):.1f}")
    print(f"eye_width_ui = {min(measured.width_ui for _, measured in eyes.values()):.3f}")

    margins = []
    for name, clock in (("even", "ck"), ("odd", "ckb")):
        offset, measured = eyes[name]
        phase = sampling_phase(time, data[f"v(xslice.xlane.{clock})"], offset, len(bits), bench.vdd)
        try:
            margins.append(eye.edge_distances(phase, measured.opening_mv))
        except MeasurementError as error:
            raise LaneError(f"{name} eye: {error}") from None
    print(f"margin_left_ps = {min(left for left, _ in margins):.1f}")
    print(f"margin_right_ps = {min(right for _, right in margins):.1f}")

    # energy while the compared bits cross the slicer input
    offset = eyes["even"][0]
    supplies = {group: (data[f"v({node})"], data[f"i(v{group})"]) for group, node in SUPPLIES.items()}
    try:
        result = energy.lane_energy(time, supplies, offset, offset + len(bits) * UI, bits=len(bits))
    except MeasurementError as error:
        raise LaneError(f"energy: {error}") from None
    print(f"energy_pj_per_bit = {result.energy_pj_per_bit:.3f}")
    for group, name in POWER_NAMES.items():
        print(f"{name} = {result.power_mw[group]:.3f}")

    # tia M1 current in the middle of three equal bits, timed at the receiver pad
    current = data[f"i(@n.{tia_path(bench)}.nm1[ids])"]
    centre = offset + (np.arange(len(bits)) + 0.5) * UI - data_delay
    middle = np.zeros(len(bits), dtype=bool)
    middle[1:-1] = (bits[:-2] == bits[1:-1]) & (bits[1:-1] == bits[2:])
    for level, name in ((1, "tia_m1_one_ma"), (0, "tia_m1_zero_ma")):
        chosen = middle & (bits == level)
        if not chosen.any():
            raise LaneError(f"no three equal bits of {level} among the compared bits")
        print(f"{name} = {np.mean(words.sample(time, current, centre[chosen])) * 1e3:.3f}")

    print(f"cpu_s_per_bit = {bench.cpu_seconds['lane'] / (time[-1] / UI):.3f}")

    v = data["v(xslice.xlane.evenp)"] - data["v(xslice.xlane.evenn)"]
    grid = np.linspace(-UI / 2, 3 * UI / 2, 161)
    traces = np.interp(offset + np.arange(len(bits) - 2)[:, None] * UI + grid[None, :], time, v)
    np.savez(bench.folder / "eye.npz", trace_time=grid, traces=traces, phase=eyes["even"][1].phase,
             opening_mv=eyes["even"][1].opening_mv, bits=len(index), corner=bench.corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole transistor lane at one corner")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--netlist", help="file holding the 13 cells (default cells/*.sp)")
    parser.add_argument("--folder", help="run folder (default build/lane/CORNER)")
    arguments = parser.parse_args(argv)

    try:
        bench = Bench(arguments.corner, arguments.netlist, arguments.folder)
        values = mismatch_table(bench)

        codes = reference_codes(bench, values)
        for name, code in zip(("code_even", "code_odd", "code_clock"), codes):
            print(f"{name} = {code}")

        deskew, clock_delay, data_delay = deskew_code(bench, values, codes)
        print(f"deskew_code = {deskew}")
        print(f"clock_delay_ps = {clock_delay * 1e12:.1f}")
        print(f"data_delay_ps = {data_delay * 1e12:.1f}")

        stimulus = Stimulus(bench.vdd)
        bench.run("lane", lane_deck(bench, values, codes, deskew, stimulus))
        report(bench, bench.raw("lane.raw", stimulus.stop()), stimulus, data_delay)
    except (LaneError, MeasurementError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
