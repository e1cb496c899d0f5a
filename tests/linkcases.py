import numpy as np
from scipy.optimize import brentq

from overtia.parameters import UI, LinkParameters

STEP = 0.1e-12
SPAN = 500e-12
DELAY = 40e-12
LOW = -0.2
HIGH = 0.2
TAU_RISE = 6e-12
TAU_FALL = 12e-12
SWING = HIGH - LOW
PHASES = DELAY + np.arange(1, 500) * 0.25e-12


def rc_edge(start, end, tau, delay=DELAY, span=SPAN, step=STEP):
    time = np.arange(round(span / step) + 1) * step
    after = np.clip(time - delay, 0.0, None)
    return start + (end - start) * (1.0 - np.exp(-after / tau))


def bump(height, delay=DELAY, width=30e-12, span=SPAN, step=STEP):
    # triangle from delay to delay + width, back to zero after it
    time = np.arange(round(span / step) + 1) * step
    return height * np.clip(1.0 - np.abs(time - delay - width / 2) / (width / 2), 0.0, None)


def rc_parameters(tau_rise=TAU_RISE, tau_fall=TAU_FALL, crosstalk=None, **changes):
    codes = list(range(0, 129, 16))
    record = dict(
        corner="tt", vdd=0.7, step=STEP,
        rise=rc_edge(LOW, HIGH, tau_rise), fall=rc_edge(HIGH, LOW, tau_fall),
        crosstalk=crosstalk or {name: bump(0.0) for name in ("left_rise", "left_fall", "right_rise", "right_fall")},
        noise_rms=1e-3, code_reference=32, replica_step=2.7e-3,
        offsets={"even": 0.0, "odd": 0.0, "clock": 0.0},
        mid_level=0.0, gain=2.0, deskew_codes=codes,
        ck_delay=[250e-12 + 1.5e-12 * code for code in codes],
        ckb_delay=[250e-12 + 1.5e-12 * code for code in codes],
        duty_ck=0.5, duty_ckb=0.5, serializer_delay=30e-12, demux_delay=200e-12, settle_time=1.5e-9,
        drift={"temp_10c": 1e-12, "supply_1pct": 2e-12},
        slicer_sensitivity=2e-3, slicer_aperture=3e-12,
    )
    record.update(changes)
    return LinkParameters(**record)


def known_one(x):
    # a one after a long run of zeros, then a zero; other patterns differ by under 20 uV with these time constants
    late = x >= UI
    return LOW + SWING * np.where(late, np.exp(-(x - UI) / TAU_FALL) - np.exp(-x / TAU_RISE),
                                  1 - np.exp(-x / TAU_RISE))


def known_zero(x):
    late = x >= UI
    return LOW + SWING * np.where(late, np.exp(-x / TAU_FALL) + 1 - np.exp(-(x - UI) / TAU_RISE),
                                  np.exp(-x / TAU_FALL))


def known_edges(threshold):
    def crossing(function, low, high):
        return brentq(function, low, high, xtol=1e-18)

    left = max(crossing(lambda x: known_one(x) - threshold, 1e-15, UI - 1e-15),
               crossing(lambda x: threshold - known_zero(x), 1e-15, UI - 1e-15))
    right = min(crossing(lambda x: known_one(x) - threshold, UI, 2 * UI),
                crossing(lambda x: threshold - known_zero(x), UI, 2 * UI))
    return DELAY + left, DELAY + right
