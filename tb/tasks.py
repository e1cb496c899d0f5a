import json
import os

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import LANES, STEPS, WORD_PS, Bench, BenchError, case_parameters, value_of, write_figures
from cases import TRAINING_WORDS, user_words
from overtia.lanes import CYCLE_BITS, Group

LATENCY_WORDS = 48
IDLE_WORDS = 64
WAKE_WORDS = 160
DATA_WORDS = 64
STEP_CODES = {name: code for code, name in STEPS.items()}
STEP_IDLE = STEP_CODES["idle"]
WATCHED = ("sleep", "step", "stby_o", "hold_o", "clock_run_o", "tx_oe_o")


async def trained(dut, seed):
    # lane 0 is the transistor lane: its own offsets from the parameters and no spine skew
    group = Group(case_parameters(), seed, parameter_offsets=(0,), overrides={0: {"skew": 0.0}})
    bench = Bench(dut, group)
    return group, bench


@cocotb.test()
async def train_group(dut):
    group, bench = await trained(dut, int(os.environ["OVERTIA_SEED"]))
    await bench.start()
    status = await bench.wait_status(TRAINING_WORDS)
    if not status.done or status.failed:
        raise BenchError(f"training on {os.environ['OVERTIA_PARAMETERS']}: {status.describe()}")
    even, odd, deskew, clock = await bench.codes()
    codes = {"code_even": even[0], "code_odd": odd[0], "code_clock": clock, "deskew": deskew[0]}
    with open(os.environ["OVERTIA_OUT"], "w") as handle:
        handle.write(json.dumps(codes) + "\n")


def word_slots(group, lane, word, after):
    """First slot, launched after the given time, at which the lane's serial stream carries the word."""
    bits = group.bits[lane]
    pattern = [(word >> bit) & 1 for bit in range(16)]
    for cycle in range(group.cycles - 1):
        first = cycle * CYCLE_BITS
        if group.edge_time(first) > after and list(bits[first:first + 16]) == pattern:
            return first
    return None


@cocotb.test()
async def measure_latency(dut):
    group, bench = await trained(dut, 1)

    # word clock edges at the model's own times, not on the bench's shared grid
    bench.grid = 1
    await bench.start()
    status = await bench.wait_status(TRAINING_WORDS)
    if not status.done or status.failed:
        raise BenchError(f"training: {status.describe()}")
    received, accepted = [], []
    task = cocotb.start_soon(bench.stream_words(user_words, received, accepted))
    await Timer(LATENCY_WORDS * WORD_PS, "ps")
    task.cancel()

    # from the clk_i edge that takes a word into the transmit word register to the word clock edge that takes
    # its last bit into the lane's receive word register
    lanes = []
    for lane in range(LANES):
        worst = None
        for taken, _, value in accepted[4:LATENCY_WORDS // 2]:
            word = (value >> (16 * lane)) & 0xFFFF
            first = word_slots(group, lane, word, taken * 1e-12)
            if first is None:
                raise BenchError(f"lane {lane}: transmit word {word:#06x} not found in the serial stream")
            last = first + 15
            edges = [rise for rise, _, slot in bench.delivered[lane] if slot >= last]
            if not edges:
                raise BenchError(f"lane {lane}: the word {word:#06x} never reached the receive word register")
            words = (edges[0] - taken) / WORD_PS
            worst = words if worst is None else max(worst, words)
        lanes.append(worst)
    write_figures("measure_latency", {"latency_words": max(lanes), "lanes": lanes})


async def watch(dut, top, trace):
    # the sequencer's view at every word clock, kept when it changes
    last = None
    while True:
        await RisingEdge(dut.clk_i)
        values = tuple(value_of(getattr(top, name), name) for name in WATCHED)
        if values != last:
            trace.append((bench_time(), *values))
            last = values


def bench_time():
    return int(round(get_sim_time("ps")))


@cocotb.test()
async def replay_wake(dut):
    group = Group(case_parameters(), int(os.environ.get("OVERTIA_SEED", "1")))
    bench = Bench(dut, group)
    await bench.start()
    await bench.write_field("Settle", int(os.environ["OVERTIA_SETTLE_WORDS"]))
    received, accepted = [], []
    stream = cocotb.start_soon(bench.stream_words(user_words, received, accepted))
    status = await bench.wait_status(TRAINING_WORDS)
    if not status.done or status.failed:
        raise BenchError(f"training before idle: {status.describe()}")
    await Timer(DATA_WORDS * WORD_PS, "ps")

    # idle at a word boundary, held, then woken with no training asked for
    trace = []
    watcher = cocotb.start_soon(watch(dut, bench.top, trace))
    await bench.write_field("Sleep", 1)
    status = await bench.wait_status(600, poll_words=16, until=lambda s: s.step == STEP_IDLE or s.failed)
    if status.step != STEP_IDLE:
        raise BenchError(f"idle entry: {status.describe()}")
    await Timer(IDLE_WORDS * WORD_PS, "ps")
    await bench.write_field("Sleep", 0)
    await Timer(WAKE_WORDS * WORD_PS, "ps")
    stream.cancel()
    watcher.cancel()
    write_figures("replay_wake", {
        "watched": list(WATCHED), "bias_step": STEP_CODES["bias"], "trace": trace, "received": received,
        "accepted": [(time, index, value) for time, index, value in accepted],
        "settle_time": group.parameters.settle_time, "serializer_delay": group.parameters.serializer_delay})
