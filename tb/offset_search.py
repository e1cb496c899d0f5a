import argparse
import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

from harness import LANE_CLOCK, LANES, REASONS, RESET_WORDS, SLICERS, STEPS, Bench, BenchError, nominal_parameters
from overtia.errors import MeasurementError
from overtia.lanes import CODES, ClockLane, Group
from overtia.offsets import read_search_input

STEP = {name: code for code, name in STEPS.items()}
# training order, because the step codes are not in that order (the DC point step was added last)
TRAINING = ("reset", "bias", "dc point", "clock reference", "slicer search", "deskew sweep", "word alignment", "data")
REASON_RANGE = {name: code for code, name in REASONS.items()}["out of range"]
SLICER_NAMES = {code: name for code, name in SLICERS.items()}
NOISE_SEED = 1
POLL_WORDS = 8
CLOCK_ROUND_WORDS = 1600
DATA_ROUND_WORDS = 2400
# The data rounds give the clock lane a noiseless comparator centred in the range, because the clock's own
# seeds are searched in rounds of their own and its code does not reach the data slicers' decisions.
IDEAL_CLOCK = (np.arange(CODES) - 31.5) * 0.01


class MeasuredClock(ClockLane):
    """Clock receiver whose decision at each code is the measured margin there plus the model's noise."""

    def __init__(self, group, seed):
        super().__init__(group, group.parameters.mid_level, 0.0, seed)
        self.margins = IDEAL_CLOCK

    def threshold(self, code):
        return self.group.parameters.mid_level - self.margins[code]


def set_lanes(group, tables, seeds):
    mid = group.parameters.mid_level
    for lane in range(LANES):
        seed = seeds[lane % len(seeds)]
        for parity, name in enumerate(("even", "odd")):
            group.thresholds[lane, parity] = mid - tables[seed][name]
            group.lanes[lane].thresholds[parity] = mid - tables[seed][name]


async def restart(dut):
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 0
    for _ in range(RESET_WORDS):
        await RisingEdge(dut.clk_i)
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1


def reached(status, step):
    later = [STEP[name] for name in TRAINING[TRAINING.index(step):]]
    return status.step in later


async def finished(bench, limit, step, what):
    status = await bench.wait_status(limit, poll_words=POLL_WORDS, until=lambda s: s.failed or reached(s, step))
    if status.failed and status.reason != REASON_RANGE:
        raise BenchError(f"{what}: {status.describe()}")
    if not status.failed and not reached(status, step):
        raise BenchError(f"{what}: search did not finish within {limit} words ({status.describe()})")
    return status


@cocotb.test()
async def search_offsets(dut):
    try:
        tables, noise = read_search_input(os.environ["OVERTIA_OFFSET_INPUT"])
    except MeasurementError as error:
        raise BenchError(str(error)) from None
    seeds = sorted(tables)
    overrides = {lane: {"noise_rms": noise, "skew": 0.0} for lane in range(LANES)}
    group = Group(nominal_parameters(), NOISE_SEED, overrides=overrides)
    clock = group.clock = MeasuredClock(group, [NOISE_SEED, LANES + 2])
    bench = Bench(dut, group)
    codes = {seed: {} for seed in seeds}
    flagged = []

    # data rounds: sixteen seeds at a time, one a lane
    rounds = [seeds[first:first + LANES] for first in range(0, len(seeds), LANES)]
    for number, chunk in enumerate(rounds):
        set_lanes(group, tables, chunk)
        if number == 0:
            await bench.start()
        else:
            await restart(dut)
        status = await finished(bench, DATA_ROUND_WORDS, "deskew sweep", f"slicer search of seeds {chunk}")
        even, odd, _, _ = await bench.codes()
        for lane, seed in enumerate(chunk):
            codes[seed].update(even=even[lane], odd=odd[lane])
        if status.failed:
            if status.fail_step != STEP["slicer search"] or status.fail_lane >= len(chunk):
                raise BenchError(f"slicer search of seeds {chunk}: {status.describe()}")
            flagged.append((chunk[status.fail_lane], SLICER_NAMES[status.fail_slicer]))

    # clock rounds: one seed each
    clock.noise_rms = noise
    for seed in seeds:
        clock.margins = tables[seed]["clock"]
        await restart(dut)
        status = await finished(bench, CLOCK_ROUND_WORDS, "slicer search", f"clock reference search of seed {seed}")
        codes[seed]["clock"] = await bench.read_field("CodeClock")
        if status.failed:
            if status.fail_step != STEP["clock reference"] or status.fail_lane != LANE_CLOCK:
                raise BenchError(f"clock reference search of seed {seed}: {status.describe()}")
            flagged.append((seed, "clock"))

    record = {"codes": {str(seed): codes[seed] for seed in seeds}, "flagged": flagged,
              "words": bench.now() / 1000.0}
    Path(os.environ["OVERTIA_OFFSET_OUT"]).write_text(json.dumps(record) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic's reference searches on measured slicer decisions")
    parser.add_argument("--input", required=True, help="margins of every seed and slicer against code")
    parser.add_argument("--out", required=True, help="codes the searches ended on")
    parser.add_argument("--folder", required=True, help="build and run folder")
    arguments = parser.parse_args(argv)

    import run

    folder = Path(arguments.folder).resolve()
    out = Path(arguments.out).resolve()
    if out.exists():
        out.unlink()
    try:
        run.build(folder)
    except run.RunError as error:
        print(f"offset_search.py: {error}", file=sys.stderr)
        return 1
    environment = {"OVERTIA_OFFSET_INPUT": str(Path(arguments.input).resolve()), "OVERTIA_OFFSET_OUT": str(out)}
    passed, seconds, case_folder = run.run_test(folder, "offset_search", "search_offsets", environment)
    if not passed or not out.is_file():
        print(f"offset_search.py: the searches did not finish in {seconds:.0f} s, see {case_folder / 'run.log'}",
              file=sys.stderr)
        return 1
    print(f"logic_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
