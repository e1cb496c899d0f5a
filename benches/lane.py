import argparse
import hashlib
import json
import os
import resource
import subprocess
import sys
from time import monotonic
from pathlib import Path

import numpy as np

from overtia import blocks, budget, energy, eye, jitter, mismatch, neighbours, prbs, spice, words
from overtia.compare import model_error_pct, pattern_eye
from overtia.errors import MeasurementError
from overtia.timing import crossings
from overtia.spice import SimulationError, bits as _bits, channel as _channel, code_nodes as _code_nodes
from overtia.spice import deskew_levels, deskew_nodes
from overtia.spice import sources as _sources

ROOT = Path(__file__).resolve().parents[1]
TRAIN = ROOT / "tb" / "run.py"

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * CLOCK_PERIOD
SEED = 1
CELLS = ("tx_mux2", "tx_driver", "rx_tia", "rx_replica", "rx_s2d", "rx_slicer", "rx_retime", "rx_demux2", "clk_div2",
         "rx_deskew", "clk_split", "clk_buf", "rx_clk2cmos", "bias_gen")

# serial order out of tx_serializer q and out of each rx_demux8, earliest bit first
TX_ORDER = ("d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7")
DEMUX_ORDER = ("q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7")
# The first demux rank samples a divider delay after ck rises. It then holds the even bit of the ck edge
# before, which rx_retime passed on at the ck falling edge, and the odd bit of that falling edge, so each
# word pairs an even bit with the odd bit that follows it.
ODD_FIRST = False

SOURCE_EDGE = 20e-12
DRIVER_EDGE = 20e-12
NEIGHBOUR_SEEDS = {"data_left": 0x2A5B, "data_right": 0x6D13, "clock_left": 0x1C47, "clock_right": 0x5E29}

# gearbox stand-in and resets: the words change 50 ps after ck2 rises, which follows the bench ck8 edge
# at 350 ps out of reset, and the receive dividers leave reset once the forwarded clock runs cleanly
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
# When Newton, gmin and source stepping fail, as they do on the whole lane at tt under either solver, the
# fallback transient operating point steps at 1 ps. At 5 ps it stalled, and the deck then ran again without KLU.
OPTRAN = "optran 1 1 1 1p 2n 0"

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


def neighbour_seeds(seed=None):
    # seed None keeps the fixed set; any other number draws four nonzero PRBS15 seeds from it
    if seed is None:
        return dict(NEIGHBOUR_SEEDS)
    drawn = {}
    for name in NEIGHBOUR_SEEDS:
        digest = hashlib.sha256(f"neighbour:{seed}:{name}".encode()).digest()
        drawn[name] = int.from_bytes(digest[:4], "little") % 0x7FFF + 1
    return drawn


class Bench(spice.Setup):
    # Under the default solver gmin and source stepping fail in the delay decks at ss and ff, and OPTRAN's 2 ns
    # transient leaves the bias lines unsettled while the first code is read. KLU converges there and gives the
    # lane the same bits and eye for about 15% less CPU.
    klu = True

    def __init__(self, corner="tt", netlist=None, folder=None, seed=SEED, neighbour_seed=None):
        self.seed = seed
        self.neighbour_seeds = neighbour_seeds(neighbour_seed)
        try:
            super().__init__(corner, netlist, folder, "build/lane", CELLS, ROOT)
        except SimulationError as error:
            raise LaneError(str(error)) from None


def _neighbour_sources(name, count, vdd, seeds=NEIGHBOUR_SEEDS):
    lines = []
    for side in ("left", "right"):
        bits = neighbours.prbs15(count, seeds[f"{name}_{side}"])
        points = neighbours.pwl_points(bits, DRIVER_EDGE, vdd)
        lines.append(f"v{name}_{side} {name}_{side}_bits 0 {neighbours.pwl_text(points)}")
        lines.append(f"r{name}_{side}_source {name}_{side}_bits {name}_{side}_in {neighbours.SOURCE_RESISTANCE}")
        lines.append(f"r{name}_{side}_end {name}_{side}_out 0 50")
    return "\n".join(lines) + "\n"


def _control(alters, analyses):
    return "\n".join([SHUNT, ".control", "set filetype=binary", OPTRAN, *alters, *analyses, ".endc", ".end", ""])


# mismatch

def mismatch_table(bench):
    table_path = bench.folder / f"mismatch_seed{bench.seed}.txt"
    try:
        values = mismatch.write_table(bench.seed, "slice", bench.subcircuit_files(), table_path, instance="xslice")
        if mismatch.read_table(table_path) != values:
            raise LaneError(f"{table_path} does not read back as written")
    except MeasurementError as error:
        raise LaneError(f"mismatch table: {error}") from None
    return values


# block simulations, the model and its budget

def block_parameters(bench, values, workers=spice.WORKERS):
    start = monotonic()
    try:
        measured = blocks.measure(bench, values, serial_order(), workers)
    except (SimulationError, MeasurementError) as error:
        raise LaneError(f"block simulations: {error}") from None
    wall = monotonic() - start
    path = bench.folder / "parameters.json"
    measured.parameters.write(path)
    for name, value in measured.figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in measured.assumptions.items():
        print(f"assumed_{name} = {value:.6g}")
    print(f"blocks_retried = {len(bench.retried)}")
    if bench.retried:
        print(f"retried after a stall: {', '.join(bench.retried)}")
    print_block_cost(bench, wall)
    return measured, path


def print_block_cost(bench, wall):
    print(f"blocks_transient_op = {len(bench.fell_back)}")
    if bench.fell_back:
        print(f"transient operating point after gmin and source stepping failed: {', '.join(bench.fell_back)}")
    print(f"blocks_cpu_s = {sum(bench.cpu_seconds.values()):.0f}")
    for name, seconds in bench.cpu_seconds.items():
        print(f"cpu_s_{name} = {seconds:.0f}")
    print(f"blocks_wall_s = {wall:.0f}")


def model_budget(parameters):
    try:
        voltage = budget.voltage_budget(parameters)
    except MeasurementError as error:
        raise LaneError(f"voltage budget: {error}") from None
    try:
        timing = budget.timing_budget(parameters)
    except MeasurementError as error:
        # A closed eye at the threshold is a result, not a failed run: the voltage budget still stands, and the
        # timing row fails for want of its figure.
        print(f"timing budget not made: {error}")
        print(f"voltage_margin_mv = {voltage.margin * 1e3:.2f}")
        for term in voltage.terms:
            print(f"voltage_{term.figure}_mv = {term.value * 1e3:.2f}")
        return False
    print(budget.format_budget(parameters, voltage, timing))
    return True


def trained_codes(bench, parameters_path):
    # the real logic trains the group on the model of this corner and hands back lane 0's codes
    out = bench.folder / "codes.json"
    command = [sys.executable, str(TRAIN), "train", "--parameters", str(parameters_path), "--seed", str(bench.seed),
               "--out", str(out)]
    environment = dict(os.environ, SIGNOFF_DIR=str(bench.folder))
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    (bench.folder / "train.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LaneError(f"training on the model failed (exit {done.returncode}), see {bench.folder / 'train.log'}")
    try:
        record = json.loads(out.read_text())
        codes = tuple(int(record[name]) for name in ("code_even", "code_odd", "code_clock"))
        deskew = int(record["deskew"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LaneError(f"training wrote no usable codes to {out} ({error})") from None
    if not all(0 <= code < 64 for code in codes) or not 0 <= deskew < 128:
        raise LaneError(f"training returned codes out of range: {record}")
    return codes, deskew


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
    saves = (["v(ck1)", "v(data_pad)", "v(clock_pad)", "v(data_in)", "v(clock_in)", "v(xslice.serial)"]
             + [f"v(xslice.xlane.{node})" for node in ("evenp", "evenn", "oddp", "oddn", "ck", "ckb")]
             + [f"@n.{tia_path(bench)}.nm1[ids]"] + [f"v({node})" for node in outputs]
             + [f"i(v{group})" for group in SUPPLIES] + [f"v({node})" for node in SUPPLIES.values()])
    return f"""whole lane, PRBS7 at 16 Gb/s
{bench.includes()}
* supplies, one a group
{"".join(f"v{group} {node} 0 {{vdd}}{chr(10)}" for group, node in SUPPLIES.items())}
* bench clock I and IB through 50 ohm
{blocks.bench_clock()}
* resets
vrb_tx rb_tx_src 0 pwl(0 0 {RB_TX:g} 0 {RB_TX + 15e-12:g} {{vdd}})
rrb_tx rb_tx_src rb_tx 200
vrb_rx rb_rx_src 0 pwl(0 0 {RB_RX:g} 0 {RB_RX + 15e-12:g} {{vdd}})
rrb_rx rb_rx_src rb_rx 200

{_sources("ctl", ["run", "oe_data", "oe_clock", "mid_data", "mid_clock", "stby", "hold"], [1, 1, 1, 0, 0, 0, 0], vdd)}
{_sources("code", code_nodes + deskew_nodes(), code_levels + deskew_levels(deskew), vdd)}
* gearbox stand-in
{stimulus.sources()}
Xslice d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b run rb_tx mid_data oe_data mid_clock oe_clock
+ data_pad clock_pad data_in clock_in stby hold rb_rx {" ".join(code_nodes)}
+ {" ".join(deskew_nodes())}
+ {" ".join(outputs)} ck1 ck1b {" ".join(SUPPLIES.values())} 0 slice

* word register inputs
{"".join(f"cload_{node} {node} 0 {{1f*cscale}}{chr(10)}" for node in outputs + ["ck1", "ck1b"])}
* channels with their neighbours
{_channel("data", "data_pad", "data_in")}{_channel("clock", "clock_pad", "clock_in")}
{_neighbour_sources("data", int(stop / UI) + 2, vdd, bench.neighbour_seeds)}{_neighbour_sources("clock", int(stop / UI) + 2, vdd, bench.neighbour_seeds)}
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


def bit_start(time, v, bits, start):
    # the compared bits reach the slicer input within two nanoseconds of entering the serializer
    try:
        return eye.find_bit_start(time, v, bits, start + EYE_SEARCH, EYE_SEARCH)
    except MeasurementError as error:
        raise LaneError(f"eye: {error}") from None


def sampling_phase(time, clock, offset, count, vdd):
    edges = words.rising_edges(time, clock, vdd / 2)
    edges = edges[(edges > offset) & (edges < offset + count * UI)]
    if not len(edges):
        raise LaneError("no slicer clock edge inside the compared window")
    angle = 2 * np.pi * ((edges - offset) % UI) / UI
    return float(np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) * UI / (2 * np.pi))


def report(bench, data, stimulus, measured, codes):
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

    # eyes at both slicer inputs at each slicer's own trip point, sampled where each slicer clock rises
    start = stimulus.change(first // 8)
    eyes = {}
    for name, clock_node in (("even", "ck"), ("odd", "ckb")):
        v = data[f"v(xslice.xlane.{name}p)"] - data[f"v(xslice.xlane.{name}n)"]
        offset = bit_start(time, v, bits, start)
        phase = sampling_phase(time, data[f"v(xslice.xlane.{clock_node})"], offset, len(bits), bench.vdd)
        trip = measured.figures[f"slicer_trip_{name}_mv"] * 1e-3
        try:
            eyes[name] = offset, eye.measure_eye(time, v, offset, bits, threshold=trip, sample_phase=phase)
        except MeasurementError as error:
            raise LaneError(f"{name} eye: {error}") from None
    measures = [measured_eye for _, measured_eye in eyes.values()]
    print(f"eye_height_mv = {min(item.height_mv for item in measures):.1f}")
    print(f"eye_width_ui = {min(item.width_ui for item in measures):.3f}")
    print(f"margin_high_mv = {min(item.margin_high_mv for item in measures):.1f}")
    print(f"margin_low_mv = {min(item.margin_low_mv for item in measures):.1f}")
    print(f"margin_left_ps = {min(item.margin_left_ps for item in measures):.1f}")
    print(f"margin_right_ps = {min(item.margin_right_ps for item in measures):.1f}")

    # the model over the same bits, at the even slicer's threshold, which maps onto its trip point
    parameters = measured.parameters
    threshold = parameters.threshold("even", codes[0])
    try:
        model_eye = pattern_eye(parameters, bits, stimulus.serial[:first], threshold)
        error = model_error_pct(model_eye, eyes["even"][1])
    except MeasurementError as problem:
        raise LaneError(f"model eye: {problem}") from None
    figures = {"model_eye_height_mv": f"{model_eye.height_mv:.1f}", "model_eye_width_ui": f"{model_eye.width_ui:.3f}",
               "transistor_even_eye_height_mv": f"{eyes['even'][1].height_mv:.1f}",
               "transistor_even_eye_width_ui": f"{eyes['even'][1].width_ui:.3f}", "model_error_pct": f"{error:.1f}"}
    for name, text in (figures | clock_edges(data, eyes["even"][0], len(bits), measured, bench.vdd)).items():
        print(f"{name} = {text}")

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
    centre = offset + (np.arange(len(bits)) + 0.5) * UI - measured.figures["pad_to_slicer_ps"] * 1e-12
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


def clock_edges(data, offset, count, measured, vdd):
    # every slicer clock edge over the compared bits, against the data launches and the slicer-input crossings
    time = data["time"]
    stop = offset + count * UI
    clocks = {}
    for clock, name in (("ck", "even"), ("ckb", "odd")):
        clocks[clock] = (data[f"v(xslice.xlane.{clock})"],
                         data[f"v(xslice.xlane.{name}p)"] - data[f"v(xslice.xlane.{name}n)"])
    try:
        found = jitter.clock_jitter(time, data["v(xslice.serial)"], clocks, vdd, offset, stop)
        margins = []
        for clock, name in (("ck", "even"), ("ckb", "odd")):
            edges = words.rising_edges(time, clocks[clock][0], vdd / 2)
            edges = edges[(edges > offset) & (edges < stop)]
            trip = measured.figures[f"slicer_trip_{name}_mv"] * 1e-3
            margins.append(jitter.edge_margins(edges, crossings(time, clocks[clock][1], trip)))
    except MeasurementError as error:
        raise LaneError(f"clock edges: {error}") from None
    return {"lane_clock_jitter_early_ps": f"{found.early * 1e12:.2f}",
            "lane_clock_jitter_late_ps": f"{found.late * 1e12:.2f}", "lane_clock_tie_pp_ps": f"{found.tie_pp * 1e12:.2f}",
            "edge_margin_early_ps": f"{min(early for early, _ in margins) * 1e12:.1f}",
            "edge_margin_late_ps": f"{min(late for _, late in margins) * 1e12:.1f}"}


def print_cost(started):
    # this process and every child it waited for, the simulations and the training included
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.0f}")
    print(f"bench_wall_s = {monotonic() - started:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block simulations, link model and budget at one corner, then "
                                                 "with --lane the whole transistor lane on the trained codes")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="tt")
    parser.add_argument("--lane", action="store_true", help="train on the model and run the transistor lane")
    parser.add_argument("--netlist", help="file holding the cells (default cells/*.sp)")
    parser.add_argument("--folder", help="run folder (default build/lane/CORNER)")
    parser.add_argument("--seed", type=int, default=SEED, help=f"mismatch seed (default {SEED})")
    parser.add_argument("--neighbour-seed", type=int,
                        help="draw the four neighbour PRBS15 seeds from this number (default the fixed set)")
    parser.add_argument("--workers", type=int, default=spice.WORKERS, help="parallel block simulations")
    arguments = parser.parse_args(argv)
    started = monotonic()

    try:
        bench = Bench(arguments.corner, arguments.netlist, arguments.folder, arguments.seed,
                      arguments.neighbour_seed)
        print(f"mismatch_seed = {bench.seed}")
        values = mismatch_table(bench)
        measured, path = block_parameters(bench, values, arguments.workers)
        model_budget(measured.parameters)
        if not arguments.lane:
            print_cost(started)
            return 0

        codes, deskew = trained_codes(bench, path)
        for name, code in zip(("code_even", "code_odd", "code_clock"), codes):
            print(f"{name} = {code}")
        print(f"deskew_code = {deskew}")
        print(f"clock_delay_ps = {measured.parameters.clock_delay('ck', deskew) * 1e12:.1f}")
        print(f"data_delay_ps = {measured.figures['data_delay_even_ps']:.1f}")

        stimulus = Stimulus(bench.vdd)
        bench.run("lane", lane_deck(bench, values, codes, deskew, stimulus))
        report(bench, bench.raw(bench.folder / "lane.raw", stimulus.stop()), stimulus, measured, codes)
        # the CPU time counts every attempt, so the attempts after the first are named with it
        retried = [name for name in bench.retried if name.startswith("lane ")]
        print(f"lane_retried = {len(retried)}")
        if retried:
            print(f"lane ran again: {', '.join(retried)}")
        print(f"lane_cpu_s = {bench.cpu_seconds['lane']:.0f}")
        print(f"lane_wall_s = {bench.wall_seconds['lane']:.0f}")
    except (LaneError, MeasurementError, SimulationError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    print_cost(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
