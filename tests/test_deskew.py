import numpy as np
import pytest

from overtia import deskew
from overtia.errors import MeasurementError

from conftest import load_bench

PERIOD = deskew.CLOCK_PERIOD


def line(delay_at, stop, half=PERIOD / 2, start=50e-12):
    # input edges every half period, each output edge delayed by the delay in force when it entered
    entered = np.arange(start, stop, half)
    return entered, entered + np.array([delay_at(time) for time in entered])


def test_paired_delays_known_answer():
    source, target = line(lambda time: 300e-12, 3e-9)
    target = target[target < 3e-9]
    entered, left, delays = deskew.paired_delays(source, target, "test")
    assert np.allclose(delays, 300e-12)
    assert np.allclose(left - entered, 300e-12)


def test_paired_delays_refuses_output_before_input():
    source, target = line(lambda time: 300e-12, 3e-9)
    with pytest.raises(MeasurementError, match="before its input"):
        deskew.paired_delays(target, source, "test")


def test_paired_delays_refuses_lost_edge():
    source, target = line(lambda time: 300e-12, 3e-9)
    with pytest.raises(MeasurementError, match="lost or added"):
        deskew.paired_delays(source, np.delete(target, 10), "test")


def test_paired_delays_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        deskew.paired_delays(np.arange(3) * 1e-10, np.arange(5) * 1e-10 + 1e-11, "test")
    with pytest.raises(MeasurementError):
        deskew.paired_delays(np.arange(3) * 1e-10, np.array([]), "test")


def held_segments(codes, hold=3.5 * PERIOD, skip=PERIOD + 30e-12):
    return [deskew.Segment(code, 20e-12 + index * hold, 20e-12 + (index + 1) * hold, skip)
            for index, code in enumerate(codes)]


def held_edges(segments, delay_of, first_late=2.4e-12, drift=0.0, reach=40e-12):
    """Edges through a line whose binary loads are passed reach after entry. The first edge after a change is
    first_late slow, and each later one drift faster than the one before."""
    entered = np.arange(55e-12, segments[-1].end, PERIOD)
    left = []
    for time in entered:
        segment = next((segment for segment in segments if segment.start <= time < segment.end), segments[-1])
        since = int((time - segment.start) // PERIOD)
        delay = delay_of(segment.code) + (first_late if since == 0 else -drift * since)
        # a change while the edge is on the binary loads gives a delay that is neither code's
        if any(time < other.start < time + reach for other in segments):
            delay += 7e-12
        left.append(time + delay)
    return entered, np.array(left), entered + reach


def delay_of(code):
    return 300e-12 + 1.5e-12 * code + (2e-12 if code % 4 == 3 else 0)


def test_held_delays_known_answer():
    codes = list(range(8, 16))
    segments = held_segments(codes)
    found, spread = deskew.held_delays(*held_edges(segments, delay_of), segments, "test")
    assert np.allclose(found, [delay_of(code) for code in codes], rtol=0, atol=1e-16)
    assert spread < 1e-16


def test_held_delays_refuses_a_code_that_has_not_settled():
    segments = held_segments(list(range(8, 12)))
    with pytest.raises(MeasurementError, match="code 8 has not settled"):
        deskew.held_delays(*held_edges(segments, delay_of, drift=0.2e-12), segments, "test")


def test_held_delays_sees_a_slow_first_edge_that_is_not_left_out():
    segments = held_segments(list(range(8, 12)), skip=30e-12)
    with pytest.raises(MeasurementError, match="has not settled, its last edges differ by 2.400 ps"):
        deskew.held_delays(*held_edges(segments, delay_of), segments, "test")


def test_held_delays_refuses_short_segment():
    segments = held_segments(list(range(8, 12)), hold=2 * PERIOD)
    with pytest.raises(MeasurementError, match="2 needed"):
        deskew.held_delays(*held_edges(segments, delay_of), segments, "test")


def test_held_delays_refuses_garbled_probes():
    segments = held_segments(list(range(8, 12)))
    entered, left, binary_done = held_edges(segments, delay_of)
    with pytest.raises(MeasurementError, match="edges at the binary loads"):
        deskew.held_delays(entered, left, binary_done[:3], segments, "test")
    with pytest.raises(MeasurementError, match="outside"):
        deskew.held_delays(entered, left, binary_done + 1e-9, segments, "test")


@pytest.mark.parametrize("delays, largest, at", [([0, 1, 4, 5], 3, 1), ([0, 3, 4, 5], 3, 0), ([0, 1, 2, 5], 3, 2)])
def test_steps_picks_the_largest_wherever_it_is(delays, largest, at):
    found = deskew.steps([10, 11, 12, 13], np.array(delays) * 1e-12, "test")
    assert found.largest == pytest.approx(largest * 1e-12)
    assert found.at == 10 + at
    assert found.range == pytest.approx(5e-12)


def test_steps_counts_a_falling_step():
    found = deskew.steps([0, 1, 2], np.array([0, 4, 1.5]) * 1e-12, "test")
    assert found.largest == pytest.approx(4e-12)
    assert found.smallest == pytest.approx(-2.5e-12)
    found = deskew.steps([0, 1, 2], np.array([0, -4, -3]) * 1e-12, "test")
    assert found.largest == pytest.approx(4e-12)
    assert found.range == pytest.approx(-3e-12)


def test_steps_refuses_garbled_input():
    with pytest.raises(MeasurementError, match="not consecutive"):
        deskew.steps([0, 2, 3], [0, 1e-12, 2e-12], "test")
    with pytest.raises(MeasurementError, match="codes and"):
        deskew.steps([0, 1, 2], [0, 1e-12], "test")
    with pytest.raises(MeasurementError, match="not finite"):
        deskew.steps([0, 1, 2], [0, float("nan"), 2e-12], "test")


def steps_of(delays):
    return deskew.steps([0, 1, 2, 3], np.array(delays) * 1e-12, "test")


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_worst_takes_each_figure_from_the_edge_that_sets_it(order):
    # the rising edge has the larger step, the falling edge the shorter range and the smaller step
    edges = {"rise": steps_of([0, 1, 5, 6]), "fall": steps_of([0, 1, 0.5, 3])}
    largest, at, smallest, shortest = deskew.worst({edge: edges[edge] for edge in order})
    assert largest == pytest.approx(4e-12)
    assert at == 1
    assert smallest == pytest.approx(-0.5e-12)
    assert shortest == pytest.approx(3e-12)


def test_worst_refuses_nothing():
    with pytest.raises(MeasurementError):
        deskew.worst({})


def test_sweep_range_margin_known_answer():
    assert deskew.sweep_range_margin(140e-12, 2e-12) == pytest.approx(11e-12)
    assert deskew.sweep_range_margin(109.9e-12, 1.31e-12) == pytest.approx(-17.72e-12)


def test_sweep_range_margin_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        deskew.sweep_range_margin(float("nan"), 2e-12)
    with pytest.raises(MeasurementError):
        deskew.sweep_range_margin(140e-12, -1e-12)


def test_phase_and_whole_periods():
    source = np.arange(0, 2e-9, PERIOD)
    target = source + 420e-12
    phase = deskew.phase(source, target, (1e-9, 2e-9))
    assert phase == pytest.approx(420e-12 - 3 * PERIOD)
    assert deskew.whole_periods(phase, 390e-12) == pytest.approx(420e-12)
    assert deskew.whole_periods(phase, 300e-12) == pytest.approx(420e-12 - PERIOD)


def test_phase_refuses_spread_edges():
    source = np.arange(0, 2e-9, PERIOD)
    target = source + 40e-12 + np.resize([0, 30e-12], len(source))
    with pytest.raises(MeasurementError, match="spread"):
        deskew.phase(source, target, (1e-9, 2e-9))


def test_groups_cover_every_code_once_in_thermometer_groups():
    bench = load_bench("deskew")
    parts = bench.groups()
    assert [code for part in parts for code in part] == list(range(128))
    assert all(len({code // 8 for code in part}) == 1 for part in parts)


def test_group_plan_holds_each_code_at_one_clock_phase():
    bench = load_bench("deskew")
    segments, stop = bench.group_plan(list(range(16, 24)))
    assert [segment.code for segment in segments] == list(range(16, 24))
    starts = np.array([segment.start for segment in segments])
    # every code starts LEAD before a source edge and is held for 3.5 periods
    phase = (starts + bench.LEAD - bench.CLOCK_START - bench.SOURCE_EDGE / 2) % bench.UI
    assert np.allclose(np.minimum(phase, bench.UI - phase), 0, atol=1e-15)
    assert np.allclose([segment.end - segment.start for segment in segments], 3.5 * bench.PERIOD)
    assert stop == pytest.approx(segments[-1].end + bench.TAIL)


def test_group_plan_refuses_a_thermometer_change():
    bench = load_bench("deskew")
    with pytest.raises(MeasurementError, match="switches a thermometer group"):
        bench.group_plan([6, 7, 8])


def clock_data(bench, codes, rise_of, fall_of, vdd=0.7, step=0.25e-12, ramp=6e-12):
    """Waveforms at the line's input, output and last binary node, each edge a linear ramp about its time."""
    segments, stop = bench.group_plan(codes)
    time = np.arange(0, stop + step / 2, step)
    start = bench.CLOCK_START + bench.SOURCE_EDGE / 2 + 20e-12
    entered = np.arange(start, stop, bench.UI)
    rising = np.arange(len(entered)) % 2 == 0

    def code_at(at):
        return next((segment.code for segment in segments if segment.start <= at < segment.end), codes[-1])

    delays = np.array([(rise_of if up else fall_of)(code_at(at)) for at, up in zip(entered, rising)])

    def wave(edges):
        level = np.zeros_like(time)
        for at, up in zip(edges, rising):
            part = np.clip((time - at) / ramp + 0.5, 0, 1)
            level = level + (part if up else -part)
        return vdd * level

    return {"time": time, "v(buffered)": wave(entered), "v(delayed)": wave(entered + delays),
            f"v(xdeskew.n{bench.BINARY_NODE})": wave(entered + 30e-12)}


def test_read_group_keeps_the_edges_apart():
    bench = load_bench("deskew")
    codes = list(range(8, 16))

    def rise_of(code):
        return 300e-12 + 2e-12 * code

    def fall_of(code):
        return 310e-12 + 1e-12 * code

    found = bench.read_group(clock_data(bench, codes, rise_of, fall_of), 0.7, codes)
    assert np.allclose(found["rise"][0], [rise_of(code) for code in codes], rtol=0, atol=1e-15)
    assert np.allclose(found["fall"][0], [fall_of(code) for code in codes], rtol=0, atol=1e-15)


def test_read_group_refuses_a_short_run():
    bench = load_bench("deskew")
    codes = list(range(8, 16))
    data = clock_data(bench, codes, lambda code: 300e-12, lambda code: 300e-12)
    cut = data["time"] < data["time"][-1] - 100e-12
    with pytest.raises(MeasurementError, match="ends at"):
        bench.read_group({name: values[cut] for name, values in data.items()}, 0.7, codes)
