import numpy as np
import pytest

from overtia import MeasurementError
from overtia.eye import edge_distances, find_bit_start, measure_eye, open_regions
from overtia.prbs import prbs7

UI = 62.5e-12
T0 = 200e-12
RAMP = 20e-12
JITTER = 10e-12


def eye_waveform(bits, high=0.12, low=-0.08, jitter=JITTER, dip=0.0, ramp=RAMP):
    # linear edges, every other level change early or late by the jitter, a one after a zero lowered by dip
    level = np.where(bits == 1, high, low)
    level[1:][(bits[1:] == 1) & (bits[:-1] == 0)] -= dip
    knots, levels = [0.0], [level[0]]
    for k in range(1, len(bits)):
        if level[k] != level[k - 1]:
            centre = T0 + k * UI + (jitter if k % 2 else -jitter)
            knots += [centre - ramp / 2, centre + ramp / 2]
            levels += [level[k - 1], level[k]]
    knots.append(T0 + (len(bits) + 2) * UI)
    levels.append(level[-1])
    time = np.union1d(knots, np.arange(0, knots[-1], 0.1e-12))
    return time, np.interp(time, knots, levels)


@pytest.fixture
def bits():
    return prbs7(127, seed=0x3A)


def test_known_eye_height_and_width(bits):
    # levels +120 and -80 mV, so a 20 ps ramp crosses zero 2 ps before its centre rising and 2 ps after falling
    time, v = eye_waveform(bits)
    eye = measure_eye(time, v, T0, bits)
    assert eye.height_mv == pytest.approx(200.0, abs=0.01)
    assert eye.width_ui == pytest.approx((UI - 2 * (JITTER + 2e-12)) / UI, abs=1e-5)
    assert JITTER + RAMP / 2 <= eye.best_phase <= UI - JITTER - RAMP / 2
    assert eye.sample_phase == pytest.approx(UI / 2, abs=0.01e-12)
    assert (eye.margin_high_mv, eye.margin_low_mv) == pytest.approx((120.0, 80.0), abs=0.01)


def test_symmetric_levels_give_the_inner_width(bits):
    time, v = eye_waveform(bits, high=0.1, low=-0.1)
    assert measure_eye(time, v, T0, bits).width_ui == pytest.approx((UI - 2 * JITTER) / UI, abs=1e-5)


@pytest.mark.parametrize("high, low, limit", [(0.12, -0.08, "zeros"), (0.08, -0.12, "ones")])
def test_width_at_an_off_centre_threshold(bits, high, low, limit):
    # the level nearer the threshold limits the eye at both ends, and the margins swap with the levels
    time, v = eye_waveform(bits, high=high, low=low)
    eye = measure_eye(time, v, T0, bits)
    assert eye.width_ui == pytest.approx((UI - 2 * (JITTER + 2e-12)) / UI, abs=1e-5)
    assert (eye.margin_high_mv, eye.margin_low_mv) == pytest.approx((high * 1e3, -low * 1e3), abs=0.01)
    nearer = "ones" if eye.margin_high_mv < eye.margin_low_mv else "zeros"
    assert nearer == ("zeros" if limit == "zeros" else "ones")


def test_threshold_moves_the_margins(bits):
    time, v = eye_waveform(bits)
    eye = measure_eye(time, v, T0, bits, threshold=0.04)
    assert (eye.margin_high_mv, eye.margin_low_mv) == pytest.approx((80.0, 120.0), abs=0.01)
    assert eye.width_ui == pytest.approx((UI - 2 * (JITTER + 2e-12)) / UI, abs=1e-5)
    assert eye.height_mv == pytest.approx(200.0, abs=0.01)


def test_wide_open_eye(bits):
    time, v = eye_waveform(bits, jitter=0.0, ramp=2e-12)
    eye = measure_eye(time, v, T0, bits)
    assert eye.width_ui == pytest.approx((UI - 0.4e-12) / UI, abs=1e-5)
    assert (eye.margin_left_ps, eye.margin_right_ps) == pytest.approx((31.05, 31.05), abs=0.01)
    assert find_bit_start(time, v, bits, T0 + 20e-12, 40e-12) == pytest.approx(T0, abs=UI / 256)


@pytest.mark.parametrize("sample, left, right", [(2e-12, 1.8, 60.3), (61e-12, 60.8, 1.3)])
def test_wide_open_eye_sampled_near_an_edge(bits, sample, left, right):
    # the eye at the threshold runs from 0.2 ps after the bit start to 0.2 ps before the next one, and the
    # start is found from a guess 1 ns away, as in the lane bench
    stream = np.concatenate([bits, bits])
    compared = stream[16:16 + len(bits)]
    time, v = eye_waveform(stream, jitter=0.0, ramp=2e-12)
    start = find_bit_start(time, v, compared, T0 + 16 * UI + 1e-9, 1e-9)
    assert start == pytest.approx(T0 + 16 * UI, abs=UI / 256)
    eye = measure_eye(time, v, start, compared, sample_phase=sample)
    assert eye.width_ui == pytest.approx((UI - 0.4e-12) / UI, abs=1e-5)
    assert (eye.margin_left_ps, eye.margin_right_ps) == pytest.approx((left, right), abs=0.01)
    assert (eye.margin_high_mv, eye.margin_low_mv) == pytest.approx((120.0, 80.0), abs=0.01)
    assert eye.height_mv == pytest.approx(200.0, abs=0.01)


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


def test_narrow_eye_missed_by_the_threshold(bits):
    time, v = eye_waveform(bits, jitter=30e-12)
    eye = measure_eye(time, v, T0, bits)
    assert eye.height_mv == pytest.approx(25.0, abs=0.01)
    assert eye.width_ui == 0


def test_narrow_eye_at_its_own_threshold(bits):
    time, v = eye_waveform(bits, high=0.1, low=-0.1, jitter=30e-12)
    assert measure_eye(time, v, T0, bits).width_ui == pytest.approx(2.5 / 62.5, abs=1e-5)


@pytest.mark.parametrize("offset", [-25e-12, 0.0, 25e-12])
def test_bit_start_is_found_from_a_rough_guess(bits, offset):
    time, v = eye_waveform(bits)
    assert find_bit_start(time, v, bits, T0 + offset, 40e-12) == pytest.approx(T0, abs=UI / 64)


def test_bit_start_off_by_under_half_a_ui_gives_the_same_eye(bits):
    time, v = eye_waveform(bits)
    exact = measure_eye(time, v, T0, bits)
    late = measure_eye(time, v, T0 + 25e-12, bits)
    assert (late.height_mv, late.width_ui) == pytest.approx((exact.height_mv, exact.width_ui), abs=1e-3)
    assert late.sample_phase == pytest.approx(exact.sample_phase - 25e-12, abs=0.01e-12)


def test_misplaced_bit_start_raises(bits):
    time, v = eye_waveform(bits)
    with pytest.raises(MeasurementError, match="slot boundary"):
        measure_eye(time, v, T0 + 0.85 * UI, bits)


def test_open_regions_refuse_an_open_end():
    with pytest.raises(MeasurementError, match="slot boundary"):
        open_regions(np.arange(4.0), np.array([-1.0, 1.0, 1.0, 1.0]))


@pytest.mark.parametrize("sample, left, right", [
    (UI / 2, 19.25, 19.25),
    (UI / 2 + 5e-12, 24.25, 14.25),
    (UI / 2 - 5e-12, 14.25, 24.25),
    (5e-12, -7.0, 45.5),
    (60e-12, 48.0, -9.5),
])
def test_edge_distances(bits, sample, left, right):
    # edges at the threshold lie 12 ps inside each end of the slot
    time, v = eye_waveform(bits)
    eye = measure_eye(time, v, T0, bits)
    assert edge_distances(sample, eye) == pytest.approx((left, right), abs=1e-3)


def test_sampling_phase_sets_the_margins(bits):
    time, v = eye_waveform(bits)
    eye = measure_eye(time, v, T0, bits, sample_phase=15e-12)
    assert (eye.margin_left_ps, eye.margin_right_ps) == pytest.approx((3.0, 35.5), abs=1e-3)
    # late edges centred 10 ps in are three quarters through their ramps at 15 ps
    assert (eye.margin_high_mv, eye.margin_low_mv) == pytest.approx((70.0, 30.0), abs=0.01)


def test_edge_distances_of_a_closed_eye_raise(bits):
    time, v = eye_waveform(bits)
    with pytest.raises(MeasurementError, match="closed"):
        edge_distances(UI / 2, measure_eye(time, -v, T0, bits))


def test_eye_refuses_bad_inputs(bits):
    time, v = eye_waveform(bits)
    with pytest.raises(MeasurementError, match="outside"):
        measure_eye(time, v, T0 + 10 * UI, bits)
    with pytest.raises(MeasurementError, match="both"):
        measure_eye(time, v, T0, np.ones(20, dtype=np.uint8))
    with pytest.raises(MeasurementError, match="0 and 1"):
        measure_eye(time, v, T0, bits * 0.7)
