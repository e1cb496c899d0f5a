import cocotb
import numpy as np
from cocotb.handle import Force, Release
from cocotb.triggers import Timer

from harness import (FIGURES, LANE_CLOCK, LANES, MIN_EYE_CODES, REASONS, SLICERS, STEPS, WORD_PS, Bench,
                     BenchError, case_parameters, lane_name, split, value_of, write_figures)
from overtia.errors import MeasurementError
from overtia.lanes import CODES, DATA, WORD_BITS, Group, error_free_runs, first_order_parameters, read_figures
from overtia.prbs import PERIOD, prbs7_phase
from overtia.spice import deskew_levels, deskew_nodes
from sweeps import (corner_parameters, eye_centres, kept_run, read_lines, read_run_lines, read_section_line, sweep_skews,
                    time_constant_for_eye, with_delays)

STEP = {name: code for code, name in STEPS.items()}
REASON = {name: code for code, name in REASONS.items()}
SLICER = {name: code for code, name in SLICERS.items()}
REASON_TIMEOUT, REASON_RANGE, REASON_NO_EYE = REASON["time-out"], REASON["out of range"], REASON["no eye"]
SLICER_EVEN, SLICER_CLOCK = SLICER["even"], SLICER["clock"]
TRAINING_WORDS = 14000
# a majority of 64 noisy samples may end one code either side of the trip point's own code
SEARCH_TOLERANCE = 1.5
CENTRE_TOLERANCE = 3
# the phase sweep's sampling point may lie this many of the line's largest steps from the eye centre
CENTRE_STEPS = 2
DATA_WORDS = 64
# words still in the pipeline when the stream stops
IN_FLIGHT = 16


class Checks:
    def __init__(self, case):
        self.case = case
        self.failures = []

    def expect(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition

    def finish(self):
        assert not self.failures, f"{self.case}: " + "; ".join(self.failures[:12]) + (
            f"; and {len(self.failures) - 12} more" if len(self.failures) > 12 else "")


def user_words(index):
    # each lane's word differs from every other lane's and from its own neighbours in the stream
    value = 0
    for lane in range(LANES):
        value |= ((index * 0x9E37 + lane * 0x1F3D + 0x5A5A) & 0xFFFF) << (16 * lane)
    return value


async def started(dut, seed, overrides=None, clock_offset=None, parameter_offsets=(), parameters=None):
    group = Group(parameters or case_parameters(), seed, overrides=overrides, clock_offset=clock_offset,
                  parameter_offsets=parameter_offsets)
    bench = Bench(dut, group)
    await bench.start()
    return group, bench


def offset_for_trip(group, trip):
    # slicer offset that puts the mid-level trip point at the given (fractional) code
    parameters = group.parameters
    return parameters.mid_level - (trip - parameters.code_reference) * parameters.replica_step


def check_search(checks, group, even, odd, clock, lanes=range(LANES)):
    for lane in lanes:
        for slicer, codes in (("even", even), ("odd", odd)):
            trip = group.lanes[lane].trip_code(slicer)
            checks.expect(abs(codes[lane] + 0.5 - trip) <= SEARCH_TOLERANCE,
                          f"lane {lane}, {slicer} slicer, slicer search: code {codes[lane]}, trip point at {trip:.2f}")
    trip = group.clock.trip_code()
    checks.expect(abs(clock + 0.5 - trip) <= SEARCH_TOLERANCE,
                  f"clock lane, clock slicer, clock reference search: code {clock}, trip point at {trip:.2f}")


def check_deskew(checks, group, even, odd, deskew, lanes=range(LANES)):
    # the run the sweep's rule takes on the model's noiseless eyes
    for lane in lanes:
        runs = error_free_runs(group.open_codes(lane, even[lane], odd[lane]))
        run = kept_run(runs, MIN_EYE_CODES)
        if not checks.expect(run, f"lane {lane}, both slicers, deskew sweep: the model has no eye in range {runs}"):
            continue
        checks.expect(abs(deskew[lane] - sum(run) / 2) <= CENTRE_TOLERANCE,
                      f"lane {lane}, both slicers, deskew sweep: code {deskew[lane]} is not within "
                      f"{CENTRE_TOLERANCE} codes of the centre of {run}, the first run at least three quarters "
                      f"as wide as the widest of {runs}")


def start_stream(bench, words=user_words):
    # started before training ends, so that every word the group accepts is logged
    received, accepted = [], []
    task = cocotb.start_soon(bench.stream_words(words, received, accepted))
    return task, received, accepted


async def check_group_words(checks, bench, stream, count=DATA_WORDS):
    """Check that whole group words arrive in order, every lane from the same transmit word."""
    task, received, accepted = stream
    await Timer((count + 40) * WORD_PS, "ps")
    task.cancel()
    compare_streams(checks, accepted, received, "data", complete=True, in_flight=IN_FLIGHT)


def compare_streams(checks, accepted, received, step, complete=False, in_flight=0):
    if not checks.expect(len(received) >= 8, f"all lanes, {step}: only {len(received)} valid words arrived"):
        return
    sent = {value: index for _, index, value in accepted}
    by_lane = [{(word >> (16 * lane)) & 0xFFFF: index for _, index, word in accepted} for lane in range(LANES)]
    indices = []
    for position, (_, value) in enumerate(received):
        if value in sent:
            indices.append(sent[value])
            continue

        # name the lanes that disagree with the transmit word most lanes carry
        carried = [by_lane[lane].get((value >> (16 * lane)) & 0xFFFF) for lane in range(LANES)]
        known = [index for index in carried if index is not None]
        group = max(set(known), key=known.count) if known else None
        lanes = {lane: carried[lane] for lane in range(LANES) if carried[lane] != group}
        checks.expect(False, f"lanes {sorted(lanes)}, {step}: received group word {position} mixes transmit words "
                             f"{lanes} into word {group} (None: no transmit word)")
        return
    gaps = [(a, b) for a, b in zip(indices, indices[1:]) if b != a + 1]
    checks.expect(not gaps, f"all lanes, {step}: words out of order or lost, index pairs {gaps[:4]}")
    if complete:
        expected = [index for _, index, _ in accepted]
        missing = sorted(set(expected[:len(expected) - in_flight]) - set(indices))
        checks.expect(not missing, f"all lanes, {step}: accepted words never delivered {missing[:8]}")


async def codes_and_slips(bench):
    even, odd, deskew, clock = await bench.codes()
    slips = [await bench.read_field("Slip", lane) for lane in range(LANES)]
    return even, odd, deskew, clock, slips


# cases

@cocotb.test()
async def test_normal_training(dut):
    checks = Checks("normal training")
    group, bench = await started(dut, 101)
    stream = start_stream(bench)
    status = await bench.wait_status(TRAINING_WORDS)
    if checks.expect(status.done and not status.failed, f"training: {status.describe()}"):
        even, odd, deskew, clock = await bench.codes()
        check_search(checks, group, even, odd, clock)
        check_deskew(checks, group, even, odd, deskew)
        await check_group_words(checks, bench, stream)
    checks.finish()


@cocotb.test()
async def test_trim_out_of_range(dut):
    checks = Checks("slicer offset beyond the trim range")
    parameters = case_parameters()
    lane = 5
    probe = Group(parameters, 102)
    overrides = {lane: {"offsets": (offset_for_trip(probe, CODES + 14), probe.lanes[lane].offsets[1])}}
    group, bench = await started(dut, 102, overrides=overrides)
    status = await bench.wait_status(4000, poll_words=64, until=lambda s: s.failed or s.step >= STEP["deskew sweep"])
    flagged = (status.failed and status.reason == REASON_RANGE and status.fail_step == STEP["slicer search"]
               and status.fail_lane == lane and status.fail_slicer == SLICER_EVEN)
    checks.expect(flagged, f"lane {lane}, even slicer, slicer search: trip point at "
                           f"{group.lanes[lane].trip_code('even'):.1f} not flagged out of range ({status.describe()})")
    write_figures("test_trim_out_of_range", {"unreachable_trim_flagged": int(flagged)})
    checks.finish()


@cocotb.test()
async def test_clock_trim_out_of_range(dut):
    checks = Checks("clock slicer offset beyond the trim range")
    probe = Group(case_parameters(), 103)
    group, bench = await started(dut, 103, clock_offset=offset_for_trip(probe, -12))
    status = await bench.wait_status(3000, poll_words=64, until=lambda s: s.failed or s.step >= STEP["slicer search"])
    flagged = (status.failed and status.reason == REASON_RANGE and status.fail_step == STEP["clock reference"]
               and status.fail_lane == LANE_CLOCK and status.fail_slicer == SLICER_CLOCK)
    checks.expect(flagged, f"clock lane, clock slicer, clock reference search: trip point at "
                           f"{group.clock.trip_code():.1f} not flagged out of range ({status.describe()})")
    write_figures("test_clock_trim_out_of_range", {"unreachable_trim_flagged": int(flagged)})
    checks.finish()


@cocotb.test()
async def test_no_eye_in_sweep(dut):
    checks = Checks("no error-free run in the deskew sweep")
    lane = 9
    group, bench = await started(dut, 104, overrides={lane: {"crosstalk_rms": 0.4}})
    status = await bench.wait_status(TRAINING_WORDS)
    checks.expect(status.failed and status.reason == REASON_NO_EYE and status.fail_step == STEP["deskew sweep"]
                  and status.fail_lane == lane,
                  f"lane {lane}, both slicers, deskew sweep: closed eye not flagged ({status.describe()})")
    checks.finish()


@cocotb.test()
async def test_trip_between_codes(dut):
    checks = Checks("trip point between codes 39 and 40")
    probe = Group(case_parameters(), 105)
    offset = offset_for_trip(probe, 39.5)
    overrides = {lane: {"offsets": (offset, offset)} for lane in range(LANES)}
    group, bench = await started(dut, 105, overrides=overrides)
    status = await bench.wait_status(4000, poll_words=64, until=lambda s: s.failed or s.step >= STEP["deskew sweep"])
    if checks.expect(not status.failed and status.step >= STEP["deskew sweep"], f"slicer search: {status.describe()}"):
        even, odd, _, clock = await bench.codes()
        for lane in range(LANES):
            for slicer, codes in (("even", even), ("odd", odd)):
                checks.expect(codes[lane] in (39, 40), f"lane {lane}, {slicer} slicer, slicer search: code "
                                                       f"{codes[lane]}, trip point at 39.5 (stale words counted)")
    checks.finish()


@cocotb.test()
async def test_threshold_on_a_code(dut):
    checks = Checks("comparator that decides differently on two visits")
    probe = Group(case_parameters(), 106)
    trips = (1, 62, 20, 45)

    # trip points exactly on codes, so the slicer decides each visit of that code by noise alone
    overrides = {lane: {"offsets": (offset_for_trip(probe, trips[lane % 4]),
                                    offset_for_trip(probe, trips[(lane + 1) % 4]))} for lane in range(LANES)}
    group, bench = await started(dut, 106, overrides=overrides, clock_offset=offset_for_trip(probe, 62))
    status = await bench.wait_status(4000, poll_words=64, until=lambda s: s.failed or s.step >= STEP["deskew sweep"])
    checks.expect(not status.failed, f"slicer search: a trip point inside the range was flagged ({status.describe()})")
    if not status.failed:
        even, odd, _, clock = await bench.codes()
        check_search(checks, group, even, odd, clock)
    checks.finish()


@cocotb.test()
async def test_lane_phases(dut):
    checks = Checks("PRBS7 phase of every lane in the deskew sweep")
    group, bench = await started(dut, 107)
    status = await bench.wait_status(4000, poll_words=64, until=lambda s: s.failed or s.step >= STEP["deskew sweep"])
    if checks.expect(status.step == STEP["deskew sweep"] and not status.failed,
                     f"deskew sweep: not reached ({status.describe()})"):
        await Timer(64 * WORD_PS, "ps")

        # every lane's last two periods of transmitted bits, all at data level
        slots = 2 * PERIOD
        driven = group.driver[-slots:]
        if checks.expect(bool(np.all(driven == DATA)), "all lanes, deskew sweep: the drivers left data level"):
            phases = []
            for lane in range(LANES):
                try:
                    phases.append(prbs7_phase(group.bits[lane, -slots:]))
                except MeasurementError as error:
                    checks.expect(False, f"lane {lane}, deskew sweep: {error}")
            if len(phases) == LANES:
                apart = [min((b - a) % PERIOD, (a - b) % PERIOD) for a, b in zip(phases, phases[1:])]
                checks.expect(len(set(phases)) == LANES, f"all lanes, deskew sweep: phases {phases} repeat")
                checks.expect(min(apart) >= WORD_BITS, f"all lanes, deskew sweep: neighbouring lanes' phases {phases} "
                                                        f"lie {min(apart)} bits apart, less than a word")
    checks.finish()


async def phase_sweep(dut, corner, seed):
    """Skews over one UI on a corner's line, sixteen at a training; a lane with no eye is retrained once without it."""
    checks = Checks(f"starting phase swept over one UI on the {corner} line")
    line = read_lines()[corner]
    parameters = corner_parameters(read_figures(FIGURES), line)
    skews = sweep_skews(parameters.ui)
    trained, no_eye, codes_off, ps_off = [], [], [], []
    for half in range(2):
        pending = skews[half::2]
        for attempt in range(2):
            # lanes whose skew found no eye take the first skew again and are not counted
            lanes = [skew for skew in pending if skew not in no_eye]
            closed = []
            if not lanes:
                break
            chosen = lanes + [lanes[0]] * (LANES - len(lanes))
            group, bench = await started(dut, seed + 2 * half + attempt, parameters=parameters,
                                         overrides={lane: {"skew": skew} for lane, skew in enumerate(chosen)})
            stream = start_stream(bench)
            status = await bench.wait_status(TRAINING_WORDS)
            if status.done and not status.failed:
                even, odd, deskew, _ = await bench.codes()
                for lane, skew in enumerate(lanes):
                    def open_at(codes, lane=lane):
                        return group.open_codes(lane, even[lane], odd[lane], codes)
                    centres = eye_centres(open_at, MIN_EYE_CODES)
                    if not checks.expect(centres, f"skew {skew * 1e12:.2f} ps, deskew sweep: trained to code "
                                                  f"{deskew[lane]} where the model has no eye"):
                        continue
                    centre = min(centres, key=lambda centre: abs(deskew[lane] - centre))
                    trained.append(skew)
                    codes_off.append(abs(deskew[lane] - centre))
                    ps_off.append(abs(float(group.sample_delays(lane, 0, deskew[lane])
                                            - group.sample_delays(lane, 0, centre))))
                    checks.expect(ps_off[-1] <= CENTRE_STEPS * line.largest_step,
                                  f"skew {skew * 1e12:.2f} ps, deskew sweep: code {deskew[lane]} lies "
                                  f"{ps_off[-1] * 1e12:.2f} ps from the eye centre at {centre:.2f}")
                await check_group_words(checks, bench, stream)
            else:
                stream[0].cancel()
                widest = bench.widest_runs()
                closed = [lanes[lane] for lane in range(len(lanes)) if widest[lane] < MIN_EYE_CODES]
                checks.expect(False, f"skews {[round(skew * 1e12, 2) for skew in closed]} ps: training "
                                     f"{status.describe()}")
                no_eye += closed
            bench.stop()
            if not closed:
                break

    figures = {"skews": len(skews), "trained": len(trained), "no_eye": len(no_eye),
               "no_eye_skews_ps": [round(skew * 1e12, 2) for skew in sorted(no_eye)]}
    if trained:
        figures.update(worst_centre_codes=max(codes_off), worst_centre_ps=max(ps_off) * 1e12)
    write_figures(f"test_phase_sweep_{corner}", figures)
    checks.expect(len(trained) == len(skews), f"{len(skews) - len(trained)} of {len(skews)} skews did not train")
    checks.finish()


@cocotb.test()
async def test_phase_sweep_tt(dut):
    await phase_sweep(dut, "tt", 120)


@cocotb.test()
async def test_phase_sweep_ss(dut):
    await phase_sweep(dut, "ss", 124)


@cocotb.test()
async def test_phase_sweep_ff(dut):
    await phase_sweep(dut, "ff", 128)


@cocotb.test()
async def test_unequal_eyes(dut):
    checks = Checks("deskew sweep over eyes of unequal width")
    group = Group(with_delays(case_parameters(), read_section_line()), 118)
    bench = Bench(dut, group)
    await bench.start()
    stream = start_stream(bench)
    status = await bench.wait_status(TRAINING_WORDS)
    even, odd, deskew, _ = await bench.codes()
    if checks.expect(status.done and not status.failed, f"training: {status.describe()}, deskew codes {deskew}"):
        for lane in range(LANES):
            runs = error_free_runs(group.open_codes(lane, even[lane], odd[lane]))
            run = kept_run(runs, MIN_EYE_CODES)
            widths = [last - first + 1 for first, last in runs]
            if not checks.expect(run and run != runs[0] and run[1] - run[0] + 1 < max(widths),
                                 f"lane {lane}: runs {runs} do not put the kept run between a narrower first run and "
                                 f"a wider one, so the case does not test what it names"):
                continue
            checks.expect(abs(deskew[lane] - sum(run) / 2) <= 1.5,
                          f"lane {lane}, both slicers, deskew sweep: code {deskew[lane]}, but the first run at least "
                          f"three quarters of the widest is {run} of {runs}")
        await check_group_words(checks, bench, stream)
    checks.finish()


async def kept_run_case(dut, case, seed):
    """Train on a line whose first three runs have the widths the case names; every lane is alike."""
    line = read_run_lines()[case]
    widths = list(line.runs)
    checks = Checks(f"deskew sweep over runs of {', '.join(map(str, widths))} codes")
    figures = read_figures(FIGURES)
    edges = first_order_parameters(dict(figures, time_constant=time_constant_for_eye(figures, line.eye)))
    group, bench = await started(dut, seed, overrides={lane: {"skew": 0.0} for lane in range(LANES)},
                                 parameter_offsets=range(LANES), parameters=with_delays(edges, line.delays))
    stream = start_stream(bench)
    status = await bench.wait_status(TRAINING_WORDS)
    even, odd, deskew, _ = await bench.codes()
    if checks.expect(status.done and not status.failed, f"training: {status.describe()}, deskew codes {deskew}"):
        for lane in range(LANES):
            runs = error_free_runs(group.open_codes(lane, even[lane], odd[lane]))
            found = [last - first + 1 for first, last in runs]
            if not checks.expect(found[:len(widths)] == widths and kept_run(runs, MIN_EYE_CODES) == runs[line.kept],
                                 f"lane {lane}: runs {runs} are not runs of {widths} codes with run {line.kept} kept, "
                                 f"so the case does not test what it names"):
                continue
            run = runs[line.kept]
            checks.expect(abs(deskew[lane] - sum(run) / 2) <= 1.5,
                          f"lane {lane}, both slicers, deskew sweep: code {deskew[lane]}, but the first run at least "
                          f"three quarters of the widest is {run} of {runs}")
        await check_group_words(checks, bench, stream)
    checks.finish()


@cocotb.test()
async def test_runs_16_19_21(dut):
    await kept_run_case(dut, "runs_16_19_21", 119)


@cocotb.test()
async def test_runs_16_19_24(dut):
    await kept_run_case(dut, "runs_16_19_24", 121)


@cocotb.test()
async def test_sweep_over_five_eyes(dut):
    checks = Checks("deskew sweep over a range of five UI")

    # ck delay 552.9 ps at code 0 and 880.4 ps at code 127, from the ss block simulations, so the sweep holds
    # four to five eyes of nearly equal width
    figures = read_figures(FIGURES)
    figures.update(clock_delay=552.9e-12, clock_delay_code=0, deskew_step=(880.4e-12 - 552.9e-12) / 127)
    group = Group(first_order_parameters(figures), 117)
    bench = Bench(dut, group)
    await bench.start()
    stream = start_stream(bench)
    status = await bench.wait_status(TRAINING_WORDS)
    even, odd, deskew, clock = await bench.codes()
    if checks.expect(status.done and not status.failed, f"training: {status.describe()}, deskew codes {deskew}"):
        check_deskew(checks, group, even, odd, deskew)

        # the read offset absorbs lanes one UI apart, so every lane must sample the same eye
        sampling = [group.lanes[lane].delays[0][deskew[lane]] for lane in range(LANES)]
        earliest = min(sampling)
        apart = [lane for lane in range(LANES) if sampling[lane] - earliest > group.parameters.ui]
        checks.expect(not apart, f"lanes {apart}, both slicers, deskew sweep: sampling more than one UI after the "
                                 f"earliest lane (codes {deskew})")
        await check_group_words(checks, bench, stream)
    checks.finish()


@cocotb.test()
async def test_mixed_slips(dut):
    checks = Checks("slips 0 and 15 in one group")
    parameters = case_parameters()

    # lanes 8 to 15 sample one UI later than lanes 0 to 7, and the divider offset puts both halves on
    # word boundaries that need slips 0 and 15
    overrides = {lane: {"skew": 0.0 if lane < 8 else parameters.ui, "divider_offset": 5} for lane in range(LANES)}
    group, bench = await started(dut, 108, overrides=overrides)
    stream = start_stream(bench)
    status = await bench.wait_status(TRAINING_WORDS)
    if checks.expect(status.done and not status.failed, f"training: {status.describe()}"):
        _, _, _, _, slips = await codes_and_slips(bench)
        checks.expect(0 in slips and 15 in slips, f"all lanes, word alignment: slips {slips} do not mix 0 and 15, "
                                                  f"so the case does not test what it names")
        await check_group_words(checks, bench, stream, count=2 * DATA_WORDS)
    checks.finish()


@cocotb.test()
async def test_idle_and_wake(dut):
    checks = Checks("idle after the last data word, then wake")
    group, bench = await started(dut, 109)
    task, received, accepted = start_stream(bench)
    status = await bench.wait_status(TRAINING_WORDS)
    if not checks.expect(status.done and not status.failed, f"training: {status.describe()}"):
        checks.finish()
    before = await codes_and_slips(bench)
    await Timer(100 * WORD_PS, "ps")
    await bench.write_field("Sleep", 1)
    status = await bench.wait_status(600, poll_words=16, until=lambda s: s.step == STEP["idle"] or s.failed)
    checks.expect(status.step == STEP["idle"] and not status.failed, f"idle entry: {status.describe()}")
    asleep = len(accepted)
    await Timer(40 * WORD_PS, "ps")
    checks.expect(len(accepted) == asleep, f"all lanes, idle: {len(accepted) - asleep} words accepted while idle")
    compare_streams(checks, accepted, received, "idle entry", complete=True)

    await bench.write_field("Sleep", 0)
    status = await bench.wait_status(600, poll_words=16, until=lambda s: s.step == STEP["data"] or s.failed)
    checks.expect(status.step == STEP["data"] and not status.failed, f"wake: {status.describe()}")
    await Timer(DATA_WORDS * WORD_PS, "ps")
    task.cancel()
    compare_streams(checks, accepted, received, "idle and wake", complete=True, in_flight=IN_FLIGHT)
    woken = [entry for entry in received if entry[0] > bench.changes[-1][0]]
    checks.expect(len(woken) >= DATA_WORDS // 2, f"all lanes, wake: only {len(woken)} words after wake")
    after = await codes_and_slips(bench)
    checks.expect(after == before, "all lanes, wake: codes or slips changed between idle and wake (retrained)")
    check_hold_order(checks, bench, group)
    checks.finish()


def check_hold_order(checks, bench, group):
    # hold must rise before the drivers turn off, and fall only after they are on and the receiver settled
    def first(name, value, after=0):
        for time, values in bench.changes:
            if time > after and values[name] == value:
                return time
        return None

    trained = first("tx_mid_o", 0)
    hold_on = first("hold_o", 1, trained or 0)
    off = [first(name, 0, trained or 0) for name in ("tx_oe_o", "clock_oe_o")]
    if not checks.expect(None not in (trained, hold_on, *off), "idle entry: hold or driver changes not seen"):
        return
    checks.expect(hold_on < min(off), f"idle entry: hold rose at {hold_on} ps, after a driver turned off at "
                                      f"{min(off)} ps")
    on = [first(name, 1, max(off)) for name in ("tx_oe_o", "clock_oe_o")]
    standby_off = first("stby_o", 0, max(off))
    hold_off = first("hold_o", 0, max(off))
    if not checks.expect(None not in (*on, standby_off, hold_off), "wake: hold, standby or driver changes not seen"):
        return
    settle_ps = group.parameters.settle_time * 1e12
    checks.expect(hold_off > max(on) and hold_off - standby_off >= settle_ps,
                  f"wake: hold fell at {hold_off} ps, drivers on at {max(on)} ps, standby off at {standby_off} ps, "
                  f"settling {settle_ps:.0f} ps")


async def expect_timeout(checks, bench, step, trigger=None, limit_words=400):
    """Stall the sequencer in a step and move its time-out counter near the end; the time-out must end training.

    Every step but the lock wait and the marker search moves on a word count alone, so a stimulus cannot stall it;
    the word counter is held instead, and the time-out counter is started 40 words before its limit.
    """
    sequencer = bench.top.u_sequencer
    try:
        count, timer = sequencer.count_q, sequencer.step_count_q
    except AttributeError as error:
        raise BenchError(f"sequencer registers for the time-out case not found: {error}") from None
    if trigger is not None:
        count.value = Force(0)
        await trigger()
    status = await bench.wait_status(TRAINING_WORDS, poll_words=16, until=lambda s: s.step == STEP[step] or s.failed)
    if not checks.expect(status.step == STEP[step] and not status.failed, f"{step}: not reached ({status.describe()})"):
        count.value = Release()
        return status
    count.value = Force(0)
    await Timer(4 * WORD_PS, "ps")
    timer.value = bench.timeouts[step] - 40
    status = await bench.wait_status(limit_words, poll_words=16, until=lambda s: s.failed)
    count.value = Release()
    checks.expect(status.failed and status.reason == REASON_TIMEOUT and status.fail_step == STEP[step],
                  f"{step}: stalled step did not end in a time-out ({status.describe()})")
    return status


async def nothing():
    pass


@cocotb.test()
async def test_timeouts_training_steps(dut):
    checks = Checks("time-out of every training step")
    group, bench = await started(dut, 110)
    await expect_timeout(checks, bench, "bias", trigger=nothing)
    for step in ("clock reference", "slicer search", "deskew sweep"):
        await bench.write_field("Train", 1)
        await expect_timeout(checks, bench, step)
    checks.finish()


@cocotb.test()
async def test_timeout_dead_lane(dut):
    checks = Checks("time-out of the slicer search on a lane with no word clock")
    lane = 7
    group, bench = await started(dut, 111)
    bench.dead.add(lane)
    status = await bench.wait_status(3000, poll_words=64, until=lambda s: s.failed or s.step >= STEP["deskew sweep"])
    checks.expect(status.failed and status.reason == REASON_TIMEOUT and status.fail_step == STEP["slicer search"]
                  and status.fail_lane == lane,
                  f"lane {lane}, both slicers, slicer search: dead lane did not time out ({status.describe()})")
    checks.finish()


@cocotb.test()
async def test_timeout_alignment(dut):
    checks = Checks("time-out of word alignment")
    lane = 11
    group, bench = await started(dut, 112)
    status = await bench.wait_status(TRAINING_WORDS, poll_words=64,
                                     until=lambda s: s.failed or s.step >= STEP["deskew sweep"])
    if checks.expect(status.step == STEP["deskew sweep"] and not status.failed,
                     f"deskew sweep: not reached ({status.describe()})"):
        # a lane that never finds the marker, held from the sweep on so that the whole alignment step sees it
        try:
            found = bench.top.g_lane[lane].u_rx_align.marker_found_o
        except (AttributeError, IndexError) as error:
            raise BenchError(f"lane {lane}'s marker output not found: {error}") from None
        found.value = Force(0)
        status = await bench.wait_status(TRAINING_WORDS, until=lambda s: s.failed or s.done)
        found.value = Release()
        checks.expect(status.failed and status.reason == REASON_TIMEOUT and status.fail_step == STEP["word alignment"]
                      and status.fail_lane == lane,
                      f"lane {lane}, both slicers, word alignment: no marker did not time out ({status.describe()})")
    checks.finish()


@cocotb.test()
async def test_timeout_idle_entry(dut):
    checks = Checks("time-out of idle entry")
    group, bench = await started(dut, 113)
    status = await bench.wait_status(TRAINING_WORDS)
    if checks.expect(status.done and not status.failed, f"training: {status.describe()}"):
        async def sleep():
            await bench.write_field("Sleep", 1)
        await expect_timeout(checks, bench, "idle entry", trigger=sleep)
    checks.finish()


@cocotb.test()
async def test_timeout_wake(dut):
    checks = Checks("time-out of wake")
    group, bench = await started(dut, 116)
    status = await bench.wait_status(TRAINING_WORDS)
    if checks.expect(status.done and not status.failed, f"training: {status.describe()}"):
        await bench.write_field("Sleep", 1)
        status = await bench.wait_status(600, poll_words=16, until=lambda s: s.step == STEP["idle"] or s.failed)
        if checks.expect(status.step == STEP["idle"], f"idle entry: {status.describe()}"):
            async def wake():
                await bench.write_field("Sleep", 0)
            await expect_timeout(checks, bench, "wake", trigger=wake)
    checks.finish()


def observed_codes(dut):
    # the code and deskew outputs in the bench's observe vector, above the eight control bits
    width = 6 * LANES * 2 + 6 + 7 * LANES
    return (value_of(dut.observe, "observe") >> 8) & ((1 << width) - 1)


@cocotb.test()
async def test_register_refusals(dut):
    checks = Checks("out-of-range register writes")
    probe = Group(case_parameters(), 114)

    # training stops early on a clock trip point beyond the range, so no code moves during the case
    group, bench = await started(dut, 114, clock_offset=offset_for_trip(probe, -12))
    status = await bench.wait_status(3000, poll_words=64, until=lambda s: s.failed)
    checks.expect(status.failed, f"setup: training did not stop ({status.describe()})")
    addresses = sorted({address for field in bench.fields.values() for address in field.addresses()})
    for field in bench.fields.values():
        if field.access != "rw" or field.maximum == (1 << field.width) - 1 and field.minimum == 0:
            continue
        for value in sorted({field.maximum + 1, (1 << field.width) - 1} | ({field.minimum - 1} if field.minimum else set())):
            for lane in sorted({0, field.count - 1}):
                await bench.write_field("Clear", 1)
                before = {address: await bench.read_register(address) for address in addresses}
                outputs = observed_codes(dut)
                address = field.address + lane
                data = (before[address] & ~field.mask()) | (value << field.offset)
                await bench.write_register(address, data)
                after = {address: await bench.read_register(address) for address in addresses}
                status = await bench.status()
                refused = bench.fields["Refused"]
                moved = [hex(a) for a in addresses
                         if (before[a] ^ after[a]) & ~(refused.mask() if a == refused.address else 0)]
                checks.expect(status.refused, f"{lane_name(lane) if field.count > 1 else 'group'}, register "
                                              f"{field.name} = {value}: write not flagged as refused")
                checks.expect(not moved, f"{field.name} = {value}: registers {moved} moved on a refused write")
                checks.expect(observed_codes(dut) == outputs,
                              f"{field.name} = {value}: a code output moved on a refused write")
    checks.finish()


@cocotb.test()
async def test_reset_outputs(dut):
    checks = Checks("outputs after reset")
    group = Group(case_parameters(), 115)
    bench = Bench(dut, group)
    dut.rst_ni.value = 0
    dut.run_clocks.value = 1
    for name in ("reg_we_i", "reg_re_i", "reg_addr_i", "reg_wdata_i", "tx_data_i", "clock_static_i",
                 "rx_word_clk_i"):
        getattr(dut, name).value = 0
    for lane in range(LANES):
        bench.lane_words[lane].value = 0
    await Timer(4 * WORD_PS, "ps")
    during = bench.unknown_output_bits()
    dut.rst_ni.value = 1
    await Timer(4 * WORD_PS, "ps")
    after = bench.unknown_output_bits()
    unknown = max(during, after)
    write_figures("test_reset_outputs", {"reset_unknown_outputs": unknown})
    checks.expect(unknown == 0, f"reset: {during} output bits X or Z in reset, {after} after release")
    checks.finish()


@cocotb.test()
async def test_deskew_lines(dut):
    checks = Checks("deskew switch lines")
    probe = Group(case_parameters(), 114)

    # training stops early on a clock trip point beyond the range, so the bus sets every deskew code
    group, bench = await started(dut, 114, clock_offset=offset_for_trip(probe, -12))
    status = await bench.wait_status(3000, poll_words=64, until=lambda s: s.failed)
    checks.expect(status.failed, f"setup: training did not stop ({status.describe()})")
    width = len(deskew_nodes())
    for first in range(0, 128, LANES):
        for lane in range(LANES):
            await bench.write_field("Deskew", first + lane, lane)
        await Timer(WORD_PS, "ps")
        lines = split(value_of(dut.deskew_lines_o, "deskew_lines_o"), width, LANES)
        for lane in range(LANES):
            code = first + lane
            expected = sum(level << index for index, level in enumerate(deskew_levels(code)))
            checks.expect(lines[lane] == expected, f"{lane_name(lane)}, deskew code {code}: switch lines "
                                                   f"{lines[lane]:09x}, the deck drives {expected:09x}")
    checks.finish()
