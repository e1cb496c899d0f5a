import numpy as np

from .errors import MeasurementError
from .eye import PHASES, find_bit_start, measure_eye
from .responses import pattern_waveform

TIME_STEP = 0.25e-12
CHUNK = 2048


def eye_figures(eye):
    # a measured eye carries mV and UI, a peak-distortion eye volts and seconds
    if hasattr(eye, "height_mv") and hasattr(eye, "width_ui"):
        height, width = eye.height_mv, eye.width_ui
    elif hasattr(eye, "height") and hasattr(eye, "width") and hasattr(eye, "ui"):
        height, width = eye.height * 1e3, eye.width / eye.ui
    else:
        raise MeasurementError(f"{type(eye).__name__} is not an eye with a height and a width")
    if not (np.isfinite(height) and np.isfinite(width)):
        raise MeasurementError(f"eye height {height} mV or width {width} UI is not a number")
    return float(height), float(width)


def model_error_pct(model_eye, transistor_eye):
    model_height, model_width = eye_figures(model_eye)
    height, width = eye_figures(transistor_eye)
    if height <= 0 or width <= 0:
        raise MeasurementError(
            f"transistor eye is closed ({height:.1f} mV, {width:.3f} UI), so the model error has no reference")
    return 100 * max(abs(model_height - height) / height, abs(model_width - width) / width)


def pattern_eye(parameters, bits, preceding=(), threshold=0.0, phases=PHASES, sample_phase=None):
    bits = np.asarray(bits)
    stream = np.concatenate((np.asarray(preceding, dtype=bits.dtype), bits))
    ui = parameters.ui
    span = len(parameters.rise) * parameters.step
    stop = (len(stream) + 1) * ui + span
    time = np.arange(0.0, stop, TIME_STEP)
    v = np.concatenate([pattern_waveform(parameters, stream, time[index:index + CHUNK])
                        for index in range(0, len(time), CHUNK)])

    # the fold starts near the rising edge's crossing of the level centre, then centres itself on the eye
    centre = (parameters.level_low + parameters.level_high) / 2
    crossing = np.flatnonzero(parameters.rise > centre)[0] * parameters.step
    start = len(preceding) * ui + crossing
    t0 = find_bit_start(time, v, bits, start, ui, ui, phases)
    return measure_eye(time, v, t0, bits, ui, phases, threshold, sample_phase)
