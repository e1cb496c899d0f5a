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


GROUPS = 15


def group_reach(group):
    # time from entering the line to leaving a thermometer group, group 15 nearest the input
    return 20e-12 + 15e-12 * (GROUPS + 1 - group)


def sweep_segments(codes, binary=1.5 * PERIOD, wait=20e-12, first=3 * PERIOD):
    segments = [deskew.Segment(codes[0], 0.0, first, PERIOD)]
    for index, code in enumerate(codes[1:], 1):
        group = codes[index + 1] // 8 if index + 1 < len(codes) and codes[index + 1] % 8 == 0 else 0
        length = binary + (group_reach(group) + wait if group else 0.0)
        segments.append(deskew.Segment(code, segments[-1].end, segments[-1].end + length, 30e-12, group))
    return segments


def sweep_edges(segments, delay_of, reach=10e-12):
    """Edges through a line whose binary loads are passed reach after entry and group g group_reach(g) after."""
    entered = np.arange(50e-12, segments[-1].end, PERIOD / 2)
    changes = [segment.start for segment in segments[1:]]

    def code_at(time):
        for segment in segments:
            if segment.start <= time < segment.end:
                return segment.code
        return segments[-1].code

    left = []
    for time in entered:
        delay = delay_of(code_at(time))
        # a change while the edge is on the binary nodes, or on a group that the change switches in,
        # gives a delay that is neither code's
        if any(time < change < time + reach for change in changes):
            delay += 7e-12
        for segment in segments:
            if segment.group and time < segment.end < time + group_reach(segment.group):
                delay += 13e-12
        left.append(time + delay)
    binary_done = entered + reach
    group_done = {group: entered + group_reach(group) for group in range(1, GROUPS + 1)}
    return entered, np.array(left), binary_done, group_done


def delay_of(code):
    return 300e-12 + 1.5e-12 * code + (2e-12 if code >= 8 else 0)


def test_code_delays_known_answer():
    codes = list(range(4, 19))
    segments = sweep_segments(codes)
    found = deskew.code_delays(*sweep_edges(segments, delay_of), segments, "test")
    assert np.allclose(found, [delay_of(code) for code in codes], atol=1e-15)
    assert [segment.group for segment in segments if segment.group] == [1, 2]


def test_code_delays_skips_an_edge_in_a_group_that_is_switched_in():
    codes = list(range(4, 10))
    segments = sweep_segments(codes, wait=-group_reach(1) + 62.5e-12)
    # the last edge of code 7 is still on group 1 when it is switched in
    with pytest.raises(MeasurementError, match="at code 7 alone"):
        deskew.code_delays(*sweep_edges(segments, delay_of), segments, "test")


def test_code_delays_refuses_short_segment():
    codes = list(range(4, 10))
    segments = sweep_segments(codes, binary=40e-12)
    with pytest.raises(MeasurementError, match="alone"):
        deskew.code_delays(*sweep_edges(segments, delay_of), segments, "test")


def test_code_delays_refuses_garbled_probes():
    codes = list(range(4, 10))
    segments = sweep_segments(codes)
    entered, left, binary_done, group_done = sweep_edges(segments, delay_of)
    with pytest.raises(MeasurementError, match="edges at the binary loads"):
        deskew.code_delays(entered, left, binary_done[:3], group_done, segments, "test")
    with pytest.raises(MeasurementError, match="outside"):
        deskew.code_delays(entered, left, binary_done + 1e-9, group_done, segments, "test")
    with pytest.raises(MeasurementError, match="no probe"):
        deskew.code_delays(entered, left, binary_done, {}, segments, "test")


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


def test_spans_cover_every_code_once_from_thermometer_boundaries():
    bench = load_bench("deskew")
    parts = bench.spans()
    assert [code for part in parts for code in part] == list(range(128))
    assert all(part[0] % 8 == 0 for part in parts)


def test_sweep_plan_steps_at_one_clock_phase():
    bench = load_bench("deskew")
    for part in bench.spans():
        segments, stop = bench.sweep_plan(part)
        assert [segment.code for segment in segments] == part
        changes = np.array([segment.start for segment in segments[1:]])
        # every step is LEAD before a source edge, so the same edges follow it
        phase = (changes + bench.LEAD - bench.CLOCK_START - bench.SOURCE_EDGE / 2) % bench.UI
        assert np.allclose(np.minimum(phase, bench.UI - phase), 0, atol=1e-15)
        assert [segment.group for segment in segments if segment.group] == \
            [code // 8 for code in part[1:] if code % 8 == 0]
        assert stop >= segments[-1].end + bench.TAIL * (1 - 1e-12)
        # one or two edges are left out after a thermometer step, so the falling edge comes first at even codes
        for segment in segments[1:]:
            skipped = (segment.settle - bench.SETTLE) / bench.UI
            assert skipped == pytest.approx(round(skipped))
            assert round(skipped) in ((1, 2) if segment.code % 8 == 0 else (0,))
            first = round((segment.start + segment.settle - bench.SETTLE + bench.LEAD - bench.CLOCK_START
                           - bench.SOURCE_EDGE / 2) / bench.UI)
            assert first % 2 == (1 if segment.code % 2 == 0 else 0)


def test_sweep_plan_refuses_a_start_below_a_step():
    bench = load_bench("deskew")
    with pytest.raises(MeasurementError):
        bench.sweep_plan([7, 8, 9])
