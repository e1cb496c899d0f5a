import time as clock

import numpy as np
import pytest

from linkcases import DELAY, HIGH, LOW, SWING, TAU_FALL, TAU_RISE, bump, rc_parameters
from overtia import MeasurementError
from overtia.parameters import UI
from overtia.responses import (crosstalk_peak, crosstalk_waveform, edge_responses, pattern_waveform,
                               resampled_edge)


def settle(delay, tau):
    return np.where(delay > 0, 1.0 - np.exp(-np.clip(delay, 0.0, None) / tau), 0.0)


def test_edge_responses_are_changes_from_the_level_before():
    parameters = rc_parameters()
    delays = np.array([-5e-12, DELAY, DELAY + TAU_RISE, 1e-9])
    rise, fall = edge_responses(parameters, delays)
    assert rise == pytest.approx([0.0, 0.0, SWING * (1 - np.exp(-1)), SWING], abs=1e-5)
    assert fall == pytest.approx([0.0, 0.0, -SWING * (1 - np.exp(-TAU_RISE / TAU_FALL)), -SWING], abs=1e-5)


def test_isolated_one_follows_its_two_edges():
    parameters = rc_parameters()
    times = np.linspace(0, 6 * UI, 200)
    v = pattern_waveform(parameters, [0, 1, 0, 0, 0, 0], times)
    known = LOW + SWING * (settle(times - UI - DELAY, TAU_RISE) - settle(times - 2 * UI - DELAY, TAU_FALL))
    assert v == pytest.approx(known, abs=1e-4)


def test_isolated_zero_uses_the_fall_first():
    parameters = rc_parameters()
    times = np.linspace(0, 6 * UI, 200)
    v = pattern_waveform(parameters, [1, 0, 1, 1], times, start=-UI)
    known = HIGH - SWING * (settle(times - DELAY, TAU_FALL) - settle(times - UI - DELAY, TAU_RISE))
    assert v == pytest.approx(known, abs=1e-4)


def test_steady_patterns_sit_at_the_levels():
    parameters = rc_parameters()
    times = np.linspace(0, 10 * UI, 50)
    assert pattern_waveform(parameters, np.ones(8, dtype=int), times) == pytest.approx(HIGH)
    assert pattern_waveform(parameters, np.zeros(8, dtype=int), times) == pytest.approx(LOW)


def test_lanes_broadcast_with_their_own_starts():
    parameters = rc_parameters()
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, size=(16, 24))
    starts = rng.uniform(-UI, UI, size=16)
    times = rng.uniform(0, 24 * UI, size=(16, 3))
    together = pattern_waveform(parameters, bits, times, start=starts)
    for lane in range(16):
        alone = pattern_waveform(parameters, bits[lane], times[lane], start=starts[lane])
        assert together[lane] == pytest.approx(alone, abs=1e-12)


def test_sixteen_lanes_cost_well_under_a_millisecond():
    parameters = rc_parameters()
    bits = np.random.default_rng(3).integers(0, 2, size=(16, 24))
    times = 8 * UI + np.arange(16) * UI + 50e-12
    costs = []
    for _ in range(30):
        begin = clock.perf_counter()
        pattern_waveform(parameters, bits, times)
        costs.append(clock.perf_counter() - begin)
    assert np.median(costs) < 1e-3


def test_bad_patterns_raise():
    parameters = rc_parameters()
    with pytest.raises(MeasurementError, match="0 or 1"):
        pattern_waveform(parameters, [0, 2, 1], [1e-10])
    with pytest.raises(MeasurementError, match="at least one bit"):
        pattern_waveform(parameters, [], [1e-10])
    with pytest.raises(MeasurementError, match="finite"):
        pattern_waveform(parameters, [0, 1], [np.nan])


def test_resampled_edge_puts_the_launch_at_time_zero():
    time = np.linspace(0, 1e-9, 10001)
    voltage = np.tanh((time - 300e-12) / 20e-12)
    edge = resampled_edge(time, voltage, 250e-12, 1e-12, 200e-12)
    assert len(edge) == 201
    assert edge[50] == pytest.approx(0.0, abs=1e-6)
    assert edge[70] == pytest.approx(np.tanh(1.0), abs=1e-4)


def test_resampled_edge_refuses_short_or_garbled_data():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError, match="outside"):
        resampled_edge(time, np.zeros_like(time), 900e-12, 1e-12, 200e-12)
    with pytest.raises(MeasurementError, match="equal length"):
        resampled_edge(time, np.zeros(10), 0.0, 1e-12, 200e-12)
    with pytest.raises(MeasurementError, match="does not rise"):
        resampled_edge(time[::-1], np.zeros_like(time), 0.0, 1e-12, 200e-12)


def test_parameters_refuse_edges_that_end_on_other_levels():
    with pytest.raises(MeasurementError, match="same two levels"):
        rc_parameters(fall=np.linspace(0.3, LOW, 5001))
    with pytest.raises(MeasurementError, match="end above"):
        rc_parameters(rise=np.linspace(HIGH, LOW, 5001))


def crosstalk(left_rise, left_fall, right_rise, right_fall):
    return rc_parameters(crosstalk={"left_rise": bump(left_rise), "left_fall": bump(left_fall),
                                    "right_rise": bump(right_rise), "right_fall": bump(right_fall)})


@pytest.mark.parametrize("heights, peak", [
    ((4e-3, -1e-3, 2e-3, -1.5e-3), 6e-3),
    ((1e-3, -4e-3, 1.5e-3, -2e-3), 6e-3),
    ((4e-3, -1e-3, -1e-3, 2e-3), 6e-3),
])
def test_crosstalk_peak_is_the_worse_direction(heights, peak):
    # each bump lasts 30 ps, so at its apex only one edge per neighbour is felt
    parameters = crosstalk(*heights)
    apex = DELAY + 15e-12
    assert crosstalk_peak(parameters, [apex, apex + UI])[0] == pytest.approx(peak, rel=1e-3)
    assert crosstalk_peak(parameters, [DELAY + 3 * UI / 4])[0] == pytest.approx(0.0, abs=1e-9)


def test_crosstalk_waveform_adds_both_neighbours():
    parameters = crosstalk(4e-3, -1e-3, 2e-3, -1.5e-3)
    apex = DELAY + 15e-12
    v = crosstalk_waveform(parameters, [0, 1, 0], [1, 1, 0], [UI + apex, 2 * UI + apex])
    assert v == pytest.approx([4e-3, -1e-3 - 1.5e-3], abs=1e-6)


def test_crosstalk_peak_refuses_garbled_phases():
    with pytest.raises(MeasurementError, match="finite"):
        crosstalk_peak(rc_parameters(), [np.nan])
