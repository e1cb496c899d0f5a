import json

import numpy as np
import pytest

from overtia import MeasurementError
from overtia.lanes import (CYCLE_BITS, LANES, Group, crossing_time, error_free_runs, first_order_parameters,
                           read_figures)
from overtia.prbs import prbs7

from conftest import ROOT

FIGURES = ROOT / "tests" / "cases" / "logic_tt.json"
READ_DELAY = 125e-12
CYCLE = 500e-12


def parameters(**changes):
    figures = read_figures(FIGURES)
    figures.update(changes)
    return first_order_parameters(figures)


def trip_offset(group, trip):
    parameters = group.parameters
    return parameters.mid_level - (trip - parameters.code_reference) * parameters.replica_step


def run(group, bits, cycles, codes=(24, 26, 60), mid=False, start=0.0, changes=None):
    """Drive every lane with the same serial bits; returns the words of every lane and the launch order."""
    words = []
    for cycle in range(cycles):
        edge = start + cycle * CYCLE
        even, odd, deskew = (changes or {}).get(cycle, codes) if changes else codes
        group.control(edge + READ_DELAY, False, False, True, [even] * LANES, [odd] * LANES, 31, [deskew] * LANES)
        byte = int(np.dot(bits[CYCLE_BITS * cycle:CYCLE_BITS * (cycle + 1)], 1 << np.arange(CYCLE_BITS)))
        group.drive(edge, sum(byte << (CYCLE_BITS * lane) for lane in range(LANES)), mid, True, True, False, True)
        words += group.receive()
    return words


def lane_bits(words, lane):
    # decided bits of one lane with the slot that was at the slicer for each
    decided, slots = [], []
    for index, _, word, last in words:
        if index == lane:
            decided += [(word >> bit) & 1 for bit in range(16)]
            slots += list(range(last - 15, last + 1))
    return np.array(decided), np.array(slots)


def quiet(seed=1, **changes):
    group = Group(parameters(noise_rms=0.0, **changes), seed)
    offsets = (trip_offset(group, 24), trip_offset(group, 26))
    return Group(group.parameters, seed, overrides={lane: {"offsets": offsets, "skew": 0.0} for lane in range(LANES)})


def open_code(group):
    runs = error_free_runs(group.open_codes(0, 24, 26))
    first, last = max(runs, key=lambda run: run[1] - run[0])
    return (first + last) // 2


def test_clean_lane_decides_the_sent_bits():
    group = quiet()
    bits = prbs7(127 * 8)
    words = run(group, bits, 120, codes=(24, 26, open_code(group)))
    decided, slots = lane_bits(words, 3)

    # the first words are decided while the front end settles from standby
    settled = slots > 64
    assert settled.sum() > 500
    assert np.array_equal(decided[settled], bits[slots[settled]])


def test_closed_phase_makes_errors():
    group = quiet()
    runs = error_free_runs(group.open_codes(0, 24, 26))
    closed = runs[0][0] - 3
    bits = prbs7(127 * 8)
    decided, slots = lane_bits(run(group, bits, 120, codes=(24, 26, closed)), 3)
    late = slots > 400
    assert np.count_nonzero(decided[late] != bits[slots[late]]) > 10


@pytest.mark.parametrize("offset, level", [(1.0, 0), (-1.0, 1)])
def test_large_offset_flips_every_decision(offset, level):
    group = Group(parameters(noise_rms=0.0), 1, overrides={2: {"offsets": (offset, offset)}})
    bits = prbs7(127 * 8)
    decided, slots = lane_bits(run(group, bits, 60), 2)
    assert len(decided) > 300
    assert np.all(decided[slots > 200] == level)


def test_mid_level_decides_by_code():
    # a code above the trip point decides 1 and a code below it 0, the polarity the search relies on
    group = quiet()
    bits = np.zeros(127 * 8, dtype=np.int8)
    for code, level in ((30, 1), (18, 0)):
        fresh = quiet()
        decided, slots = lane_bits(run(fresh, bits, 40, codes=(code, code, 60), mid=True), 0)
        assert np.all(decided[slots > 200] == level)
    assert group.lanes[0].trip_code("even") == pytest.approx(24.0)
    assert group.clock.trip_code() == pytest.approx(read_figures(FIGURES)["trip_codes"]["clock"])


def test_clock_lane_static_output_follows_its_code():
    group = Group(parameters(noise_rms=0.0), 1)
    group.control(0.0, False, False, False, [0] * LANES, [0] * LANES, 40, [0] * LANES)
    group.drive(0.0, 0, True, True, False, True, True)
    assert group.clock_static(5e-9) == 1
    group.control(6e-9, False, False, False, [0] * LANES, [0] * LANES, 20, [0] * LANES)
    assert group.clock_static(7e-9) == 0
    group.control(8e-9, False, True, False, [0] * LANES, [0] * LANES, 40, [0] * LANES)
    assert group.clock_static(9e-9) == 0


def test_word_clock_follows_the_first_sample():
    group = quiet()
    parameters = group.parameters
    words = run(group, prbs7(127 * 8), 40, codes=(24, 26, 64))
    times = [time for lane, time, _, _ in words if lane == 5]
    assert np.allclose(np.diff(times), 1e-9, atol=1e-15)
    lane = group.lanes[5]

    # the first cycle is still in divider reset, because controls are read after its edge
    first_slot = CYCLE_BITS + 2 * lane.divider_offset
    sample = parameters.serializer_delay + first_slot * parameters.ui + parameters.clock_delay("ck", 64)
    expected = sample + parameters.demux_delay
    assert times[0] == pytest.approx(expected, abs=1e-15)


def test_code_change_reaches_words_after_the_pipeline():
    group = quiet()
    bits = np.zeros(127 * 8, dtype=np.int8)
    changes = {cycle: ((30, 30, 60) if cycle < 30 else (18, 18, 60)) for cycle in range(60)}
    words = run(group, bits, 60, mid=True, changes=changes)
    lane = [(time, word) for index, time, word, _ in words if index == 0]
    change = 30 * CYCLE
    assert any(time > change and word == 0xFFFF for time, word in lane)
    assert all(word == 0 for time, word in lane if time > change + 3e-9)


def test_seed_repeats_and_differs():
    bits = prbs7(127 * 8)
    first = run(Group(parameters(), 7), bits, 30)
    again = run(Group(parameters(), 7), bits, 30)
    other = Group(parameters(), 8)
    assert first == again
    assert other.lanes[0].offsets != Group(parameters(), 7).lanes[0].offsets


def test_first_order_edges_cross_at_the_data_delay():
    p = parameters()
    assert crossing_time(p) == pytest.approx(read_figures(FIGURES)["data_delay"], abs=0.5e-12)
    assert p.replica_step < 0
    figures = read_figures(FIGURES)
    assert p.clock_delay("ck", figures["clock_delay_code"]) == pytest.approx(figures["clock_delay"])
    assert p.clock_delay("ck", 127) - p.clock_delay("ck", 0) == pytest.approx(127 * figures["deskew_step"])


def test_error_free_runs_need_errors_at_both_ends():
    closed, open_ = False, True
    codes = [open_] * 3 + [closed] + [open_] * 5 + [closed] * 2 + [open_] * 4
    assert error_free_runs(codes) == [(4, 8)]


def test_short_demux_delay_is_refused():
    with pytest.raises(MeasurementError, match="demux delay"):
        Group(parameters(demux_delay=0.5e-9), 1)


def test_unknown_override_is_refused():
    with pytest.raises(MeasurementError, match="unknown override"):
        Group(parameters(), 1, overrides={3: {"offset": 0.1}})
    with pytest.raises(MeasurementError, match="outside"):
        Group(parameters(), 1, overrides={16: {"skew": 0.0}})


def test_off_grid_edge_is_refused():
    group = Group(parameters(), 1)
    group.control(0.0, False, False, True, [0] * LANES, [0] * LANES, 0, [0] * LANES)
    group.drive(0.0, 0, False, True, True, False, True)
    with pytest.raises(MeasurementError, match="launch grid"):
        group.drive(0.3e-9, 0, False, True, True, False, True)


def test_codes_out_of_range_are_refused():
    group = Group(parameters(), 1)
    with pytest.raises(MeasurementError, match="deskew codes"):
        group.control(0.0, False, False, True, [0] * LANES, [0] * LANES, 0, [128] * LANES)


def test_missing_and_garbled_figures_fail(tmp_path):
    figures = read_figures(FIGURES)
    del figures["gain"]
    with pytest.raises(MeasurementError, match="missing: gain"):
        first_order_parameters(figures)
    figures = read_figures(FIGURES)
    figures["time_constant"] = "fast"
    with pytest.raises(MeasurementError, match="garbled"):
        first_order_parameters(figures)
    path = tmp_path / "figures.json"
    path.write_text("{not json")
    with pytest.raises(MeasurementError, match="not a figures file"):
        read_figures(path)
    path.write_text(json.dumps({"sources": {}}))
    with pytest.raises(MeasurementError, match="no figures"):
        read_figures(path)
    with pytest.raises(MeasurementError, match="not found"):
        read_figures(tmp_path / "absent.json")


def test_clock_stop_holds_the_divider():
    # two 2 GHz cycles without clock edges delay the word clock by one word and lose no decision
    group = quiet()
    bits = prbs7(127 * 8)
    words = []
    for cycle in range(40):
        edge = cycle * CYCLE
        group.control(edge + READ_DELAY, False, False, True, [24] * LANES, [26] * LANES, 31, [60] * LANES)
        byte = int(np.dot(bits[CYCLE_BITS * cycle:CYCLE_BITS * (cycle + 1)], 1 << np.arange(CYCLE_BITS)))
        running = cycle not in (21, 22)
        group.drive(edge, sum(byte << (CYCLE_BITS * lane) for lane in range(LANES)), False, True, running, False, True)
        words += group.receive()
    times = np.array([time for lane, time, _, _ in words if lane == 0])
    steps = np.round(np.diff(times) * 1e9, 6)
    assert sorted(set(steps)) == [1.0, 2.0]
    assert list(steps).count(2.0) == 1
