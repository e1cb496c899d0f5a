import numpy as np
import pytest

from linkcases import (DELAY, HIGH, LOW, PHASES, SWING, TAU_FALL, TAU_RISE, known_edges, known_one, known_zero,
                       rc_parameters)
from overtia import MeasurementError
from overtia.parameters import UI
from overtia.pda import brute_force_eye, peak_distortion_eye


def test_worst_levels_of_first_order_edges():
    eye = peak_distortion_eye(rc_parameters(), 0.0, PHASES)
    x = PHASES - DELAY
    assert eye.worst_one == pytest.approx(known_one(x), abs=1e-4)
    assert eye.worst_zero == pytest.approx(known_zero(x), abs=1e-4)


def test_height_is_the_inner_opening_at_the_best_phase():
    eye = peak_distortion_eye(rc_parameters(), 0.0, PHASES)
    assert eye.height == pytest.approx(SWING * (1 - np.exp(-UI / TAU_RISE) - np.exp(-UI / TAU_FALL)), abs=1e-4)
    assert eye.best_phase == pytest.approx(DELAY + UI, abs=0.3e-12)


@pytest.mark.parametrize("fraction, nearer", [(0.3, "zeros"), (0.7, "ones")])
def test_width_and_margins_at_an_off_centre_threshold(fraction, nearer):
    threshold = LOW + fraction * SWING
    eye = peak_distortion_eye(rc_parameters(), threshold, PHASES)
    left, right = known_edges(threshold)
    assert eye.width == pytest.approx(right - left, abs=0.02e-12)
    assert eye.sample_phase == pytest.approx((left + right) / 2, abs=0.02e-12)
    assert eye.margin_left == pytest.approx(eye.margin_right, abs=1e-18)
    x = eye.sample_phase - DELAY
    assert eye.margin_high == pytest.approx(known_one(x) - threshold, abs=1e-4)
    assert eye.margin_low == pytest.approx(threshold - known_zero(x), abs=1e-4)
    assert (eye.margin_low < eye.margin_high) == (nearer == "zeros")


def test_swapped_edges_give_another_eye():
    threshold = LOW + 0.3 * SWING
    eye = peak_distortion_eye(rc_parameters(tau_rise=TAU_FALL, tau_fall=TAU_RISE), threshold, PHASES)
    left, right = known_edges(threshold)
    assert abs(eye.width - (right - left)) > 3e-12


def test_given_sample_phase_sets_the_margins_and_edge_distances():
    threshold = LOW + 0.3 * SWING
    left, right = known_edges(threshold)
    eye = peak_distortion_eye(rc_parameters(), threshold, PHASES, sample_phase=left + 5e-12)
    assert eye.margin_left == pytest.approx(5e-12, abs=0.02e-12)
    assert eye.margin_right == pytest.approx(right - left - 5e-12, abs=0.02e-12)
    assert eye.margin_low == pytest.approx(threshold - known_zero(left + 5e-12 - DELAY), abs=1e-4)


def test_closed_eye_has_no_width():
    eye = peak_distortion_eye(rc_parameters(), HIGH + 0.01, PHASES)
    assert eye.width == 0.0
    assert eye.margin_high < 0


def ringing_parameters():
    # unequal ringing edges make the worst patterns longer than one bit
    time = np.arange(0, 300e-12, 0.25e-12)
    after = np.clip(time - 30e-12, 0.0, None)
    rise = LOW + SWING * (1 - np.exp(-after / 18e-12) * np.cos(after * 2 * np.pi / 70e-12))
    fall = HIGH - SWING * (1 - np.exp(-after / 25e-12) * np.cos(after * 2 * np.pi / 110e-12))
    return rc_parameters(step=0.25e-12, rise=rise, fall=fall)


@pytest.mark.parametrize("threshold", [-0.05, 0.0, 0.04])
def test_dynamic_programme_matches_every_pattern(threshold):
    parameters = ringing_parameters()
    phases = 20e-12 + np.arange(1, 600) * 0.25e-12
    fast = peak_distortion_eye(parameters, threshold, phases)
    slow = brute_force_eye(parameters, threshold, phases)
    assert fast.worst_one == pytest.approx(slow.worst_one, abs=1e-12)
    assert fast.worst_zero == pytest.approx(slow.worst_zero, abs=1e-12)
    assert (fast.height, fast.width, fast.margin_high, fast.margin_low) == pytest.approx(
        (slow.height, slow.width, slow.margin_high, slow.margin_low), abs=1e-12)
    assert fast.width > 0.3 * UI


def test_phases_that_cut_the_eye_raise():
    with pytest.raises(MeasurementError, match="open at the first or last phase"):
        peak_distortion_eye(rc_parameters(), 0.0, DELAY + np.arange(100, 200) * 0.25e-12)
    with pytest.raises(MeasurementError, match="positive and rising"):
        peak_distortion_eye(rc_parameters(), 0.0, PHASES[::-1])
    with pytest.raises(MeasurementError, match="finite"):
        peak_distortion_eye(rc_parameters(), 0.0, [np.nan])
