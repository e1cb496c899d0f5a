import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path
from time import monotonic

import numpy as np

from overtia import blocks, spice, words
from overtia.errors import MeasurementError
from overtia.lanes import first_order_parameters, read_figures
from overtia.neighbours import pwl_text
from overtia.parameters import read_parameters
from overtia.spice import (Job, SimulationError, bits, channel, code_nodes, deskew_levels, deskew_nodes, quiet_neighbours,
                           sources)

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tb" / "run.py"
FIGURES = ROOT / "tests" / "cases" / "logic_tt.json"
CELLS = ("tx_mux2", "tx_driver", "rx_tia", "rx_replica", "rx_s2d", "rx_slicer", "rx_retime", "clk_div2",
         "rx_deskew", "clk_split", "clk_buf", "rx_clk2cmos", "bias_gen")
WORKERS = 1

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 1e-9
SOURCE_EDGE = 20e-12
RAMP = SOURCE_EDGE / 0.8

# settling from the idle state
# The gearbox takes oe at the 2 GHz edge in the middle of the word clock on which stby falls, so the drivers
# turn on half a word clock after the bias.
WAKE_AT = 0.2e-9
DRIVER_DELAY = 0.5e-9
SETTLE_SPAN = 16e-9
SETTLE_TOLERANCE = 1e-3
AMPLIFIER_TOLERANCE = 10e-3
FRONT_NODES = {
    "tia": "xfront.tiaout", "replica_even": "xfront.refe", "replica_odd": "xfront.refo",
    "s2d_even_p": "evenp", "s2d_even_n": "evenn", "s2d_odd_p": "oddp", "s2d_odd_n": "oddn",
    "nb": "nb", "pb": "pb", "clock_tia": "xclock.tia", "clock_replica": "xclock.replica",
    "clock_s2d_p": "xclock.outp", "clock_s2d_n": "xclock.outn",
}
# rx_clk2cmos's amplifier is held in standby and its output gated by hold, so it only has to be near its level
AMPLIFIER_NODES = {"clock_amplifier": "xclock.xcmos.y"}
TRAINED = ("tia", "replica_even", "replica_odd", "clock_tia", "clock_replica")

# clock stop and restart
DESKEW_CODE = 127
RB_TX = 310e-12
RB_RX = 0.6e-9
# The first restart sits half an 8 GHz period before a falling edge of ck4, which closes the 4 GHz rank's
# latches, so the stepped edges straddle it. A burst of one 2 GHz cycle keeps the run short.
FIRST_RESTART = 0.948e-9
RUN_TIME = 0.5e-9
STOP_TIME = 0.5e-9
# the last burst still crosses the clock path, up to 0.9 ns at code 127 at ss, after its stop
DRAIN_TIME = 1.2e-9
POSITIONS = 8
# Each burst's stop edge falls half a step after its restart edge's phase, so the stops fill the gaps between
# the restarts and the period is covered at 16 phases.
POSITION_STEP = CLOCK_PERIOD / POSITIONS
RUNT_FRACTION = 0.3
LATE_TOLERANCE = 2e-12
# Every bench source meets its pin through a resistor, as the gearbox and the bench clock do.
CONTROL_RESISTANCE = 200
DIVIDER_LOADS = {"ck4b": 2, "ck2b": 4, "ck1b": 8}
WIRED = ("buffered", "delayed", "ck", "ckb", "ck4r", "ck4b", "ck2r", "ck2b", "ck1r", "ck1b", "qeven", "qodd", "retimed")

# The settling run is taken in steps of up to 20 ps, which moved the settling time by 9 ps at tt. Some runs stall
# there ("timestep too small") and are run again at 1 ps by the retry in spice.Setup, so the run ends 16 ns after
# the wake, and a first compared word later than that is read from its settled end. The clock deck keeps the 2 ps
# step, because a longer one stalled it with trapezoidal and gear integration alike.
SETTLE_MAX_STEP = 20e-12

SHUNT = ".option rshunt=1e9"
OPTRAN = "optran 1 1 1 1p 2n 0"
# When gmin and source stepping both fail, ngspice takes the operating point from 2 ns of transient, which left
# nb 32 mV low at ss and still moving through the run (pb 190 mV high with another deskew line). The edge deck
# therefore starts from nodesets at every node: the whole edge circuit is first solved at rest, and the levels of a
# deck of the bias and the clock lane alone are set over its own. Under an optran line gmin stepping failed at ss
# even from those nodesets, where a plain Newton iteration without the line converged at once, so the edge deck
# has none. A failed operating point then stops the run, and the bench also fails when the bias still moves
# between the start and the end of the run.
BIAS_NODES = ("nb", "pb")
BIAS_DRIFT = 2e-3


class WakeError(Exception):
    pass


def _pwl(points):
    return pwl_text(points)


def _step(vdd, at, rising, delay=0.0):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    at = at + delay
    return _pwl([(0, low), (at - RAMP / 2, low), (at + RAMP / 2, high)])


def _control(analyses, optran=OPTRAN):
    lines = [optran] if optran else []
    return "\n".join([SHUNT, ".control", "set filetype=binary", *lines, *analyses, ".endc", ".end", ""])


def _code_lines(setup, codes):
    nodes = code_nodes("codee", 6) + code_nodes("codeo", 6) + code_nodes("codec", 6)
    levels = bits(codes["even"], 6) + bits(codes["odd"], 6) + bits(codes["clock"], 6)
    return nodes, sources("code", nodes, levels, setup.vdd)


def _receivers(nodes):
    return (f"Xfront data_in nb pb stby {' '.join(nodes[:12])} evenp evenn oddp oddn vdd 0 rx_frontend\n"
            "* slicers as loads, their clock held low so both sit in precharge\n"
            "Xslicer_even evenp evenn slicer_clock qeven qevenb vdd 0 rx_slicer\n"
            "Xslicer_odd oddp oddn slicer_clock qodd qoddb vdd 0 rx_slicer\n"
            "rslicer_clock slicer_clock 0 1k\n"
            f"Xclock clock_in {' '.join(nodes[12:])} nb pb stby hold spine vdd 0 clock_lane\n"
            "Cw_evenp evenp 0 {cwire}\nCw_evenn evenn 0 {cwire}\nCw_oddp oddp 0 {cwire}\nCw_oddn oddn 0 {cwire}\n")


# settling

def front_deck(setup, codes, active):
    """Idle state with a wake transient, or with active the operating point the codes were trained in."""
    nodes, code_lines = _code_lines(setup, codes)
    vdd = setup.vdd
    if active:
        controls = sources("ctl", ["stby", "oe"], [0, 1], vdd)
        analyses = ["op", "print " + " ".join(f"v({node})" for node in {**FRONT_NODES, **AMPLIFIER_NODES}.values())
                    + " i(vsupply)"]
        title = "front end in the trained state, drivers on and low"
    else:
        controls = (f"vstby stby_src 0 {_step(vdd, WAKE_AT, False)}\nrstby stby_src stby 1k\n"
                    f"voe oe_src 0 {_step(vdd, WAKE_AT, True, DRIVER_DELAY)}\nroe oe_src oe 1k\n")
        saved = [f"v({node})" for node in {**FRONT_NODES, **AMPLIFIER_NODES}.values()] + ["v(spine)", "i(vsupply)"]
        analyses = [f"save {' '.join(saved)}", f"tran 2p {WAKE_AT + SETTLE_SPAN:g} 0 {SETTLE_MAX_STEP:g}",
                    "write settle.raw"]
        title = "settling from the idle state"
    return f"""{title}
{setup.includes()}
vsupply vdd 0 {{vdd}}
vsupply_driver vdd_driver 0 {{vdd}}
* idle: drivers off, bias at standby, rx_clk2cmos held, every code in place; wake turns the drivers on low
{controls}{sources("ctl", ["hold"], [1], vdd)}{sources("ctl", ["mid", "driver_d"], [0, 0], vdd)}
{code_lines}
Xbias nb pb stby vdd 0 bias_gen

Xdriver driver_d mid oe data_pad vdd_driver 0 tx_driver
{channel("data", "data_pad", "data_in")}{quiet_neighbours("data")}
Xclock_driver driver_d mid oe clock_pad vdd_driver 0 tx_driver
{channel("clock", "clock_pad", "clock_in")}{quiet_neighbours("clock")}
{_receivers(nodes)}
{_control(analyses)}"""


def read_trained(text):
    names = {**FRONT_NODES, **AMPLIFIER_NODES}
    found = {}
    for name, node in names.items():
        matches = re.findall(rf"^\s*v\({re.escape(node)}\)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not matches:
            raise MeasurementError(f"trained state: v({node}) not printed")
        found[name] = float(matches[-1])
    current = re.findall(r"^\s*i\(vsupply\)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not current:
        raise MeasurementError("trained state: i(vsupply) not printed")
    found["supply"] = -float(current[-1])
    return found


def settling_time(time, v, tolerance, start, quiet=2e-9):
    """Time after start at which v last leaves a band of plus or minus tolerance around its final value."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.shape != v.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("settling: time and voltage vectors differ in shape")
    if not tolerance > 0:
        raise MeasurementError("settling: the tolerance must be positive")
    end = time[-1]
    if end - start < 2 * quiet:
        raise MeasurementError(f"settling: the run ends {(end - start) * 1e9:.2f} ns after the start")
    final = float(np.mean(v[time > end - quiet / 4]))
    if np.max(np.abs(v[time > end - quiet] - final)) > tolerance / 2:
        raise MeasurementError(f"settling: still moving by more than {tolerance * 5e2:g} mV in the last "
                               f"{quiet * 1e9:g} ns")
    outside = np.nonzero((np.abs(v - final) > tolerance) & (time >= start))[0]
    if not len(outside):
        return 0.0, final
    return float(time[outside[-1]] - start), final


@dataclass
class Settling:
    time: float
    last: str
    finals: dict
    standby_ma: float
    active_ma: float
    held_edges: int


def read_settle(data, vdd):
    time = data["time"]
    worst, last, finals = 0.0, None, {}
    for names, tolerance in ((FRONT_NODES, SETTLE_TOLERANCE), (AMPLIFIER_NODES, AMPLIFIER_TOLERANCE)):
        for name, node in names.items():
            try:
                settled, finals[name] = settling_time(time, data[f"v({node})"], tolerance, WAKE_AT)
            except MeasurementError as error:
                raise MeasurementError(f"{name}: {error}") from None
            if settled >= worst:
                worst, last = settled, name
    current = -data["i(vsupply)"]
    standby = float(np.mean(current[time < WAKE_AT - RAMP]))
    active = float(np.mean(current[time > time[-1] - 1e-9]))

    # the spine must stay low while hold is asserted, through standby and the whole wake
    spine = data["v(spine)"]
    held, _ = crossings(time, spine, vdd / 2)
    return Settling(worst, last, finals, standby * 1e3, active * 1e3, len(held) + int(spine[0] > vdd / 2))


def state_at(data, at):
    """Front-end node voltages at a time of the settling run."""
    time = data["time"]
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at * 1e9:.2f} ns lies outside the settling run (0 to {time[-1] * 1e9:.2f} ns)")
    return {name: float(np.interp(at, time, data[f"v({node})"])) for name, node in FRONT_NODES.items()}


# clock stop and restart

@dataclass
class Schedule:
    restarts: list
    stops: list
    end: float


def schedule(positions=POSITIONS):
    # each restart one step later in the 8 GHz period than the last, each stop half a step after its restart
    restarts, stops = [], []
    for k in range(positions):
        restart = FIRST_RESTART + k * (RUN_TIME + STOP_TIME + POSITION_STEP)
        restarts.append(restart)
        stops.append(restart + RUN_TIME + POSITION_STEP / 2)
    return Schedule(restarts, stops, stops[-1] + DRAIN_TIME)


def bias_deck(setup, codes):
    """The edge deck's bias at rest: bias_gen and the clock lane behind a driver that sends a steady low."""
    nodes, code_lines = _code_lines(setup, codes)
    vdd = setup.vdd
    return f"""clock lane bias at rest
{setup.includes()}
vsupply vdd 0 {{vdd}}
{sources("ctl", ["stby", "hold", "mid", "clock_serial"], [0, 0, 0, 0], vdd)}{sources("ctl", ["oe"], [1], vdd)}
{code_lines}
Xclock_driver clock_serial mid oe clock_pad vdd 0 tx_driver
{channel("clock", "clock_pad", "clock_in")}{quiet_neighbours("clock")}
Xbias nb pb stby vdd 0 bias_gen
Xclock clock_in {" ".join(nodes[12:])} nb pb stby hold spine vdd 0 clock_lane
{_control(["op", "print all"])}"""


def read_bias(text):
    """Node voltages of the bias deck's operating point that the edge deck shares, bias nodes first."""
    found = {}
    for name, value in re.findall(r"^\s*([a-z][\w.]*)\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE):
        name = name.lower()
        # the bench sources differ between the decks
        if name.endswith("_src") or name == "clock_serial":
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"bias deck: {name} = {value} is no number") from None
    missing = [node for node in BIAS_NODES if node not in found]
    if missing:
        raise MeasurementError(f"bias deck: {', '.join(missing)} not printed")
    return {**{node: found.pop(node) for node in BIAS_NODES}, **found}


def edges_deck(setup, codes, plan, bias, rest=False):
    """The stop and restart transient, or with rest the same circuit's operating point with every node printed."""
    nodes, code_lines = _code_lines(setup, codes)
    vdd = setup.vdd
    points = [(0.0, 0.0)]
    for restart, stop in zip(plan.restarts, plan.stops):
        points += [(restart - RAMP / 2, 0.0), (restart + RAMP / 2, vdd), (stop - RAMP / 2, vdd), (stop + RAMP / 2, 0.0)]
    deskew = deskew_nodes()
    loads = []
    for node, count in DIVIDER_LOADS.items():
        loads += [f"Xload_{node}_{k} {node} load_{node}_{k} vdd 0 clk_buf" for k in range(count)]
    saved = ["v(ck8)", "v(ck4)", "v(run)", "v(clock_serial)", "v(clock_pad)", "v(clock_in)", "v(spine)", "v(ck)",
             "v(ckb)", "v(ck4r)", "v(ck2r)", "v(ck1r)", *(f"v({node})" for node in BIAS_NODES)]
    return f"""clock lane stop and restart at stepped phases
{setup.includes()}
vsupply vdd 0 {{vdd}}

* bench clock I and IB through 50 ohm
{blocks.bench_clock()}
* resets
vrb_tx rb_tx_src 0 pwl(0 0 {RB_TX:g} 0 {RB_TX + 15e-12:g} {{vdd}})
rrb_tx rb_tx_src rb_tx {CONTROL_RESISTANCE}
vrb_rx rb_rx_src 0 pwl(0 0 {RB_RX:g} 0 {RB_RX + 15e-12:g} {{vdd}})
rrb_rx rb_rx_src rb_rx {CONTROL_RESISTANCE}

* gearbox run pattern
vrun run_src 0 {_pwl(points)}
rrun run_src run {CONTROL_RESISTANCE}

{sources("ctl", ["stby", "hold", "mid"], [0, 0, 0], vdd)}{sources("ctl", ["oe", "slicer_in"], [1, 1], vdd)}
{code_lines}
{sources("code", deskew, deskew_levels(DESKEW_CODE), vdd)}
* 4 GHz clock as the data serializer makes it
Xtx_buf ck8 ck8i vdd 0 clk_buf
Xtx_bufb ck8b ck8bi vdd 0 clk_buf
Xtx_div4 ck8i ck8bi rb_tx ck4 ck4bt vdd 0 clk_div2
Cw_ck8i ck8i 0 {{cwire}}
Cw_ck8bi ck8bi 0 {{cwire}}

Xclock_serializer run ck8 ck8b ck4 ck4bt clock_serial vdd 0 clock_serializer
Xclock_driver clock_serial mid oe clock_pad vdd 0 tx_driver
{channel("clock", "clock_pad", "clock_in")}{quiet_neighbours("clock")}
Xbias nb pb stby vdd 0 bias_gen
Xclock clock_in {" ".join(nodes[12:])} nb pb stby hold spine vdd 0 clock_lane

* lane clocking with its slicer, retiming and demux clock loads
Xclock_buffer spine buffered vdd 0 clk_buf
Xdeskew buffered delayed {" ".join(deskew)} vdd 0 rx_deskew
Xsplit delayed ck ckb vdd 0 clk_split
Xslicer_even slicer_in slicer_ref ck qeven qevenb vdd 0 rx_slicer
Xslicer_odd slicer_in slicer_ref ckb qodd qoddb vdd 0 rx_slicer
rslicer_ref slicer_ref 0 1k
Xretime qeven ck ckb retimed vdd 0 rx_retime
Xdiv4 ck ckb rb_rx ck4r ck4b vdd 0 clk_div2
Xdiv2 ck4r ck4b rb_rx ck2r ck2b vdd 0 clk_div2
Xdiv1 ck2r ck2b rb_rx ck1r ck1b vdd 0 clk_div2
{chr(10).join(loads)}
{"".join(f"Cw_{node} {node} 0 {{cwire}}{chr(10)}" for node in WIRED)}
{"".join(f".nodeset v({node})={level:.6f}{chr(10)}" for node, level in bias.items())}
{_control(["op", "print all"]) if rest else
 _control([f"save {' '.join(saved)}", f"tran 2p {plan.end:g}", "write edges.raw"], None)}"""


def crossings(time, v, level):
    """Rising and falling crossings of a level, interpolated."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float) - level
    index = np.nonzero((v[:-1] < 0) != (v[1:] < 0))[0]
    fraction = v[index] / (v[index] - v[index + 1])
    at = time[index] + fraction * (time[index + 1] - time[index])
    return at, v[index + 1] >= 0


def pulse_widths(time, v, level):
    at, rising = crossings(time, v, level)
    if len(at) < 2:
        return np.array([])
    return np.diff(at)


@dataclass
class EdgeCount:
    sent: list
    received: list
    dividers: dict
    runts: int
    shortest_ps: float
    late_ps: list
    late_edges: list


def count_edges(time, sent, received, dividers, starts, vdd, period=CLOCK_PERIOD):
    """Per burst, cycles sent and received, and divider transitions against the count of cycles received.

    starts holds the time of each restart, and every burst runs to the next start. sent is the transmitted clock,
    received the lane clock, dividers the divide-by-2 chain outputs in order. The received bursts are taken in
    the same windows moved by the delay of the first edge, which may exceed a whole burst.
    """
    time = np.asarray(time, dtype=float)
    half = vdd / 2
    if len(starts) < 1:
        raise MeasurementError("edge count: no restart")
    sent_rise = words.rising_edges(time, sent, half)
    received_rise = words.rising_edges(time, received, half)
    first_sent = sent_rise[sent_rise >= starts[0]]
    first_received = received_rise[received_rise >= starts[0]]
    if not len(first_sent) or not len(first_received):
        raise MeasurementError("edge count: no clock edge after the first restart")
    shift = first_received[0] - first_sent[0] - 2 * period
    bounds = list(starts) + [time[-1] - shift]
    sent_count, received_count = [], []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        sent_count.append(int(np.count_nonzero((sent_rise >= begin) & (sent_rise < end))))
        received_count.append(int(np.count_nonzero((received_rise >= begin + shift) & (received_rise < end + shift))))

    # a divide-by-2 stage makes one transition for each rising edge of its clock
    transitions = {}
    clock = received
    for name, output in dividers.items():
        at, _ = crossings(time, output, half)
        clock_rise = words.rising_edges(time, clock, half)
        transitions[name] = (len(at), len(clock_rise))
        clock = output

    shortest = np.inf
    runts = 0
    for v in (sent, received):
        widths = pulse_widths(time, v, half)
        if len(widths):
            runts += int(np.count_nonzero(widths < RUNT_FRACTION * period))
            shortest = min(shortest, float(widths.min()))

    # lateness of the received edges in each burst against that burst's last edges
    late, late_edges = [], []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        sent_edges = sent_rise[(sent_rise >= begin) & (sent_rise < end)]
        received_edges = received_rise[(received_rise >= begin + shift) & (received_rise < end + shift)]
        if len(sent_edges) < 4 or len(received_edges) != len(sent_edges):
            late.append(float("nan"))
            late_edges.append(len(sent_edges))
            continue
        delay = received_edges - sent_edges
        steady = float(np.median(delay[-3:]))
        late.append(float((delay[0] - steady) * 1e12))
        late_edges.append(int(np.count_nonzero(delay - steady > LATE_TOLERANCE)))
    return EdgeCount(sent_count, received_count, transitions, runts, shortest * 1e12, late, late_edges)


# the logic replay

@dataclass
class Replay:
    wake_words: float
    retrains: int
    errors_before_idle: int
    errors_before_good: int
    errors_after_good: int
    compared_after_good: int
    front_offset: float


def first_good_word(received, accepted, release):
    """Position and time of the first word after release that equals the transmit word due at its place.

    received holds (time, word) of every valid receive word and accepted (time, index, word) of every transmit
    word taken, both in order. The stream is aligned on the first received word.
    """
    if not received:
        raise MeasurementError("no valid receive word arrived")
    sent = [word for _, _, word in accepted]
    place = {word: index for index, word in enumerate(sent)}
    if len(place) != len(sent):
        raise MeasurementError("transmit words repeat, so a receive word cannot name its place")
    base = place.get(received[0][1])
    if base is None:
        raise MeasurementError("the first valid receive word matches no transmit word")
    for position, (time, word) in enumerate(received):
        due = base + position
        if time > release and due < len(sent) and word == sent[due]:
            return position, time, due
    raise MeasurementError(f"no receive word after the release at {release} ps equals its transmit word")


def word_errors(received, accepted, base, first, last):
    sent = [word for _, _, word in accepted]
    return sum(1 for position in range(first, last)
               if base + position >= len(sent) or received[position][1] != sent[base + position])


def trainings(trace, column, bias, begin, end):
    """Entries into the bias step, the first of training, between two times of a trace of (time, values...)."""
    count, last = 0, None
    for entry in trace:
        step = entry[column]
        if begin <= entry[0] <= end and step == bias and last != bias:
            count += 1
        last = step
    return count


def first_time(trace, column, value, after):
    for entry in trace:
        if entry[0] > after and entry[column] == value:
            return entry[0]
    raise MeasurementError(f"trace: {value} never seen in column {column} after {after} ps")


def read_replay(record, word_ps=1000):
    names = record["watched"]
    trace = [tuple(entry) for entry in record["trace"]]
    received = [tuple(entry) for entry in record["received"]]
    accepted = [tuple(entry) for entry in record["accepted"]]
    sleep, step, stby = (names.index(name) + 1 for name in ("sleep", "step", "stby_o"))
    idle = first_time(trace, sleep, 1, -1)
    release = first_time(trace, sleep, 0, idle)
    position, time, due = first_good_word(received, accepted, release)
    base = due - position
    before_idle = sum(1 for entry in received if entry[0] <= idle)
    after_release = next((index for index, entry in enumerate(received) if entry[0] > release), len(received))

    # The word's bits reach the front end at the 2 GHz edge after the word register takes it and the serializer
    # delay. stby_o is read at the clock edge after the one that set it.
    standby_off = first_time(trace, stby, 0, release) - word_ps
    front = accepted[due][0] + word_ps / 2 + record["serializer_delay"] * 1e12 - standby_off
    return Replay(
        wake_words=(time - release) / word_ps,
        retrains=trainings(trace, step, record["bias_step"], idle, time),
        errors_before_idle=word_errors(received, accepted, base, 0, before_idle),
        errors_before_good=word_errors(received, accepted, base, after_release, position),
        errors_after_good=word_errors(received, accepted, base, position + 1, len(received)),
        compared_after_good=len(received) - position - 1,
        front_offset=front * 1e-12)


def replay_parameters(path, settle_time):
    if path:
        parameters = read_parameters(path)
    else:
        parameters = first_order_parameters(read_figures(FIGURES))
    return replace(parameters, settle_time=settle_time)


def run_replay(setup, parameters, settle_words):
    path = setup.folder / "replay_parameters.json"
    parameters.write(path)
    command = [sys.executable, str(RUN), "wake", "--parameters", str(path), "--settle-words", str(settle_words)]
    environment = dict(os.environ, SIGNOFF_DIR=str(setup.folder / "logic"))
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    log = setup.folder / "replay.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise WakeError(f"the logic replay failed (exit {done.returncode}), see {log}")
    found = re.findall(r"^record: (.+)$", done.stdout, re.MULTILINE)
    if len(found) != 1:
        raise WakeError(f"the logic replay named no record, see {log}")
    try:
        return json.loads(Path(found[0]).read_text())
    except (OSError, ValueError) as error:
        raise WakeError(f"the logic replay record is unreadable ({error})") from None


# operating codes

def reference_codes(folder):
    # with the driver at mid and no mismatch, the code at which the even chain balances serves every chain
    sweep = blocks.read_dc((folder / "dc.log").read_text(errors="replace"))
    code = int(round(blocks.crossing_code(sweep.even, 0.0, "even chain without mismatch", clamp=True)))
    return {"even": code, "odd": code, "clock": code}


def bias_drift(data, nodes=BIAS_NODES, span=0.1e-9):
    """Largest change of a bias node between the first and the last span of a run, and the node's name."""
    time = np.asarray(data["time"], dtype=float)
    if time.ndim != 1 or len(time) < 2 or time[-1] - time[0] < 4 * span:
        raise MeasurementError("bias drift: the run is shorter than four spans")
    worst, name = -1.0, None
    for node in nodes:
        if f"v({node})" not in data:
            raise MeasurementError(f"bias drift: v({node}) not saved")
        v = np.asarray(data[f"v({node})"], dtype=float)
        if v.shape != time.shape or not np.all(np.isfinite(v)):
            raise MeasurementError(f"bias drift: v({node}) is garbled")
        moved = abs(float(np.mean(v[time >= time[-1] - span]) - np.mean(v[time <= time[0] + span])))
        if moved > worst:
            worst, name = moved, node
    return worst, name


def edge_report(data, plan, vdd):
    time = data["time"]
    dividers = {name: data[f"v({name}r)"] for name in ("ck4", "ck2", "ck1")}
    count = count_edges(time, data["v(clock_serial)"], data["v(ck)"], dividers, plan.restarts, vdd)

    # where each restart and stop lands against the falling ck4 edge that closes the 4 GHz rank's latches
    at, rising = crossings(time, data["v(ck4)"], vdd / 2)
    falls = at[~rising]
    if not len(falls):
        raise MeasurementError("edge deck: ck4 never falls")
    offsets = []
    for edge in plan.restarts + plan.stops:
        nearest = falls[np.argmin(np.abs(falls - edge))]
        offsets.append((edge - nearest) * 1e12)
    if not min(offsets) < 0 < max(offsets):
        raise MeasurementError(f"edge deck: the run edges lie {min(offsets):.1f} to {max(offsets):.1f} ps from the "
                               "ck4 falling edge, so they do not straddle the latch closing")

    pad = data["v(clock_pad)"]
    running = time > plan.restarts[0]
    level = (np.max(pad[running]) + np.min(pad[running])) / 2
    pad_widths = pulse_widths(time[running], pad[running], level)
    pad_runts = int(np.count_nonzero(pad_widths < RUNT_FRACTION * CLOCK_PERIOD))
    missed = sum(abs(sent - received) for sent, received in zip(count.sent, count.received))
    divider_misses = sum(abs(made - wanted) for made, wanted in count.dividers.values())
    return count, offsets, pad_runts, missed + divider_misses + count.runts + pad_runts


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling from idle and clock stop and restart on transistors, "
                                                 "then idle to data replayed by the logic on the model")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="tt")
    parser.add_argument("--netlist", help="file holding the cells (default cells/*.sp)")
    parser.add_argument("--folder", help="run folder (default build/wake/CORNER)")
    parser.add_argument("--parameters", help="a corner's model parameters for the replay (default the first-order "
                                             "model of the tt schematic figures)")
    arguments = parser.parse_args(argv)
    start = monotonic()
    try:
        setup = spice.Setup(arguments.corner, arguments.netlist, arguments.folder, default_folder="build/wake",
                            cells=CELLS, root=ROOT)

        # held codes, the trained state and the settling from idle
        setup.run("dc", blocks.dc_deck(setup, None), setup.folder / "dc", transient=False)
        codes = reference_codes(setup.folder / "dc")
        folders = setup.run_jobs([Job("trained", front_deck(setup, codes, active=True), steady=True),
                                  Job("settle", front_deck(setup, codes, active=False))], workers=WORKERS)
        trained = read_trained((folders["trained"] / "trained.log").read_text(errors="replace"))
        settle_data = setup.raw(folders["settle"] / "settle.raw")
        settling = read_settle(settle_data, setup.vdd)
        settle_words = max(1, math.ceil(settling.time / WORD_PERIOD))

        # clock stop and restart on transistors beside the logic replay on the model
        plan = schedule()
        bias = read_bias(setup.run("bias", bias_deck(setup, codes), setup.folder / "bias", transient=False))
        rest = read_bias(setup.run("rest", edges_deck(setup, codes, plan, bias, rest=True), setup.folder / "rest",
                                   transient=False))
        bias = {**rest, **bias}
        with ThreadPoolExecutor(max_workers=1) as pool:
            edges = pool.submit(setup.run, "edges", edges_deck(setup, codes, plan, bias), setup.folder / "edges")
            replay_start = monotonic()
            try:
                record = run_replay(setup, replay_parameters(arguments.parameters, settling.time), settle_words)
            finally:
                replay_wall = monotonic() - replay_start
                edges.exception()
            edges.result()
        edge_data = setup.raw(setup.folder / "edges" / "edges.raw")
        drift, drifting = bias_drift(edge_data)
        if drift > BIAS_DRIFT:
            raise MeasurementError(f"edge deck: {drifting} moved by {drift * 1e3:.1f} mV from the start to the end "
                                   "of the run, so the run did not start from a settled bias")
        count, offsets, pad_runts, edge_errors = edge_report(edge_data, plan, setup.vdd)
        replay = read_replay(record)
    except (WakeError, MeasurementError, SimulationError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        return 1

    print(f"replica_codes = {codes['even']}")
    print(f"settle_ns = {settling.time * 1e9:.3f}")
    print(f"settle_words = {settle_words}")
    print(f"settling last: {settling.last}")
    print(f"standby_ma = {settling.standby_ma:.3f}")
    print(f"active_ma = {settling.active_ma:.3f}")

    print(f"edge_bias_drift_mv = {drift * 1e3:.2f}")
    print(f"edge_positions = {len(offsets)}")
    print(f"latch_offset_min_ps = {min(offsets):.1f}")
    print(f"latch_offset_max_ps = {max(offsets):.1f}")
    print(f"cycles_sent = {sum(count.sent)}")
    print(f"cycles_received = {sum(count.received)}")
    for name, (made, wanted) in count.dividers.items():
        print(f"{name}_transitions = {made}")
        print(f"{name}_transitions_due = {wanted}")
    print(f"runts = {count.runts + pad_runts}")
    print(f"shortest_pulse_ps = {count.shortest_ps:.1f}")
    measured = [late for late in count.late_ps if np.isfinite(late)]
    if measured:
        print(f"first_edge_late_ps = {max(measured):.1f}")
    else:
        print("first edge lateness not measured: no burst arrived whole")
    print(f"late_edges_max = {max(count.late_edges)}")
    print(f"held_spine_edges = {settling.held_edges}")
    print(f"edge_errors = {edge_errors + settling.held_edges}")

    print(f"wake_words = {replay.wake_words:.1f}")
    print(f"retrains = {replay.retrains}")
    print(f"word_errors_before_idle = {replay.errors_before_idle}")
    print(f"word_errors_before_first_good = {replay.errors_before_good}")
    print(f"word_errors_after_first_good = {replay.errors_after_good}")
    print(f"words_compared_after_first_good = {replay.compared_after_good}")

    # front end at the first compared word against the trained state (DR-22)
    at = WAKE_AT + replay.front_offset
    print(f"first_word_after_standby_ns = {replay.front_offset * 1e9:.2f}")
    if at <= settle_data["time"][-1]:
        state = state_at(settle_data, at)
    else:
        print("the first compared word comes after the settling run ends, so its last point stands in")
        state = {name: settling.finals[name] for name in FRONT_NODES}
    for name in TRAINED:
        print(f"dc_{name}_mv = {(state[name] - trained[name]) * 1e3:.2f}")
    for name, pair in (("even", ("tia", "replica_even")), ("odd", ("tia", "replica_odd")),
                       ("clock", ("clock_tia", "clock_replica"))):
        now = state[pair[0]] - state[pair[1]]
        then = trained[pair[0]] - trained[pair[1]]
        print(f"dc_{name}_difference_mv = {(now - then) * 1e3:.2f}")

    print(f"decks_retried = {len(setup.retried)}")
    if setup.retried:
        print(f"retried: {', '.join(setup.retried)}")
    for name, seconds in setup.cpu_seconds.items():
        print(f"cpu_s_{name} = {seconds:.0f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice_cpu = sum(setup.cpu_seconds.values())
    print(f"spice_cpu_s = {spice_cpu:.0f}")
    print(f"logic_cpu_s = {cpu.ru_utime + cpu.ru_stime - spice_cpu:.0f}")
    print(f"logic_wall_s = {replay_wall:.0f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime + resource.getrusage(resource.RUSAGE_SELF).ru_utime:.0f}")
    print(f"wall_s = {monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
