import numpy as np
import pytest

from overtia import MeasurementError
from overtia.eye import edge_distances, find_bit_start, measure_eye
from overtia.prbs import prbs7

UI = 62.5e-12
T0 = 200e-12
RAMP = 20e-12
JITTER = 10e-12


def eye_waveform(bits, high=0.12, low=-0.08, jitter=JITTER, dip=0.0):
    # linear edges, every other level change early or late by the jitter, a one after a zero lowered by dip
    level = np.where(bits == 1, high, low)
    level[1:][(bits[1:] == 1) & (bits[:-1] == 0)] -= dip
    knots, levels = [0.0], [level[0]]
    for k in range(1, len(bits)):
        if level[k] != level[k - 1]:
            centre = T0 + k * UI + (jitter if k % 2 else -jitter)
            knots += [centre - RAMP / 2, centre + RAMP / 2]
            levels += [level[k - 1], level[k]]
    knots.append(T0 + (len(bits) + 2) * UI)
    levels.append(level[-1])
    time = np.union1d(knots, np.arange(0, knots[-1], 0.1e-12))
    return time, np.interp(time, knots, levels)


@pytest.fixture
def bits():
    return prbs7(127, seed=0x3A)


def test_known_eye_height_and_width(bits):
    time, v = eye_waveform(bits)
    eye = measure_eye(time, v, T0, bits)
    assert eye.height_mv == pytest.approx(200.0, abs=0.01)
    assert eye.width_ui == pytest.approx((UI - 2 * JITTER) / UI, abs=1e-6)
    assert JITTER + RAMP / 2 <= eye.best_phase <= UI - JITTER - RAMP / 2


def test_height_sums_both_levels(bits):
    time, v = eye_waveform(bits, high=0.03, low=-0.12)
    assert measure_eye(time, v, T0, bits).height_mv == pytest.approx(150.0, abs=0.01)


def test_inverted_waveform_is_a_closed_eye(bits):
    time, v = eye_waveform(bits)
    eye = measure_eye(time, -v, T0, bits)
    assert eye.height_mv == pytest.approx(-200.0, abs=0.01)
    assert eye.width_ui == 0


def test_intersymbol_interference_closes_the_eye(bits):
    time, v = eye_waveform(bits, dip=0.25)
    eye = measure_eye(time, v, T0, bits)
    assert eye.height_mv == pytest.approx(-50.0, abs=0.01)
    assert eye.width_ui == 0


def test_narrow_eye(bits):
    time, v = eye_waveform(bits, jitter=30e-12)
    eye = measure_eye(time, v, T0, bits)
    assert eye.height_mv == pytest.approx(25.0, abs=0.01)
    assert eye.width_ui == pytest.approx(2.5 / 62.5, abs=1e-6)


@pytest.mark.parametrize("offset", [-25e-12, 0.0, 25e-12])
def test_bit_start_is_found_from_a_rough_guess(bits, offset):
    time, v = eye_waveform(bits)
    assert find_bit_start(time, v, bits, T0 + offset, 40e-12) == pytest.approx(T0, abs=UI / 64)


def test_misplaced_bit_start_raises(bits):
    time, v = eye_waveform(bits)
    with pytest.raises(MeasurementError, match="slot boundary"):
        measure_eye(time, v, T0 + 25e-12, bits)


@pytest.mark.parametrize("sample, left, right", [
    (UI / 2, 21.25, 21.25),
    (UI / 2 + 5e-12, 26.25, 16.25),
    (UI / 2 - 5e-12, 16.25, 26.25),
    (5e-12, -5.0, 47.5),
    (60e-12, 50.0, -7.5),
])
def test_edge_distances(bits, sample, left, right):
    time, v = eye_waveform(bits)
    eye = measure_eye(time, v, T0, bits)
    distances = edge_distances(sample, eye.opening_mv)
    assert distances == pytest.approx((left, right), abs=1e-6)


def test_edge_distances_of_a_closed_eye_raise(bits):
    time, v = eye_waveform(bits)
    with pytest.raises(MeasurementError, match="closed"):
        edge_distances(UI / 2, measure_eye(time, -v, T0, bits).opening_mv)


def test_eye_refuses_bad_inputs(bits):
    time, v = eye_waveform(bits)
    with pytest.raises(MeasurementError, match="outside"):
        measure_eye(time, v, T0 + 10 * UI, bits)
    with pytest.raises(MeasurementError, match="both"):
        measure_eye(time, v, T0, np.ones(20, dtype=np.uint8))
    with pytest.raises(MeasurementError, match="0 and 1"):
        measure_eye(time, v, T0, bits * 0.7)
