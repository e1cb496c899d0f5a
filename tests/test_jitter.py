import numpy as np
import pytest

from overtia import MeasurementError
from overtia.jitter import (data_delay, edge_margins, jitter_deck, read_jitter, running_neighbours, sampling_delay,
                            sampling_jitter, time_interval_error)
from overtia.prbs import prbs7
from overtia.spice import quiet_neighbours

UI = 62.5e-12
DELAY = 3 * UI + 20e-12


def launches_of(bits, shift=lambda t: 0.0):
    # a launch crossing at every bit boundary where the level changes
    bits = np.asarray(bits)
    boundaries = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    times = boundaries * UI
    return times + np.array([shift(t) for t in times])


def alternating(count=64):
    return np.arange(count) % 2


def even_edges(count, delay=DELAY, shift=lambda t: 0.0):
    times = np.arange(2, count - 4, 2) * UI
    return times + delay + np.array([shift(t) for t in times])


def test_clean_edges_have_no_jitter():
    found = sampling_jitter(even_edges(64), launches_of(alternating()), UI, DELAY)
    assert found.early == pytest.approx(0.0, abs=1e-16)
    assert found.late == pytest.approx(0.0, abs=1e-16)
    assert found.early_edges == found.late_edges == len(even_edges(64))


@pytest.mark.parametrize("early, late", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_single_edges_early_and_late_in_both_orders(early, late):
    edges = even_edges(64)
    edges[5] -= early
    edges[11] += late
    found = sampling_jitter(edges, launches_of(alternating()), UI, DELAY)
    assert found.early == pytest.approx(early, abs=1e-16)
    assert found.late == pytest.approx(late, abs=1e-16)


@pytest.mark.parametrize("index, early", [(19, 2e-12), (20, 0.0)])
def test_a_late_launch_costs_only_the_bit_it_opens(index, early):
    # launch 19 opens bit 20, which an edge samples; launch 20 closes it and opens an odd bit
    launches = launches_of(alternating())
    launches[index] += 2e-12
    found = sampling_jitter(even_edges(64), launches, UI, DELAY)
    assert found.early == pytest.approx(early, abs=1e-16)
    assert found.late == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize("lag, amplitude", [(350e-12, 2e-12), (600e-12, 1e-12)])
def test_common_modulation_cancels_slowly_and_doubles_at_half_the_inverse_lag(lag, amplitude):
    bits = prbs7(1200)
    for frequency, expected in ((1 / (200 * lag), 0.0), (1 / (2 * lag), 2 * amplitude)):
        def modulation(t):
            return amplitude * np.sin(2 * np.pi * frequency * t)

        # the sampling edge left the transmitter lag before the bit it samples
        edges = even_edges(len(bits), shift=lambda t: modulation(t - lag))
        found = sampling_jitter(edges, launches_of(bits, modulation), UI, DELAY)
        tolerance = 0.25 * amplitude
        assert found.early == pytest.approx(expected, abs=tolerance)
        assert found.late == pytest.approx(expected, abs=tolerance)


def test_sampling_jitter_refuses_garbled_input():
    launches = launches_of(alternating())
    edges = even_edges(64)
    with pytest.raises(MeasurementError, match="rise"):
        sampling_jitter(edges[::-1], launches, UI, DELAY)
    with pytest.raises(MeasurementError, match="finite"):
        sampling_jitter(np.append(edges, np.nan), launches, UI, DELAY)
    with pytest.raises(MeasurementError, match="launches"):
        sampling_jitter(edges, launches[:1], UI, DELAY)
    with pytest.raises(MeasurementError, match="at least"):
        sampling_jitter(edges[:4], launches, UI, DELAY)
    with pytest.raises(MeasurementError, match="half a UI"):
        wild = edges.copy()
        wild[3] += 0.4 * UI
        wild[9] -= 0.4 * UI
        sampling_jitter(wild, launches, UI, DELAY)


def test_data_delay_finds_the_whole_ui():
    bits = prbs7(300)
    launches = launches_of(bits)
    delay = 4 * UI + 13e-12
    assert data_delay(launches, launches + delay, UI) == pytest.approx(delay, abs=1e-16)
    with pytest.raises(MeasurementError, match="match"):
        data_delay(launches, np.sort(np.random.default_rng(1).uniform(0, 300 * UI, len(launches))), UI)


def test_sampling_delay_adds_the_place_in_the_bit():
    bits = prbs7(300)
    launches = launches_of(bits)
    arrivals = launches + 2 * UI + 5e-12
    edges = np.arange(10, 280, 2) * UI + 2 * UI + 5e-12 + 30e-12
    assert sampling_delay(edges, launches, arrivals, UI) == pytest.approx(2 * UI + 35e-12, abs=1e-15)


def test_time_interval_error_of_a_known_wander():
    count = np.arange(200)
    edges = 100e-12 + count * 2 * UI + 1.5e-12 * np.sin(2 * np.pi * count / 25)
    assert np.ptp(time_interval_error(edges, 2 * UI)) == pytest.approx(3e-12, rel=0.02)
    assert np.ptp(time_interval_error(100e-12 + count * 2 * UI, 2 * UI)) < 1e-18
    with pytest.raises(MeasurementError):
        time_interval_error(edges[:3], 2 * UI)


def test_every_quiet_neighbour_is_driven():
    path = "Xdriver data_d mid oe data_pad vdd 0 tx_driver\n" + quiet_neighbours("data") + quiet_neighbours("clock")
    driven = running_neighbours(path, 0.7)
    for name in ("data_left", "data_right", "clock_left", "clock_right"):
        assert f"r{name}_in {name}_in 0 50" not in driven
        assert f"r{name}_source {name}_bits {name}_in 50" in driven
        assert f"r{name}_out {name}_out 0 50" in driven
    with pytest.raises(MeasurementError, match="clock_right"):
        running_neighbours(path.replace("rclock_right_in clock_right_in 0 50\n", ""), 0.7)


class Setup:
    vdd = 0.7

    def includes(self):
        return ".include cells\n"


def test_deck_runs_both_serializers_on_the_shared_clock():
    path = "Xfront data_in\n" + quiet_neighbours("data") + quiet_neighbours("clock")
    deck = jitter_deck(Setup(), "* codes\n", path, lambda analyses: "\n".join(analyses) + "\n.end\n", 64)
    assert "Xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rb_tx tx_ck4 tx_ck4b tx_ck2 tx_ck2b data_d" in deck
    assert "Xclock_serializer run ck8 ck8b tx_ck4 tx_ck4b clock_d" in deck
    assert "rck8 ck8_src ck8 50" in deck
    assert deck.count("_source ") == 4
    assert "vcode_deskew_t8 deskew_t8_src 0 0.7" in deck and "vcode_deskew_t9 deskew_t9_src 0 0\n" in deck
    assert "vcode_deskew_code0 deskew_code0_src 0 0\n" in deck and "vcode_deskew_code0b deskew_code0b_src 0 0.7" in deck
    assert "tran 2p" in deck


def ramp(time, crossings, levels, edge=10e-12):
    # piecewise-linear waveform through the given crossings, from levels[0] to levels[1] and back
    low, high = levels
    v = np.full(len(time), low)
    level = low
    for at in crossings:
        target = high if level == low else low
        v = np.where(time >= at - edge / 2, np.interp(time, [at - edge / 2, at + edge / 2], [level, target]), v)
        level = target
    return v


def synthetic_run(early=0.0, late=0.0):
    time = np.arange(0, 9e-9, 0.05e-12)
    bits = prbs7(150)
    launches = launches_of(bits) + 100e-12
    arrivals = launches + 2 * UI + 7e-12
    ck = np.arange(0, 70) * 2 * UI + 100e-12 + 2 * UI + 7e-12 + 31e-12
    ck = ck[ck < 8.8e-9]
    ck[30] -= early
    ck[40] += late
    ckb = ck + UI
    data = {"time": time, "v(data_d)": ramp(time, launches, (0.0, 0.7)),
            "v(ck)": ramp(time, np.sort(np.concatenate([ck, ck + UI])), (0.0, 0.7)),
            "v(ckb)": ramp(time, np.sort(np.concatenate([ckb, ckb + UI])), (0.0, 0.7)),
            "v(evenn)": np.zeros(len(time)), "v(oddn)": np.zeros(len(time))}
    data["v(evenp)"] = data["v(oddp)"] = ramp(time, arrivals, (-0.3, 0.3))
    return data


@pytest.mark.parametrize("early, late", [(2e-12, 0.5e-12), (0.5e-12, 2e-12)])
def test_read_jitter_of_a_known_run(early, late):
    found = read_jitter(synthetic_run(early, late), 0.7)
    assert found.early == pytest.approx(early, abs=0.02e-12)
    assert found.late == pytest.approx(late, abs=0.02e-12)
    assert found.delays["ck"] == pytest.approx(2 * UI + 38e-12, abs=0.5e-12)


def test_read_jitter_refuses_a_missing_node():
    data = synthetic_run()
    del data["v(ckb)"]
    with pytest.raises(MeasurementError, match="v\\(ckb\\)"):
        read_jitter(data, 0.7)


@pytest.mark.parametrize("early, late", [(4e-12, 1e-12), (1e-12, 4e-12)])
def test_edge_margins_take_the_worst_of_each_side(early, late):
    arrivals = np.arange(1, 60) * UI
    edges = np.arange(2, 58, 2) * UI + UI / 2
    edges[4] = 10 * UI + early
    edges[9] = 20 * UI - late
    assert edge_margins(edges, arrivals) == pytest.approx((early, late), abs=1e-18)


def test_edge_margins_skip_bits_without_a_crossing():
    # a run of equal bits leaves the edge in its middle with no crossing of its own on either side
    arrivals = np.delete(np.arange(1, 60) * UI, [19, 20, 21])
    edges = np.arange(2, 58, 2) * UI + 20e-12
    assert edge_margins(edges, arrivals) == pytest.approx((20e-12, UI - 20e-12), abs=1e-18)
    with pytest.raises(MeasurementError, match="at least"):
        edge_margins(edges[:3], arrivals)


def test_model_deck_drives_the_delay_path_neighbours():
    from overtia import blocks

    deck = blocks.jitter_deck(Setup(), None, {"even": 30, "odd": 31, "clock": 32})
    assert deck.count("_source ") == 4
    for name in ("data_left", "data_right", "clock_left", "clock_right"):
        assert f"r{name}_in {name}_in 0 50" not in deck
    assert "Xslicer_even evenp evenn ck" in deck and "Xdiv4 ck ckb rb ck4 ck4b" in deck
    assert "write jitter.raw" in deck


def test_model_deck_takes_the_lane_mismatch(tmp_path):
    from conftest import load_bench
    from overtia import blocks, mismatch

    lane = load_bench("lane")
    bench = lane.Bench("tt", None, tmp_path / "lane")
    values = lane.mismatch_table(bench)
    deck = blocks.jitter_deck(bench, values, {"even": 30, "odd": 31, "clock": 32})
    block = tmp_path / "jitter_block.sp"
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    block.write_text(".subckt jitter_block\n" + "\n".join(instances) + "\n.ends\n")
    files = bench.subcircuit_files() + [bench.channel, block]
    expected = mismatch.check_block_against_lane(lane.SEED, files, "slice", "jitter_block",
                                                  blocks.DELAY_PREFIXES | blocks.SERIALIZER_PREFIXES,
                                                  lane_instance="xslice", block_instance="")
    written = [line for line in deck.splitlines() if line.startswith("alter @")]
    assert sorted(written) == sorted(expected)
    assert any("xserializer." in line for line in written) and any("xclock_serializer." in line for line in written)
