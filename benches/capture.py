import argparse
import os
import re
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from overtia import mismatch, neighbours, prbs, rawfile, spice, timing
from overtia.spice import CORNERS, SimulationError, bits, code_nodes, flatten, sources
from overtia.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
SEEDS = tuple(range(1, 11))
WORKERS = 2
CELLS = ("tx_driver", "rx_tia", "rx_replica", "rx_s2d", "rx_slicer", "rx_retime", "rx_demux2", "clk_div2",
         "rx_deskew", "clk_split", "clk_buf", "bias_gen")
# A draw depends only on the seed and the instance path, so the table of the lane's own instance path
# gives every device here the value it has in the lane.
LANE_INSTANCE = "xslice.xlane"
PARENTS = ("rx_frontend", "rx_demux8", "rx_lane")
PREFIXES = {f"xslice.xlane.{name}.": f"{name}." for name in (
    "xclock_buffer", "xdeskew", "xsplit", "xdiv4", "xdiv2", "xdiv1", "xslicer_even", "xslicer_odd",
    "xretime_even", "xdemux_even", "xdemux_odd")}

# stimulus
DESKEW_CODE = 64
CLOCK_RESISTANCE = 50
CLOCK_EDGE = 20e-12
CLOCK_DELAY = 50e-12
DATA_RESISTANCE = 100
DATA_EDGE = 25e-12
SUPPLY_RAMP = 100e-12
# the clock leaves the deskew line cleanly only after about 0.75 ns at ss, and the dividers wait for it
RESET_RELEASE = 800e-12
PREAMBLE_BITS = 4
# Each block is followed by its complement, so every node of every rank flips from word to word, whatever the
# framing of the dividers.
BLOCK_BITS = 16
BLOCKS = 3
LATENCY_ALLOWANCE = 1.5e-9
# The lane's eye leaves its worst compared bit 156 mV above the threshold at tt and 192 mV at ss, so the
# smaller overdrive sits just below both. The larger is a long run settled at the slicer input.
SMALL_OVERDRIVE = 0.150
SMALL_BITS = 28
REPLICA_CODE = 32
TIME_STEP = "2p"
SHUNT = ".option rshunt=1e9"
PHASE_STOP = 1.5e-9
PHASE_WINDOW = 0.5e-9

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
INTERFACES = {**SLICER_INTERFACES, "rank1_even": ("ck4b", "both", ["retimed"]), **RANKS}
ORDER = ("retime", "rank1_even", "rank1_odd", "rank2", "rank3", "word")


class CaptureError(Exception):
    pass


class Bench:
    def __init__(self, corner="tt", folder=None):
        try:
            setup = spice.Setup(corner, folder=folder, default_folder="build/capture", cells=CELLS, root=ROOT)
        except SimulationError as error:
            raise CaptureError(str(error)) from None
        self.corner = setup.corner
        self.vdd = setup.vdd
        self.folder = setup.folder
        self.header = setup.header
        self.netlist = setup.netlist
        self.environment = setup.environment
        self.channel = setup.channel
        self.cpu_seconds = 0.0
        self.lock = threading.Lock()

    def includes(self, parents=("rx_frontend", "rx_demux8")):
        files = [self.header, self.netlist, *(ROOT / "netlist" / f"{name}.sp" for name in parents), self.channel]
        return "\n".join(f".include {path}" for path in files) + "\n"

    def run(self, folder, name, text):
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
        with self.lock:
            self.cpu_seconds += usage.ru_utime + usage.ru_stime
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


# clock phase at the slicers

def _supply():
    # The latches' operating point needs source stepping, which cost more than the transient, so the supply
    # ramps up from zero and the transient starts with uic.
    return f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})\n"


def _clocking(bench, reset):
    clock = f"{CLOCK_DELAY:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {UI - CLOCK_EDGE:g} {CLOCK_PERIOD:g}"
    deskew = code_nodes("deskew", 7)
    return f"""* bench 8 GHz clock through 50 ohm into the lane clocking
vck clock_src 0 pulse(0 {{vdd}} {clock})
rck clock_src clock {CLOCK_RESISTANCE}
{sources("code", deskew, bits(DESKEW_CODE, 7), bench.vdd)}
vrb rb_src 0 {reset}
rrb rb_src rb 200
Xclock_buffer clock buffered vdd 0 clk_buf
Xdeskew buffered delayed {" ".join(deskew)} vdd 0 rx_deskew
Xsplit delayed ck ckb vdd 0 clk_split
Xdiv4 ck ckb rb ck4 ck4b vdd 0 clk_div2
{"".join(f"Cw_{node} {node} 0 {{cwire}}{chr(10)}" for node in ("buffered", "delayed", "ck", "ckb", "ck4", "ck4b"))}"""


def phase_deck(bench, levels):
    common = f"{levels.common_mode:g}"
    return f"""clock phase at the slicers
{bench.includes()}
{_supply()}{_clocking(bench, "0")}
vinp inp 0 {levels.common_mode + SMALL_OVERDRIVE / 2:g}
vinn inn 0 {common}
Xslicer_even inp inn ck qeven qevenb vdd 0 rx_slicer
Xslicer_odd inp inn ckb qodd qoddb vdd 0 rx_slicer
Xretime_even qeven ck ckb retimed vdd 0 rx_retime
{SHUNT}
.control
set filetype=binary
tran {TIME_STEP} {PHASE_STOP:g} uic
write phase.raw v(ck) v(ckb)
.endc
.end
"""


def measure_phases(bench, levels):
    folder = bench.folder / "phase"
    _check(bench.run(folder, "phase", phase_deck(bench, levels)), "phase deck")
    data = _raw(folder / "phase.raw", PHASE_STOP)
    phases = []
    for node in ("ck", "ckb"):
        edges = timing.crossings(data["time"], data[f"v({node})"], bench.vdd / 2, "rise", node)
        edges = edges[edges > PHASE_STOP - PHASE_WINDOW]
        if len(edges) < 3:
            raise CaptureError(f"phase deck: only {len(edges)} rising {node} edges in its last "
                               f"{PHASE_WINDOW * 1e9:g} ns")
        angle = np.exp(2j * np.pi * edges / CLOCK_PERIOD)
        if abs(np.mean(angle)) < 0.99:
            raise CaptureError(f"phase deck: {node} edges do not repeat at 8 GHz")
        phases.append(float(np.angle(np.mean(angle)) % (2 * np.pi) * CLOCK_PERIOD / (2 * np.pi)))
    return tuple(phases)


# capture deck

class Stimulus:
    def __init__(self, phases, levels, vdd):
        self.vdd = vdd
        self.levels = levels
        preamble = np.tile([1, 0], PREAMBLE_BITS // 2).astype(np.uint8)
        block = prbs.prbs7(BLOCK_BITS)
        blocks = [block if k % 2 == 0 else 1 - block for k in range(BLOCKS)]
        self.bits = np.concatenate([preamble, *blocks]).astype(np.uint8)
        self.overdrive = np.where(np.arange(len(self.bits)) < PREAMBLE_BITS + SMALL_BITS, SMALL_OVERDRIVE,
                                  levels.large)

        # Each slicer gets its own bits, each held for a whole period centred on that slicer's rising clock
        # edge, because ck is not high for exactly half a period after the deskew line.
        ck, ckb = phases
        first = ck + CLOCK_PERIOD * np.ceil((RESET_RELEASE - PREAMBLE_BITS * UI - ck) / CLOCK_PERIOD)
        index = np.arange(len(self.bits))
        self.centres = first + (index // 2) * CLOCK_PERIOD + (index % 2) * ((ckb - ck) % CLOCK_PERIOD)
        self.start = self.centres[PREAMBLE_BITS] - UI
        self.switch = self.centres[PREAMBLE_BITS + SMALL_BITS] - UI / 2
        self.end = self.centres[-1] + UI
        self.stop = float(np.ceil((self.end + LATENCY_ALLOWANCE) / 1e-12)) * 1e-12

    def sources(self, name):
        chosen = slice({"even": 0, "odd": 1}[name], None, 2)
        signed = np.where(self.bits[chosen] == 1, 1.0, -1.0) * self.overdrive[chosen] / 2
        boundaries = self.centres[chosen][1:] - CLOCK_PERIOD / 2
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


def saved_nodes():
    nodes = {"ck", "ckb", "ck4b", "ck2b", "ck1b", "ck1"}
    for clock_node, _, data in INTERFACES.values():
        nodes.add(clock_node)
        nodes.update(data)
    return sorted(nodes)


def capture_deck(bench, stimulus, alters, seed):
    outputs = [f"{side}{k}" for side in ("even", "odd") for k in range(8)]
    reset = f"pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 15e-12:g} {{vdd}})"
    wires = ("evenp", "evenn", "oddp", "oddn", "qeven", "qevenb", "qodd", "qoddb", "retimed", "ck2", "ck2b")
    return f"""capture timing from the slicers to the word register, mismatch seed {seed}
{bench.includes()}
{_supply()}{_clocking(bench, reset)}Xdiv2 ck4 ck4b rb ck2 ck2b vdd 0 clk_div2
Xdiv1 ck2 ck2b rb ck1 ck1b vdd 0 clk_div2

* slicer inputs from bench sources
{stimulus.sources("even")}{stimulus.sources("odd")}
Xslicer_even evenp evenn ck qeven qevenb vdd 0 rx_slicer
Xslicer_odd oddp oddn ckb qodd qoddb vdd 0 rx_slicer
Xretime_even qeven ck ckb retimed vdd 0 rx_retime
Xdemux_even retimed ck4 ck4b ck2 ck2b ck1 ck1b {" ".join(outputs[:8])} vdd 0 rx_demux8
Xdemux_odd qodd ck4 ck4b ck2 ck2b ck1 ck1b {" ".join(outputs[8:])} vdd 0 rx_demux8

* word register inputs
{"".join(f"cload_{node} {node} 0 {{1f*cscale}}{chr(10)}" for node in outputs + ["ck1", "ck1b"])}
{"".join(f"Cw_{node} {node} 0 {{cwire}}{chr(10)}" for node in wires)}
{SHUNT}
.control
set filetype=binary
{chr(10).join(alters)}
save {" ".join(f"v({node})" for node in saved_nodes())}
tran {TIME_STEP} {stimulus.stop:.12g} uic
write capture.raw
.endc
.end
"""


def seed_alters(bench, seed, folder):
    flat = folder / "cells_flat.sp"
    flat.write_text(flatten(bench.netlist))
    files = [flat, *(ROOT / "netlist" / f"{name}.sp" for name in PARENTS)]
    table = folder / f"mismatch_seed{seed}.txt"
    try:
        values = mismatch.write_table(seed, "rx_lane", files, table, instance=LANE_INSTANCE)
        if mismatch.read_table(table) != values:
            raise CaptureError(f"{table} does not read back as written")
        return mismatch.alter_lines(values, PREFIXES)
    except MeasurementError as error:
        raise CaptureError(f"mismatch table, seed {seed}: {error}") from None


def _raw(path, stop):
    try:
        return rawfile.read_raw(path, stop)
    except MeasurementError as error:
        raise CaptureError(str(error)) from None


def interface_margins(data, vdd, clock_node, edge, nodes, start, stop, what):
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
            result.append(timing.setup_hold(changes, edges, start, stop, f"{what} {node}"))
        return timing.worst(result)
    except MeasurementError as error:
        raise CaptureError(str(error)) from None


def measure_capture(data, stimulus, vdd):
    margins = {}
    stop = stimulus.stop - CLOCK_PERIOD
    for name, (clock_node, edge, nodes) in INTERFACES.items():
        margins[name] = interface_margins(data, vdd, clock_node, edge, nodes, stimulus.start, stop, name)

    # the slicer interfaces again, split at the change of overdrive
    windows = {"small": (stimulus.start, stimulus.switch), "large": (stimulus.switch + CLOCK_PERIOD,
                                                                     stimulus.end + CLOCK_PERIOD)}
    for name, (clock_node, edge, nodes) in SLICER_INTERFACES.items():
        for size, (start, end) in windows.items():
            margins[f"{name}_{size}"] = interface_margins(data, vdd, clock_node, edge, nodes, start, end,
                                                          f"{name} at the {size} overdrive")
    return margins


def run_seed(bench, stimulus, seed):
    folder = bench.folder / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    alters = seed_alters(bench, seed, folder)
    text = bench.run(folder, "capture", capture_deck(bench, stimulus, alters, seed))
    _check(text, f"capture deck, seed {seed}")
    return seed, measure_capture(_raw(folder / "capture.raw", stimulus.stop), stimulus, bench.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="setup and hold at every receive interface over mismatch seeds")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--folder", help="run folder (default build/capture/CORNER)")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs (default {WORKERS})")
    arguments = parser.parse_args(argv)

    began = clock.time()
    try:
        bench = Bench(arguments.corner, arguments.folder)
        levels = measure_levels(bench)
        phases = measure_phases(bench, levels)
        stimulus = Stimulus(phases, levels, bench.vdd)
        print(f"input_common_mode_v = {levels.common_mode:.3f}")
        print(f"ck_to_ckb_ps = {(phases[1] - phases[0]) % CLOCK_PERIOD * 1e12:.1f}")
        print(f"small_overdrive_mv = {SMALL_OVERDRIVE * 1e3:.1f}")
        print(f"large_overdrive_mv = {levels.large * 1e3:.1f}")

        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            results = list(pool.map(lambda seed: run_seed(bench, stimulus, seed), arguments.seeds))
    except (CaptureError, MeasurementError, SimulationError) as error:
        print(f"capture bench failed: {error}", file=sys.stderr)
        return 1

    names = list(ORDER) + [f"{name}_{size}" for name in SLICER_INTERFACES for size in ("small", "large")]
    for name in names:
        worst = timing.worst(margins[name] for _, margins in results)
        print(f"{name}_setup_ps = {worst.setup * 1e12:.1f}")
        print(f"{name}_hold_ps = {worst.hold * 1e12:.1f}")
    setups = [(margins[name].setup, seed, name) for seed, margins in results for name in ORDER]
    holds = [(margins[name].hold, seed, name) for seed, margins in results for name in ORDER]
    setup, hold = min(setups), min(holds)
    print(f"setup_ps = {setup[0] * 1e12:.1f}")
    print(f"hold_ps = {hold[0] * 1e12:.1f}")
    print(f"worst setup at {setup[2]}, seed {setup[1]}; worst hold at {hold[2]}, seed {hold[1]}")
    print(f"cpu_s = {bench.cpu_seconds:.0f}")
    print(f"wall_s = {clock.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
