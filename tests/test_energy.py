import numpy as np
import pytest

from overtia import MeasurementError
from overtia.energy import CLOCK_GROUPS, DATA_GROUPS, average_power_mw, lane_energy

# uneven steps so that a plain mean of the samples would differ from the integral
TIME = np.sort(np.concatenate([np.linspace(0, 10e-9, 50), np.linspace(4e-9, 5e-9, 400)]))
VDD = np.full_like(TIME, 0.7)


def test_constant_current():
    current = np.full_like(TIME, -2e-3)
    assert average_power_mw(TIME, VDD, current, 1e-9, 9e-9) == pytest.approx(1.4, rel=1e-12)


def test_ramp_current_integrates_over_the_window_only():
    current = -1e-3 * TIME / 10e-9
    # mean of a ramp from 0.2 mA to 0.6 mA is 0.4 mA
    assert average_power_mw(TIME, VDD, current, 2e-9, 6e-9) == pytest.approx(0.7 * 0.4, rel=1e-9)
    # window edges off the time grid
    assert average_power_mw(TIME, VDD, current, 2.03e-9, 6.01e-9) == pytest.approx(
        0.7 * 0.5 * (0.203 + 0.601), rel=1e-9)


def test_power_follows_the_voltage():
    current = np.full_like(TIME, -1e-3)
    voltage = np.where(TIME < 5e-9, 0.6, 0.8)
    assert average_power_mw(TIME, voltage, current, 1e-9, 9e-9) == pytest.approx(0.7, rel=0.01)
    assert average_power_mw(TIME, voltage, current, 1e-9, 4e-9) == pytest.approx(0.6, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (6e-9, 2e-9)])
def test_window_outside_the_data_raises(start, stop):
    with pytest.raises(MeasurementError):
        average_power_mw(TIME, VDD, np.full_like(TIME, -1e-3), start, stop)


def supplies(milliamps):
    return {group: (VDD, np.full_like(TIME, -current * 1e-3)) for group, current in milliamps.items()}


def test_lane_energy_counts_a_sixteenth_of_the_clock_lane():
    milliamps = {group: 1.0 for group in DATA_GROUPS}
    milliamps.update(clock_driver=16.0, clock_receiver=32.0)
    result = lane_energy(TIME, supplies(milliamps), 1e-9, 9e-9)
    assert result.power_mw["clock_receiver"] == pytest.approx(22.4)
    assert result.lane_power_mw == pytest.approx(0.7 * (len(DATA_GROUPS) + 3))
    assert result.energy_pj_per_bit == pytest.approx(0.7 * 10 / 16, rel=1e-9)


def test_energy_from_a_bit_count():
    milliamps = {group: 0.0 for group in DATA_GROUPS + CLOCK_GROUPS}
    milliamps["driver"] = 2.0
    # 1.4 mW over 8 ns is 11.2 pJ, spread over 100 bits
    result = lane_energy(TIME, supplies(milliamps), 1e-9, 9e-9, bits=100)
    assert result.energy_pj_per_bit == pytest.approx(0.112, rel=1e-9)


def test_missing_or_unknown_group_raises():
    milliamps = {group: 1.0 for group in DATA_GROUPS + CLOCK_GROUPS}
    del milliamps["slicers"]
    with pytest.raises(MeasurementError, match="missing: slicers"):
        lane_energy(TIME, supplies(milliamps), 1e-9, 9e-9)
    milliamps.update(slicers=1.0, spare=1.0)
    with pytest.raises(MeasurementError, match="unknown"):
        lane_energy(TIME, supplies(milliamps), 1e-9, 9e-9)


def test_reversed_source_raises():
    milliamps = {group: 1.0 for group in DATA_GROUPS + CLOCK_GROUPS}
    milliamps["bias"] = -0.2
    with pytest.raises(MeasurementError, match="bias"):
        lane_energy(TIME, supplies(milliamps), 1e-9, 9e-9)
