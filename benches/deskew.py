import argparse
import sys
import time
from pathlib import Path

import numpy as np

from overtia import blocks, deskew, neighbours, spice, words
from overtia.errors import MeasurementError
from overtia.spice import Job, SimulationError, bits, code_nodes, deskew_levels, deskew_nodes, sources

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("tx_driver", "rx_tia", "rx_replica", "rx_s2d", "rx_slicer", "rx_retime", "clk_div2", "rx_deskew", "clk_split",
         "clk_buf", "rx_clk2cmos", "bias_gen")
UI = 62.5e-12
PERIOD = 2 * UI
CODES = 128
SOURCE_EDGE = 15e-12
CODE_EDGE = 20e-12
CLOCK_START = 50e-12

# cell runs
# Each run holds one thermometer group's eight codes, the first from the operating point, and steps the binary
# bits through the others. The binary loads sit on the first four nodes, so a change acts only on the edges that
# enter after it. Every code starts 35 ps before a clock edge leaves the source, the first as if it had changed
# there, and is held for 3.5 periods: the first edge of each direction is left out, because a load just switched
# in starts from the holder's vdd, and the next two of each direction are timed and must agree, so the delay read
# is the held one.
LEAD = 35e-12
SETTLE = 30e-12
HOLD = 7 * UI
SKIP = PERIOD
TAIL = 5 * PERIOD
BINARY_NODE = 4
GROUP = 8

# anchor deck through the whole clock path
ANCHORS = (0, 64, 127)
PATTERN_STEP = 100e-12
PATTERN_TOGGLE = PATTERN_STEP + 2 * PERIOD
# At ss the clock receiver skips edges for about 1.5 ns after the toggling starts, so the first code is read
# 2.25 ns into it. A later code is read after the line has emptied, 5 periods at ss and code 127.
ANCHOR_FIRST = PATTERN_TOGGLE + 18 * PERIOD
ANCHOR_SEGMENT = 8 * PERIOD
ANCHOR_WINDOW = 3 * PERIOD
RAMP = 20e-12 / 0.8


def _pwl(points):
    return neighbours.pwl_text(points)


def groups(count=CODES):
    return [list(range(start, min(start + GROUP, count))) for start in range(0, count, GROUP)]


def group_plan(codes):
    """Code segments of one run and its stop time."""
    # a thermometer change would act on edges already in the line
    if len({code // GROUP for code in codes}) != 1:
        raise MeasurementError(f"a run of codes {codes[0]} to {codes[-1]} switches a thermometer group")
    start = CLOCK_START + SOURCE_EDGE / 2 - LEAD
    segments = [deskew.Segment(code, start + index * HOLD, start + (index + 1) * HOLD, SKIP + SETTLE)
                for index, code in enumerate(codes)]
    return segments, segments[-1].end + TAIL


def code_sources(codes, changes, vdd, edge=CODE_EDGE):
    # the first code is in place for the operating point, the others step through 1k with real edges
    lines = []
    for position, node in enumerate(deskew_nodes()):
        levels = [vdd * deskew_levels(code)[position] for code in codes]
        points = [(0, levels[0])]
        # a bit that does not change gets no breakpoint, which would cut the time step for nothing
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                points += [(changes[index], levels[index - 1]), (changes[index] + edge, levels[index])]
        lines.append(f"vcode_{node} {node}_src 0 {_pwl(points) if len(points) > 1 else f'{levels[0]:g}'}")
        lines.append(f"rcode_{node} {node}_src {node} 1k")
    return "\n".join(lines) + "\n"


def group_deck(setup, codes, name="group"):
    segments, stop = group_plan(codes)
    vdd = setup.vdd
    clock = f"pulse(0 {vdd:g} {CLOCK_START:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {UI - SOURCE_EDGE:g} {PERIOD:g})"
    return f"""rx_deskew at one thermometer group's codes, each held
{setup.includes()}
vsupply vdd 0 {vdd:g}

* spine clock through a source resistance into the lane's spine buffer
vclock clock_src 0 {clock}
rclock clock_src spine {{100*rscale}}
Xclock_buffer spine buffered vdd 0 clk_buf
Xdeskew buffered delayed {" ".join(deskew_nodes())} vdd 0 rx_deskew
{code_sources(codes, [segment.start for segment in segments], vdd)}
* the lane's loads behind the line: splitter, both slicers, the even retiming flip-flop and the first divider
Xsplit delayed ck ckb vdd 0 clk_split
Xslicer_even evenp evenn ck qeven qevenb vdd 0 rx_slicer
Xslicer_odd oddp oddn ckb qodd qoddb vdd 0 rx_slicer
Xretime_even qeven ck ckb retimed vdd 0 rx_retime
Xdiv4 ck ckb rb ck4 ck4b vdd 0 clk_div2
vinp inp_src 0 0.57
vinn inn_src 0 0.53
reven_p inp_src evenp {{620*rscale}}
reven_n inn_src evenn {{620*rscale}}
rodd_p inp_src oddp {{620*rscale}}
rodd_n inn_src oddn {{620*rscale}}
vrb rb_src 0 {vdd:g}
rrb rb_src rb 1k
Cw_buffered buffered 0 {{cwire}}
Cw_delayed delayed 0 {{cwire}}
Cw_ck ck 0 {{cwire}}
Cw_ckb ckb 0 {{cwire}}
Cw_qeven qeven 0 {{cwire}}
Cw_qevenb qevenb 0 {{cwire}}
Cw_qodd qodd 0 {{cwire}}
Cw_qoddb qoddb 0 {{cwire}}
Cw_retimed retimed 0 {{cwire}}
Cw_ck4 ck4 0 {{cwire}}
Cw_ck4b ck4b 0 {{cwire}}

.options klu
.control
set filetype=binary
tran 1p {stop:g}
write {name}.raw v(buffered) v(delayed) v(xdeskew.n{BINARY_NODE})
.endc
.end
"""


def read_group(data, vdd, codes):
    """Held delay of each code and the largest spread of the edges timed at one code, for each direction."""
    segments, stop = group_plan(codes)
    time_points = data["time"]
    if time_points[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"run of codes {codes[0]} to {codes[-1]} ends at {time_points[-1] * 1e9:.3f} ns")
    half = vdd / 2
    found = {}
    # the probed node is an even number of stages from the input, so it moves the way the input does
    for edge, crossings in (("rise", words.rising_edges), ("fall", deskew.falling_edges)):
        entered = crossings(time_points, data["v(buffered)"], half)
        left = crossings(time_points, data["v(delayed)"], half)
        binary_done = crossings(time_points, data[f"v(xdeskew.n{BINARY_NODE})"], half)
        found[edge] = deskew.held_delays(entered, left, binary_done, segments,
                                         f"{edge}, codes {codes[0]} to {codes[-1]}")
    return found


def _pattern(vdd, stop):
    # a lone rising step fixes whole periods, then the driver toggles every UI
    points = [(0, 0), (PATTERN_STEP, 0), (PATTERN_STEP + RAMP, vdd)]
    at, level = PATTERN_TOGGLE, vdd
    while at < stop:
        points += [(at, level), (at + RAMP, vdd - level)]
        at, level = at + UI, vdd - level
    return _pwl(points)


def anchor_changes():
    return [0.0] + [ANCHOR_FIRST + index * ANCHOR_SEGMENT for index in range(len(ANCHORS) - 1)]


def anchor_stop():
    return ANCHOR_FIRST + (len(ANCHORS) - 1) * ANCHOR_SEGMENT


def anchor_deck(setup, replica_codes, name="anchor"):
    # The anchor takes the step of the model's delay deck and the lane, 2 ps at tt and ss and 1 ps on the fast
    # process (set by the setup), so its delays are those of the clock path that they see.
    vdd = setup.vdd
    stop = anchor_stop()
    nodes = code_nodes("codee", 6) + code_nodes("codeo", 6) + code_nodes("codec", 6)
    levels = bits(replica_codes["even"], 6) + bits(replica_codes["odd"], 6) + bits(replica_codes["clock"], 6)
    # the operating point is found at code 0, which the first anchor is
    changes = anchor_changes()
    return f"""clock pad to slicer clock and data pad to slicer input at the anchor codes
{setup.includes()}
vsupply vdd 0 {vdd:g}
{sources("ctl", ["stby", "hold", "mid"], [0, 0, 0], vdd)}
{sources("ctl", ["oe", "rb"], [1, 1], vdd)}
{sources("code", nodes, levels, vdd)}
{code_sources(list(ANCHORS), changes, vdd)}
Xbias nb pb stby vdd 0 bias_gen

* both drivers step high, hold, then send 1010 with their edges together
vclock_d clock_d_src 0 {_pattern(vdd, stop)}
rclock_d clock_d_src clock_d 200
vdata_d data_d_src 0 {_pattern(vdd, stop)}
rdata_d data_d_src data_d 200
{blocks.delay_path(nodes, deskew_nodes())}
.options klu
.control
set filetype=binary
{blocks.OPTRAN}
tran 2p {stop:g}
write {name}.raw v(clock_in) v(data_in) v(ck) v(ckb) v(evenp) v(evenn)
.endc
.end
"""


def _pad_level(time_points, v):
    # midway between the settled low before the step and the settled high before the toggling
    low = np.interp(PATTERN_STEP - RAMP, time_points, v)
    high = np.interp(PATTERN_TOGGLE - RAMP, time_points, v)
    if abs(high - low) < 0.02:
        raise MeasurementError(f"pad step of {(high - low) * 1e3:.1f} mV is too small to time")
    return (low + high) / 2, high > low


def read_anchor(data, cell_delays):
    """Absolute delays at the anchor codes: pad to ck and ckb, and data pad to the even slicer input.

    The lone step gives the whole periods at the first anchor, and the cell runs' held delay differences give
    them at the others.
    """
    time_points = data["time"]
    clock_level, clock_up = _pad_level(time_points, data["v(clock_in)"])
    data_level, data_up = _pad_level(time_points, data["v(data_in)"])
    pad = data["v(clock_in)"] if clock_up else -data["v(clock_in)"]
    pad_rising = words.rising_edges(time_points, pad, clock_level if clock_up else -clock_level)
    pad_falling = deskew.falling_edges(time_points, pad, clock_level if clock_up else -clock_level)
    half = float(np.max(data["v(ck)"])) / 2
    changes = anchor_changes() + [anchor_stop()]
    result = {}
    step = pad_rising[pad_rising > PATTERN_STEP - RAMP]
    if not len(step):
        raise MeasurementError("no clock pad step")
    # ckb follows the falling pad edges, so it takes its whole periods from ck at the same code
    for clock, pad_edges in (("ck", pad_rising), ("ckb", pad_falling)):
        edges = words.rising_edges(time_points, data[f"v({clock})"], half)
        delays = {}
        for index, code in enumerate(ANCHORS):
            window = (changes[index + 1] - ANCHOR_WINDOW, changes[index + 1])
            phase = deskew.phase(pad_edges, edges, window, what=f"clock pad to {clock} at code {code}")
            if clock == "ckb":
                estimate = result["ck"][code]
            elif index:
                estimate = delays[ANCHORS[0]] + cell_delays[code] - cell_delays[ANCHORS[0]]
            else:
                after = edges[edges > step[0]]
                if not len(after):
                    raise MeasurementError("no ck edge after the clock pad step")
                estimate = after[0] - step[0]
            delays[code] = deskew.whole_periods(phase, estimate)
        result[clock] = delays
    data_pad = data["v(data_in)"] if data_up else -data["v(data_in)"]
    data_steps = words.rising_edges(time_points, data_pad, data_level if data_up else -data_level)
    data_steps = data_steps[data_steps > PATTERN_STEP - RAMP]
    if not len(data_steps):
        raise MeasurementError("no data pad step")
    slicer = data["v(evenp)"] - data["v(evenn)"]
    crossings = np.concatenate([words.rising_edges(time_points, slicer, 0.0),
                                deskew.falling_edges(time_points, slicer, 0.0)])
    crossings = np.sort(crossings[crossings > data_steps[0]])
    if not len(crossings):
        raise MeasurementError("the even slicer input never crosses its threshold after the data pad step")
    result["data"] = float(crossings[0] - data_steps[0])
    return result


def replica_codes(text):
    sweep = blocks.read_dc(text)
    return {name: int(round(blocks.crossing_code(getattr(sweep, name), 0.0, f"{name} chain", clamp=True)))
            for name in ("even", "odd", "clock")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_deskew delay at every code, and the clock and data delays "
                                                 "from the pads at the anchor codes, at one corner")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="tt")
    parser.add_argument("--folder", help="run folder (default build/deskew/CORNER)")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        setup = spice.Setup(arguments.corner, folder=arguments.folder, default_folder="build/deskew",
                            cells=CELLS, root=ROOT)
        parts = groups()
        jobs = [Job("dc", blocks.dc_deck(setup, None), steady=True),
                Job("anchor", lambda folders: anchor_deck(setup, replica_codes(
                    (folders["dc"] / "dc.log").read_text(errors="replace"))), ("dc",))]
        jobs += [Job(f"group{index}", group_deck(setup, codes, f"group{index}")) for index, codes in enumerate(parts)]
        folders = setup.run_jobs(jobs, workers=max(1, min(4, arguments.workers)))

        delays = {"rise": [], "fall": []}
        spread = 0.0
        for index, codes in enumerate(parts):
            found = read_group(setup.raw(folders[f"group{index}"] / f"group{index}.raw"), setup.vdd, codes)
            for edge in delays:
                delays[edge] += found[edge][0]
                spread = max(spread, found[edge][1])
        codes = [code for part in parts for code in part]
        measured = {edge: deskew.steps(codes, delays[edge], f"{edge} delay") for edge in delays}
        anchors = read_anchor(setup.raw(folders["anchor"] / "anchor.raw"),
                              dict(zip(codes, np.add(delays["rise"], delays["fall"]) / 2)))
        codes_used = replica_codes((folders["dc"] / "dc.log").read_text(errors="replace"))
        largest, at, smallest, shortest = deskew.worst(measured)
        margin = deskew.sweep_range_margin(shortest, largest)
    except (MeasurementError, SimulationError) as error:
        print(f"deskew bench failed: {error}", file=sys.stderr)
        return 1

    print(f"max_step_ps = {largest * 1e12:.3f}")
    print(f"max_step_code = {at}")
    print(f"min_step_ps = {smallest * 1e12:.3f}")
    print(f"range_ps = {shortest * 1e12:.2f}")
    print(f"sweep_range_margin_ps = {margin * 1e12:.2f}")
    print(f"settle_spread_ps = {spread * 1e12:.3f}")
    for edge, found in measured.items():
        print(f"{edge}_delay_code0_ps = {found.delays[0] * 1e12:.2f}")
        print(f"{edge}_delay_code127_ps = {found.delays[-1] * 1e12:.2f}")
        print(f"{edge}_range_ps = {found.range * 1e12:.2f}")
        print(f"{edge}_max_step_ps = {found.largest * 1e12:.3f}")
    for clock in ("ck", "ckb"):
        for code in ANCHORS:
            print(f"{clock}_pad_delay_code{code}_ps = {anchors[clock][code] * 1e12:.1f}")
    for code in ANCHORS:
        # ckb rises on the falling pad edge, half a period after the rising one that ck follows
        print(f"spacing_error_code{code}_ps = {(anchors['ckb'][code] - anchors['ck'][code]) * 1e12:.1f}")
    print(f"data_pad_delay_ps = {anchors['data'] * 1e12:.1f}")
    print(f"clock_lead_code0_ps = {(anchors['ck'][0] - anchors['data']) * 1e12:.1f}")
    for name, code in codes_used.items():
        print(f"replica_code_{name} = {code}")
    table = setup.folder / "deskew_delays.csv"
    table.write_text("code,rise_ps,fall_ps\n" + "".join(
        f"{code},{rise * 1e12:.3f},{fall * 1e12:.3f}\n"
        for code, rise, fall in zip(codes, delays["rise"], delays["fall"])))
    # a deck that stalled and was run again with a limited step or gear integration is named
    print(f"retried_decks = {len(setup.retried)}")
    for name in setup.retried:
        print(f"retried: {name}", file=sys.stderr)
    for name in setup.cpu_seconds:
        print(f"{name}_cpu_s = {setup.cpu_seconds[name]:.0f}")
    print(f"cpu_s = {sum(setup.cpu_seconds.values()):.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
