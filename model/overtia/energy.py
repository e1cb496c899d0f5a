from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

DATA_GROUPS = ("driver", "serializer", "front_end", "slicers", "demux", "lane_clock", "bias")
CLOCK_GROUPS = ("clock_driver", "clock_receiver")
LANES_PER_CLOCK = 16
BIT_RATE = 16e9


@dataclass
class LaneEnergy:
    power_mw: dict
    lane_power_mw: float
    energy_pj_per_bit: float


def average_power_mw(time, voltage, current, start, stop):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time.shape == voltage.shape == current.shape:
        raise MeasurementError("supply time, voltage and current vectors differ in shape")
    if not stop > start:
        raise MeasurementError(f"energy window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"energy window {start:.6g} to {stop:.6g} s lies outside the data "
            f"{time[0]:.6g} to {time[-1]:.6g} s")

    # ngspice source current flows in at the positive terminal, so a delivering supply reads negative
    power = -voltage * current
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return float(np.trapezoid(p, t) / (stop - start) * 1e3)


def lane_energy(time, supplies, start, stop, bits=None, bit_rate=BIT_RATE):
    missing = [group for group in DATA_GROUPS + CLOCK_GROUPS if group not in supplies]
    if missing:
        raise MeasurementError(f"supply groups missing: {', '.join(missing)}")
    unknown = sorted(set(supplies) - set(DATA_GROUPS + CLOCK_GROUPS))
    if unknown:
        raise MeasurementError(f"unknown supply groups: {', '.join(unknown)}")

    power = {}
    for group in DATA_GROUPS + CLOCK_GROUPS:
        voltage, current = supplies[group]
        power[group] = average_power_mw(time, voltage, current, start, stop)
        if power[group] < 0:
            raise MeasurementError(
                f"supply group {group} returns {-power[group]:.4g} mW, so its source current sign is reversed")

    lane = sum(power[group] for group in DATA_GROUPS)
    lane += sum(power[group] for group in CLOCK_GROUPS) / LANES_PER_CLOCK
    if bits is None:
        per_bit = lane * 1e-3 / bit_rate
    else:
        if bits <= 0:
            raise MeasurementError("energy per bit needs a positive bit count")
        per_bit = lane * 1e-3 * (stop - start) / bits
    return LaneEnergy(power, lane, per_bit * 1e12)
