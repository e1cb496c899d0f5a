import numpy as np
import pytest

from conftest import load_bench
from overtia import mismatch

capture = load_bench("capture")
lane = load_bench("lane")

SEED = 2
VDD = 0.7
STEP = 0.1e-12


class Levels:
    common_mode = 0.53
    large = 0.42


CONDITION = capture.Condition("code4_short", 4, 58e-12, 131e-12, 3e-12, -2e-12, 12e-12)


@pytest.fixture(scope="module")
def stimulus():
    return capture.Stimulus(CONDITION, Levels, VDD)


def clock_pair(highs, periods, rise_offset=3e-12, fall_offset=-2e-12, edge=10e-12, start=50e-12):
    # ck with the given highs and periods, ckb following its edges by fixed offsets, linear 10-90% edges
    rises = start + np.concatenate([[0.0], np.cumsum(periods)])
    falls = rises[:-1] + np.asarray(highs)
    time = np.arange(0.0, rises[-1] + 100e-12, STEP)
    ramp = edge / 0.8

    def square(up, down, first):
        events = sorted([(at, VDD) for at in up] + [(at, 0.0) for at in down])
        points, level = [(0.0, first)], first
        for at, target in events:
            points += [(at - ramp / 2, level), (at + ramp / 2, target)]
            level = target
        points.append((time[-1], level))
        return np.interp(time, *zip(*points))

    ck = square(rises, falls, 0.0)
    ckb = square(falls + rise_offset, rises + fall_offset, VDD)
    return time, ck, ckb


def window(time):
    return (40e-12, time[-1] - 60e-12)


def test_clock_extremes_read_known_highs_and_periods():
    highs = [60e-12, 55e-12, 72e-12, 63e-12, 60e-12]
    periods = [125e-12, 133e-12, 116e-12, 125e-12, 125e-12]
    time, ck, ckb = clock_pair(highs, periods)
    found = capture.clock_extremes(time, ck, ckb, VDD, window(time))
    assert found.high_min == pytest.approx(55e-12, abs=0.05e-12)
    assert found.high_max == pytest.approx(72e-12, abs=0.05e-12)
    assert found.period_min == pytest.approx(116e-12, abs=0.05e-12)
    assert found.period_max == pytest.approx(133e-12, abs=0.05e-12)
    assert found.rise_offset == pytest.approx(3e-12, abs=0.05e-12)
    assert found.fall_offset == pytest.approx(-2e-12, abs=0.05e-12)
    assert found.edge == pytest.approx(10e-12, abs=0.2e-12)
    # ckb high runs from its rise after ck falls to its fall before the next ck rise
    assert found.ckb_high_min == pytest.approx(min(p - h for h, p in zip(highs, periods)) - 5e-12, abs=0.05e-12)


def test_clock_extremes_in_both_orders():
    highs = [55e-12, 60e-12, 60e-12, 72e-12, 60e-12]
    periods = [116e-12, 125e-12, 125e-12, 133e-12, 125e-12]
    forward = capture.clock_extremes(*clock_pair(highs, periods), VDD, window(clock_pair(highs, periods)[0]))
    time, ck, ckb = clock_pair(highs[::-1], periods[::-1])
    backward = capture.clock_extremes(time, ck, ckb, VDD, window(time))
    for found in (forward, backward):
        assert (found.high_min, found.high_max) == pytest.approx((55e-12, 72e-12), abs=0.05e-12)
        assert (found.period_min, found.period_max) == pytest.approx((116e-12, 133e-12), abs=0.05e-12)


def test_clock_extremes_reject_a_missing_or_garbled_clock():
    time, ck, ckb = clock_pair([60e-12] * 4, [125e-12] * 4)
    with pytest.raises(capture.CaptureError, match="missing"):
        capture.clock_extremes(time, ck, None, VDD, window(time))
    garbled = ck.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(capture.CaptureError, match="not finite"):
        capture.clock_extremes(time, garbled, ckb, VDD, window(time))
    with pytest.raises(capture.CaptureError, match="rising ck"):
        capture.clock_extremes(time, np.zeros_like(ck), ckb, VDD, window(time))
    with pytest.raises(capture.CaptureError, match="shape"):
        capture.clock_extremes(time, ck[:-1], ckb, VDD, window(time))


def test_clock_extremes_reject_a_clock_at_the_wrong_rate():
    time, ck, ckb = clock_pair([120e-12] * 4, [250e-12] * 4)
    with pytest.raises(capture.CaptureError, match="8 GHz"):
        capture.clock_extremes(time, ck, ckb, VDD, window(time))


def test_conditions_pair_each_high_with_the_opposite_period():
    measured = capture.ClockExtremes(55e-12, 72e-12, 116e-12, 133e-12, 50e-12, 70e-12, 3e-12, -2e-12, 11e-12, 47)
    found = {condition.name: condition for condition in capture.conditions({4: measured, 122: measured})}
    assert sorted(found) == ["code122_long", "code122_short", "code4_long", "code4_short"]
    assert (found["code4_short"].high, found["code4_short"].period) == (55e-12, 133e-12)
    assert (found["code122_long"].high, found["code122_long"].period) == (72e-12, 116e-12)
    assert found["code4_long"].spacing == pytest.approx(75e-12)


def test_deskew_codes_bound_the_sweep_choice():
    # centre of the lowest and highest error-free runs of eight codes with an error code at each end
    low, high = capture.DESKEW_CODES
    assert low == 1 + (8 - 1) // 2
    assert high == (126 - 8 + 1) + (8 - 1) // 2


def pulse_edges(text, stop):
    # mid-level crossings of an ngspice pulse(v1 v2 td tr tf pw per)
    fields = text.split("pulse(")[1].split(")")[0].split()
    v1, v2, delay, rise, fall, width, period = map(float, fields)
    starts = delay + period * np.arange(int(stop / period) + 1)
    return starts + rise / 2, starts + rise + width + fall / 2, v1, v2


def test_bench_clocks_reproduce_the_condition(stimulus):
    lines = stimulus.clocks().splitlines()
    ck_rises, ck_falls, low, high = pulse_edges(lines[0], 2e-9)
    assert (low, high) == (0, VDD)
    assert np.allclose(ck_falls - ck_rises, CONDITION.high, atol=1e-16)
    assert np.allclose(np.diff(ck_rises), CONDITION.period, atol=1e-16)
    ckb_falls, ckb_rises, low, high = pulse_edges(lines[2], 2e-9)
    assert (low, high) == (VDD, 0)
    assert np.allclose(ckb_falls - ck_rises, CONDITION.fall_offset, atol=1e-16)
    assert np.allclose(ckb_rises - ck_falls, CONDITION.rise_offset, atol=1e-16)
    assert lines[1].split()[-1] == str(capture.CLOCK_RESISTANCE) and lines[3].startswith("rckb ckb_src ckb")


def test_stimulus_refuses_a_ckb_outside_the_period():
    wrong = capture.Condition("bad", 4, 130e-12, 125e-12, 3e-12, -2e-12, 12e-12)
    with pytest.raises(capture.CaptureError, match="outside"):
        capture.Stimulus(wrong, Levels, VDD)


def test_blocks_alternate_with_their_complement(stimulus):
    start = capture.PREAMBLE_BITS
    blocks = stimulus.bits[start:].reshape(capture.SHAPES["full"]["blocks"], capture.BLOCK_BITS)
    for earlier, later in zip(blocks[:-1], blocks[1:]):
        assert np.array_equal(later, 1 - earlier)
    assert 0 < blocks[0].sum() < capture.BLOCK_BITS


def test_overdrive_switches_once_from_the_slicer_row_level(stimulus):
    small = capture.SHAPES["full"]["small_bits"]
    assert capture.SMALL_OVERDRIVE == pytest.approx(0.020)
    assert np.all(stimulus.overdrive[:small] == capture.SMALL_OVERDRIVE)
    assert np.all(stimulus.overdrive[small:] == Levels.large)
    assert stimulus.centres[small - 1] < stimulus.switch < stimulus.centres[small]


def test_bits_are_centred_on_their_own_slicer_clock(stimulus):
    period = CONDITION.period
    ck_rises, _, _, _ = pulse_edges(stimulus.clocks().splitlines()[0], stimulus.stop)
    even = stimulus.centres[0::2]
    assert np.allclose(np.min(np.abs(even[:, None] - ck_rises[None, :]), axis=1), 0, atol=1e-16)
    assert np.allclose(stimulus.centres[1::2] - even, CONDITION.high + CONDITION.rise_offset, atol=1e-16)
    assert np.allclose(np.diff(even), period, atol=1e-16)
    assert stimulus.start > capture.RESET_RELEASE - period / 2
    assert stimulus.stop > stimulus.end + capture.SHAPES["full"]["latency"] - 1e-12


def test_each_slicer_source_changes_half_a_period_from_its_edge(stimulus):
    text = stimulus.sources("odd")
    source, resistor = text.split("\nroddp ")[0], "roddp " + text.split("\nroddp ")[1].split("\n")[0]
    pairs = source.split("pwl(")[1].replace("\n+", " ").replace(")", " ").split()
    times = np.array([float(value) for value in pairs[0::2]])
    ramp = capture.DATA_EDGE / 0.8
    middles = (times[1:-1:2] + times[2:-1:2]) / 2
    odd_edge = capture.FIRST_EDGE + CONDITION.spacing
    # the sources print six digits, so times agree within 10 fs
    assert np.allclose(np.diff(times[1:-1:2]), CONDITION.period, atol=1e-14)
    assert np.allclose(times[2:-1:2] - times[1:-1:2], ramp, atol=1e-14)
    assert np.allclose((middles - odd_edge) % CONDITION.period, CONDITION.period / 2, atol=1e-14)
    assert resistor == f"roddp oddp_src oddp {capture.DATA_RESISTANCE}"


def test_deck_offsets_match_the_lane(stimulus, tmp_path):
    bench = capture.Bench("tt", tmp_path / "capture")
    folder = tmp_path / "seed"
    folder.mkdir()
    alters = capture.seed_alters(bench, SEED, folder)
    deck = capture.capture_deck(bench, stimulus, alters, SEED)

    # the deck's own instances, read back as one subcircuit, against the whole slice's table
    block = tmp_path / "capture_block.sp"
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    block.write_text(".subckt capture_block\n" + "\n".join(instances) + "\n.ends\n")
    slice_bench = lane.Bench("tt", None, tmp_path / "lane")
    files = slice_bench.subcircuit_files() + [block]
    expected = mismatch.check_block_against_lane(SEED, files, "slice", "capture_block", capture.PREFIXES,
                                                  lane_instance="xslice", block_instance="")
    written = [line for line in deck.splitlines() if line.startswith("alter @")]
    assert sorted(written) == sorted(expected)
    assert any("xretime_even." in line for line in written)
    assert len(written) > 800


def test_clock_deck_offsets_match_the_lane(tmp_path):
    bench = capture.Bench("tt", tmp_path / "capture")
    values = capture.lane_table(bench, capture.CLOCK_SEED, tmp_path / "clock")
    deck = capture.clock_deck(bench, values, 32, 0.53)
    block = tmp_path / "clock_block.sp"
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    block.write_text(".subckt clock_block\n" + "\n".join(instances) + "\n.ends\n")
    files = bench.setup.subcircuit_files() + [bench.channel, block]
    expected = mismatch.check_block_against_lane(capture.CLOCK_SEED, files, "slice", "clock_block",
                                                  capture.CLOCK_PREFIXES, lane_instance="xslice",
                                                  block_instance="")
    written = [line for line in deck.splitlines() if line.startswith("alter @")]
    assert sorted(written) == sorted(expected)
    # every slicer input and both bench clocks go through a resistor
    for node in ("evenp", "evenn", "oddp", "oddn", "ck8", "ck8b"):
        assert any(line.startswith("r") and line.split()[2] == node for line in deck.splitlines())
    assert "Xclock_serializer run ck8 ck8b ck4 ck4b clock_d vdd 0 clock_serializer" in deck
    # ck and ckb carry the lane's own loads, and nothing hangs behind div4
    assert deck.count(" tx_driver\n") == 1 and "Xclock_driver clock_d " in deck
    assert [line.split()[0] for line in instances if " ck " in f" {line} " or " ckb " in f" {line} "] == [
        "Xsplit", "Xslicer_even", "Xslicer_odd", "Xretime_even", "Xdiv4"]
    assert not any("lane_ck4" in line for line in instances if not line.startswith("Xdiv4"))
    assert capture.OPTRAN.split()[:4] == ["optran", "0", "0", "0"] and capture.OPTRAN in deck


def test_clock_windows_follow_each_code_step():
    spans = capture.windows()
    assert len(spans) == len(capture.DESKEW_CODES)
    assert spans[0][0] == capture.FIRST_WINDOW
    assert spans[1][0] - spans[0][1] == pytest.approx(capture.CODE_SETTLE)
    assert capture.clock_stop() > spans[-1][1]


def test_front_shape_is_shorter_and_keeps_both_overdrives():
    front = capture.Stimulus(CONDITION, Levels, VDD, "front")
    full = capture.Stimulus(CONDITION, Levels, VDD, "full")
    assert front.stop < full.stop
    for stimulus in (front, full):
        small = stimulus.overdrive == capture.SMALL_OVERDRIVE
        small[:capture.PREAMBLE_BITS] = False
        # both slicers make rising and falling decisions at each overdrive before the window's last bit
        for side in (0, 1):
            for chosen in (small, ~small):
                chosen = chosen.copy()
                chosen[:capture.PREAMBLE_BITS] = False
                bits = stimulus.bits[side::2][chosen[side::2]].astype(int)[:-1]
                changes = np.diff(bits)
                assert np.sum(changes > 0) >= 2 and np.sum(changes < 0) >= 2


def test_front_deck_offsets_match_the_lane(tmp_path):
    bench = capture.Bench("tt", tmp_path / "capture")
    folder = tmp_path / "seed"
    stimulus = capture.Stimulus(CONDITION, Levels, VDD, "front")
    alters = capture.seed_alters(bench, SEED, folder, capture.FRONT_PREFIXES)
    deck = capture.capture_deck(bench, stimulus, alters, SEED)
    block = tmp_path / "front_block.sp"
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    block.write_text(".subckt front_block\n" + "\n".join(instances) + "\n.ends\n")
    files = bench.setup.subcircuit_files() + [block]
    expected = mismatch.check_block_against_lane(SEED, files, "slice", "front_block", capture.FRONT_PREFIXES,
                                                  lane_instance="xslice", block_instance="")
    written = [line for line in deck.splitlines() if line.startswith("alter @")]
    assert sorted(written) == sorted(expected)
    assert " rx_demux8\n" not in deck and deck.count(" rx_demux2\n") == 2
    assert all(f"v({node})" in deck for node in ("qeven", "qodd", "retimed", "ck4b"))


def test_interfaces_watch_both_demux_trees():
    nodes = [node for _, _, data in capture.INTERFACES.values() for node in data]
    for side in ("even", "odd"):
        assert sum(node.startswith(f"xdemux_{side}.a") for node in nodes) == 2
        assert sum(node.startswith(f"xdemux_{side}.b") for node in nodes) == 4
        assert sum(node.startswith(side) for node in nodes) == 8
    assert capture.INTERFACES["retime"][:2] == ("ckb", "rise")
    assert capture.INTERFACES["word"][:2] == ("ck1", "rise")


def square_wave(time, events, first=0.0):
    # level changes at the given times with 4 ps linear edges
    points, level = [(0.0, first)], first
    for at in events:
        points += [(at - 2e-12, level), (at + 2e-12, VDD - level)]
        level = VDD - level
    points.append((time[-1], level))
    return np.interp(time, *zip(*points))


def interface_data(changes, edges):
    time = np.arange(0.0, 1.2e-9, STEP)
    clock = square_wave(time, [at for edge in edges for at in (edge, edge + 30e-12)])
    return {"time": time, "v(ck)": clock, "v(q)": square_wave(time, changes)}


def test_closed_window_reads_setup_and_hold_of_every_change():
    # rising edges at 200, 400, ... ps, the data changes 150 ps after one edge and 30 ps before the next
    edges = 200e-12 * np.arange(1, 6)
    data = interface_data([350e-12, 570e-12, 770e-12], edges)
    found = capture.interface_margins(data, VDD, "ck", "rise", ["q"], 0.1e-9, 1.1e-9, "test", closed=True)
    assert found.setup == pytest.approx(30e-12, abs=0.1e-12)
    assert found.hold == pytest.approx(150e-12, abs=0.1e-12)


def test_closed_window_refuses_a_change_that_no_edge_samples():
    edges = 200e-12 * np.arange(1, 5)
    data = interface_data([350e-12, 570e-12, 870e-12], edges)
    found = capture.interface_margins(data, VDD, "ck", "rise", ["q"], 0.1e-9, 1.1e-9, "test")
    assert found.setup == pytest.approx(30e-12, abs=0.1e-12)
    with pytest.raises(capture.CaptureError, match="no sampling edge"):
        capture.interface_margins(data, VDD, "ck", "rise", ["q"], 0.1e-9, 1.1e-9, "test", closed=True)
    with pytest.raises(capture.CaptureError, match="no sampling edge"):
        capture.interface_margins(interface_data([250e-12, 370e-12, 450e-12], edges), VDD, "ck", "rise", ["q"],
                                  0.1e-9, 0.5e-9, "test", closed=True)


def test_front_window_reaches_past_the_last_bit():
    # the edge after the last change comes within 20 ps of the end of the bits at tt
    front = capture.Stimulus(CONDITION, Levels, VDD, "front")
    assert front.stop - CONDITION.period - front.end >= 100e-12
    assert front.stop - front.end < 0.3e-9
