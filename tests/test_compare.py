from types import SimpleNamespace

import numpy as np
import pytest

from linkcases import rc_parameters
from overtia import MeasurementError
from overtia.compare import model_error_pct, pattern_eye
from overtia.pda import peak_distortion_eye
from overtia.prbs import prbs7


def measured(height_mv, width_ui):
    return SimpleNamespace(height_mv=height_mv, width_ui=width_ui)


@pytest.mark.parametrize("model, error", [
    (measured(90.0, 0.66), 10.0),
    (measured(110.0, 0.57), 10.0),
    (measured(95.0, 0.66), 10.0),
    (measured(80.0, 0.63), 20.0),
    (measured(100.0, 0.48), 20.0),
])
def test_larger_error_in_percent_of_the_transistor_figure(model, error):
    assert model_error_pct(model, measured(100.0, 0.6)) == pytest.approx(error)


def test_error_is_relative_to_the_transistor_eye_not_the_model():
    assert model_error_pct(measured(50.0, 0.6), measured(100.0, 0.6)) == pytest.approx(50.0)
    assert model_error_pct(measured(100.0, 0.6), measured(50.0, 0.6)) == pytest.approx(100.0)


def test_peak_distortion_eye_compares_in_mv_and_ui():
    parameters = rc_parameters()
    phases = 40e-12 + np.arange(1, 500) * 0.25e-12
    eye = peak_distortion_eye(parameters, 0.0, phases)
    transistor = measured(eye.height * 1e3 * 1.1, eye.width / parameters.ui)
    assert model_error_pct(eye, transistor) == pytest.approx(100 * (1 - 1 / 1.1))


def test_bad_eyes_raise():
    with pytest.raises(MeasurementError, match="closed"):
        model_error_pct(measured(90.0, 0.6), measured(-20.0, 0.0))
    with pytest.raises(MeasurementError, match="not a number"):
        model_error_pct(measured(np.nan, 0.6), measured(100.0, 0.6))
    with pytest.raises(MeasurementError, match="height and a width"):
        model_error_pct(SimpleNamespace(height_mv=1.0), measured(100.0, 0.6))


def test_model_eye_over_prbs7_meets_the_worst_case():
    # first-order edges this fast put every worst pattern inside PRBS7
    parameters = rc_parameters()
    bits = prbs7(127, seed=0x3A)
    eye = pattern_eye(parameters, bits, preceding=prbs7(16, seed=0x11))
    worst = peak_distortion_eye(parameters, 0.0, 40e-12 + np.arange(1, 500) * 0.25e-12)
    assert eye.height_mv == pytest.approx(worst.height * 1e3, abs=1.0)
    assert eye.width_ui * parameters.ui == pytest.approx(worst.width, abs=0.3e-12)
    assert model_error_pct(eye, worst) < 1.0
