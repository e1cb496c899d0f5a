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


SETTLES = {"first": PERIOD, "flush": PERIOD, "binary": 60e-12}


def sweep(codes, delay_of, binary=1.5 * PERIOD, flush=7 * PERIOD, first=7 * PERIOD):
    segments = deskew.plan(codes, {"first": first, "flush": flush, "binary": binary}, SETTLES)
    stop = segments[-1].end

    def delay_at(time):
        # an edge in flight across a change takes a delay that is neither code's
        for segment in segments:
            if segment.start <= time < segment.end:
                return delay_of(segment.code)
        return delay_of(codes[-1])

    source, target = line(delay_at, stop + 1e-9)
    # An edge in flight across a binary change takes the new delay, because those loads sit at the end of the
    # line, unless it is leaving just then. Across a thermometer change it takes neither code's delay.
    for index, segment in enumerate(segments[1:], 1):
        crossing = (source < segment.start) & (target > segment.start)
        if segment.flush:
            target[crossing] += 17e-12
        else:
            late = crossing & (target > segment.start + 30e-12)
            target[late] += delay_of(segment.code) - delay_of(segments[index - 1].code)
            target[crossing & ~late] += 17e-12
    return segments, source, target


def test_code_delays_known_answer():
    codes = list(range(6, 19))
    delay_of = lambda code: 300e-12 + 1.5e-12 * code + (2e-12 if code >= 8 else 0)
    segments, source, target = sweep(codes, delay_of)
    found = deskew.code_delays(source, target, segments, "test")
    assert np.allclose(found, [delay_of(code) for code in codes], atol=1e-15)
    assert [segment.flush for segment in segments][:4] == [True, False, True, False]


def test_code_delays_refuses_short_segment():
    codes = list(range(6, 10))
    segments, source, target = sweep(codes, lambda code: 300e-12 + 1.5e-12 * code, flush=2 * PERIOD)
    with pytest.raises(MeasurementError, match="at code 8 alone"):
        deskew.code_delays(source, target, segments, "test")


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


def test_sweep_range_margin_known_answer():
    assert deskew.sweep_range_margin(140e-12, 2e-12) == pytest.approx(11e-12)
    assert deskew.sweep_range_margin(109.9e-12, 1.31e-12) == pytest.approx(-17.72e-12)


def test_sweep_range_margin_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        deskew.sweep_range_margin(float("nan"), 2e-12)
    with pytest.raises(MeasurementError):
        deskew.sweep_range_margin(140e-12, -1e-12)
