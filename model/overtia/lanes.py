import bisect
import json
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .parameters import LinkParameters
from .prbs import prbs7
from .responses import pattern_waveform

LANES = 16
WORD_BITS = 16
CYCLE_BITS = 8
CODES = 64
DESKEW_CODES = 128
DIVIDER_OFFSETS = 8
OFFSET_SIGMA_PAD = 7e-3
SKEW_SIGMA = 3e-12
DATA, MID, OFF = 0, 1, 2
PRBS_PERIOD = 127
SLICER_NAMES = ("even", "odd")


class Steps:
    """A value that changes at known, rising times."""

    def __init__(self, value):
        self.times = [-np.inf]
        self.values = [value]

    def set(self, time, value):
        if value == self.values[-1]:
            return
        if time < self.times[-1]:
            raise MeasurementError(f"state change at {time:.6g} s comes before the last one at {self.times[-1]:.6g} s")
        self.times.append(time)
        self.values.append(value)

    def at(self, time):
        return self.values[bisect.bisect_right(self.times, time) - 1]

    def last_change(self, time):
        return self.times[bisect.bisect_right(self.times, time) - 1]


def crossing_time(parameters):
    # time of the rising edge's midpoint, where a launched bit starts to be the one at the slicer
    rise = parameters.rise
    middle = 0.5 * (rise[0] + rise[-1])
    index = int(np.argmax(rise >= middle))
    if index == 0:
        return 0.0
    fraction = (middle - rise[index - 1]) / (rise[index] - rise[index - 1])
    return (index - 1 + fraction) * parameters.step


class DataLane:
    def __init__(self, group, index, offsets, skew, divider_offset, noise_rms, crosstalk_rms):
        if len(offsets) != 2 or not np.all(np.isfinite(offsets)):
            raise MeasurementError(f"lane {index}: offsets must be two finite voltages (even, odd)")
        if not 0 <= divider_offset < DIVIDER_OFFSETS:
            raise MeasurementError(f"lane {index}: divider offset {divider_offset} outside 0 to {DIVIDER_OFFSETS - 1}")
        if not np.isfinite(skew):
            raise MeasurementError(f"lane {index}: skew must be finite")
        if not noise_rms >= 0 or not crosstalk_rms >= 0:
            raise MeasurementError(f"lane {index}: noise must not be negative")
        self.group = group
        self.index = index
        self.offsets = tuple(float(value) for value in offsets)
        self.skew = float(skew)
        self.divider_offset = int(divider_offset)
        self.noise_rms = float(noise_rms)
        self.crosstalk_rms = float(crosstalk_rms)
        parameters = group.parameters
        codes = np.arange(CODES)
        self.thresholds = np.array([offset + (codes - parameters.code_reference) * parameters.replica_step
                                    for offset in self.offsets])
        self.delays = group.delays + self.skew
        self.next_cycle = 0
        self.skip = None
        self.edges = []
        self.pending = []
        self.last_word_time = -np.inf

    def threshold(self, parity, code):
        return float(self.thresholds[parity, code])

    def trip_code(self, slicer):
        # replica code at which the threshold meets the mid level
        parameters = self.group.parameters
        parity = SLICER_NAMES.index(slicer)
        return parameters.code_reference + (parameters.mid_level - self.offsets[parity]) / parameters.replica_step

    def sample_time(self, slot):
        group = self.group
        deskew = group.code_buffer.data[self.index, 2, slot // CYCLE_BITS]
        return group.launch_time(slot) + self.delays[slot % 2, deskew]

    def collect(self):
        # clock edges of the cycles driven so far, grouped into words as the receive divider counts them
        group = self.group
        while self.next_cycle < group.cycles:
            cycle = self.next_cycle
            self.next_cycle += 1
            if not group.reset_n_cycle[cycle]:
                self.skip = None
                self.edges = []
                continue
            if not group.edges_cycle[cycle]:
                continue
            slots = range(cycle * CYCLE_BITS, (cycle + 1) * CYCLE_BITS)
            if self.skip is None:
                self.skip = 2 * self.divider_offset
            if self.skip:
                dropped = min(self.skip, CYCLE_BITS)
                self.skip -= dropped
                slots = slots[dropped:]
            self.edges.extend(slots)
            while len(self.edges) >= WORD_BITS:
                self.pending.append(self.edges[:WORD_BITS])
                del self.edges[:WORD_BITS]

    def ready_words(self):
        # words whose every sample lies within the launched pattern
        group = self.group
        last = group.launch_time(group.slots - 1)
        ready = []
        while self.pending and self.sample_time(self.pending[0][-1]) <= last:
            ready.append(self.pending.pop(0))
        return ready


class ClockLane:
    def __init__(self, group, offset, noise_rms, seed):
        if not np.isfinite(offset):
            raise MeasurementError("clock lane offset must be a finite voltage")
        self.group = group
        self.offset = float(offset)
        self.noise_rms = float(noise_rms)
        self.random = np.random.default_rng(seed)
        self.code = 0

    def threshold(self, code):
        parameters = self.group.parameters
        return self.offset + (code - parameters.code_reference) * parameters.replica_step

    def trip_code(self):
        parameters = self.group.parameters
        return parameters.code_reference + (parameters.mid_level - self.offset) / parameters.replica_step

    def static_output(self, time):
        group = self.group
        parameters = group.parameters
        if group.hold.at(time) or group.stby.at(time):
            return 0
        state = group.clock_state.at(time)
        if group.settling(time) or state == "running":
            return int(self.random.integers(0, 2))
        level = parameters.level_low if state == "low" else parameters.mid_level
        noise = self.random.normal(0.0, self.noise_rms) if self.noise_rms else 0.0
        return int(level + noise > self.threshold(self.code))


class Buffer:
    """Rows that grow along their last axis."""

    def __init__(self, shape, dtype):
        self.data = np.zeros((*shape, 1024), dtype=dtype)
        self.size = 0

    def append(self, values):
        values = np.asarray(values)
        count = values.shape[-1]
        if self.size + count > self.data.shape[-1]:
            grown = np.zeros((*self.data.shape[:-1], 2 * (self.size + count)), dtype=self.data.dtype)
            grown[..., :self.size] = self.data[..., :self.size]
            self.data = grown
        self.data[..., self.size:self.size + count] = values
        self.size += count

    @property
    def values(self):
        return self.data[..., :self.size]


class Group:
    """Sixteen data lanes and the clock lane, answering the logic's outputs with words and decisions."""

    def __init__(self, parameters, seed, lanes=LANES, overrides=None, parameter_offsets=(), clock_offset=None):
        if not isinstance(parameters, LinkParameters):
            raise MeasurementError("a group needs LinkParameters")
        if parameters.replica_step == 0 or not np.isfinite(parameters.replica_step):
            raise MeasurementError("replica step must be a finite non-zero voltage")
        if not parameters.noise_rms >= 0:
            raise MeasurementError("noise must not be negative")
        if parameters.demux_delay < (WORD_BITS - 1) * parameters.ui:
            raise MeasurementError(
                f"demux delay {parameters.demux_delay * 1e12:.1f} ps is shorter than the "
                f"{WORD_BITS - 1} UI in which a word is decided")
        if abs(CYCLE_BITS * parameters.ui - 0.5e-9) > 1e-15:
            raise MeasurementError(f"unit interval {parameters.ui * 1e12:.2f} ps does not put 8 bits in a 2 GHz cycle")
        overrides = overrides or {}
        unknown = sorted(set(overrides) - set(range(lanes)))
        if unknown:
            raise MeasurementError(f"overrides name lanes {unknown} outside 0 to {lanes - 1}")
        self.parameters = parameters
        self.seed = seed
        self.crossing = crossing_time(parameters)
        self.span = len(parameters.rise) * parameters.step
        codes = np.arange(DESKEW_CODES)
        self.delays = np.array([[parameters.clock_delay(clock, code) for code in codes] for clock in ("ck", "ckb")])
        spread = float(np.ptp(self.delays))
        self.window = int(np.ceil((self.span + WORD_BITS * parameters.ui + spread) / parameters.ui)) + 4

        # Every lane's divider leaves reset on the same forwarded clock edge, so one divider offset serves the
        # group, and the word clocks' phase against clk_i stays arbitrary. All draws come before the overrides,
        # so an override on one lane leaves every other lane as it was.
        random = np.random.default_rng(seed)
        sigma = OFFSET_SIGMA_PAD * abs(parameters.gain)
        divider_offset = int(random.integers(0, DIVIDER_OFFSETS))
        drawn = [dict(offsets=tuple(random.normal(0.0, sigma, 2)), skew=float(random.normal(0.0, SKEW_SIGMA)),
                      divider_offset=divider_offset) for _ in range(lanes)]
        self.lanes = []
        for index, settings in enumerate(drawn):
            if index in parameter_offsets:
                settings["offsets"] = (parameters.offsets["even"], parameters.offsets["odd"])
            settings.update(noise_rms=parameters.noise_rms, crosstalk_rms=0.0)
            changes = dict(overrides.get(index, {}))
            wrong = sorted(set(changes) - set(settings))
            if wrong:
                raise MeasurementError(f"lane {index}: unknown override {', '.join(wrong)}")
            settings.update(changes)
            self.lanes.append(DataLane(self, index, **settings))
        offset = parameters.offsets["clock"] if clock_offset is None else clock_offset
        self.clock = ClockLane(self, offset, parameters.noise_rms, seed=[seed, lanes])
        self.random = np.random.default_rng([seed, lanes + 1])
        self.thresholds = np.array([lane.thresholds for lane in self.lanes])
        self.skews = np.array([lane.skew for lane in self.lanes])
        self.noise = np.array([lane.noise_rms for lane in self.lanes])
        self.crosstalk = np.array([lane.crosstalk_rms for lane in self.lanes])

        self._periodic = None
        self.first_launch = None
        self.cycles = 0
        self.stby = Steps(True)
        self.hold = Steps(False)
        self.reset_n = Steps(False)
        self.clock_state = Steps("off")
        self.current_codes = np.zeros((lanes, 3), dtype=np.int64)
        self.bit_buffer = Buffer((lanes,), np.int8)
        self.driver_buffer = Buffer((), np.int8)
        self.code_buffer = Buffer((lanes, 3), np.int64)
        self.flag_buffer = Buffer((3,), bool)

    @property
    def slots(self):
        return self.cycles * CYCLE_BITS

    @property
    def bits(self):
        return self.bit_buffer.values

    @property
    def driver(self):
        return self.driver_buffer.values

    @property
    def reset_n_cycle(self):
        return self.flag_buffer.data[0]

    @property
    def edges_cycle(self):
        return self.flag_buffer.data[1]

    @property
    def settling_cycle(self):
        return self.flag_buffer.data[2]

    # transmit side

    def launch_time(self, slot):
        return self.first_launch + slot * self.parameters.ui

    def edge_time(self, slot):
        return self.launch_time(slot) - self.parameters.serializer_delay

    def control(self, time, stby, hold, reset_n, code_even, code_odd, code_clock, deskew):
        lanes = len(self.lanes)
        for name, codes, limit in (("even", code_even, CODES), ("odd", code_odd, CODES),
                                   ("deskew", deskew, DESKEW_CODES)):
            if len(codes) != lanes or not all(0 <= code < limit for code in codes):
                raise MeasurementError(f"{name} codes {list(codes)} are not {lanes} codes below {limit}")
        if not 0 <= code_clock < CODES:
            raise MeasurementError(f"clock code {code_clock} outside 0 to {CODES - 1}")
        self.stby.set(time, bool(stby))
        self.hold.set(time, bool(hold))
        self.reset_n.set(time, bool(reset_n))
        self.clock.code = int(code_clock)
        self.current_codes = np.array([code_even, code_odd, deskew], dtype=np.int64).T

    def drive(self, edge, bits, tx_mid, tx_oe, clock_run, clock_mid, clock_oe):
        """Record one 2 GHz cycle: bits holds lane i's d0 to d7 at bits 8i to 8i+7, d0 launched first."""
        parameters = self.parameters
        launch = edge + parameters.serializer_delay
        if self.first_launch is None:
            self.first_launch = launch
        expected = self.launch_time(self.slots)
        if abs(launch - expected) > 0.01 * parameters.ui:
            raise MeasurementError(
                f"2 GHz edge at {edge * 1e12:.1f} ps is off the launch grid, which expects "
                f"{(expected - parameters.serializer_delay) * 1e12:.1f} ps")
        lanes = len(self.lanes)
        if not 0 <= bits < 1 << (CYCLE_BITS * lanes):
            raise MeasurementError(f"transmit bits {bits:#x} do not fit {lanes} lanes of {CYCLE_BITS} bits")
        packed = np.frombuffer(int(bits).to_bytes(lanes, "little"), dtype=np.uint8)
        self.bit_buffer.append(np.unpackbits(packed[:, None], axis=1, bitorder="little").astype(np.int8))
        state = OFF if not tx_oe else MID if tx_mid else DATA
        self.driver_buffer.append(np.full(CYCLE_BITS, state, dtype=np.int8))
        self.code_buffer.append(self.current_codes[:, :, None])
        clock = "off" if not clock_oe else "mid" if clock_mid else "running" if clock_run else "low"
        self.clock_state.set(edge, clock)
        edges = clock == "running" and not self.hold.at(edge) and not self.stby.at(edge)
        self.flag_buffer.append(np.array([[self.reset_n.at(edge)], [edges], [self.settling(edge)]]))
        self.cycles += 1

    def settling(self, time):
        # decisions within the settling time after standby ends do not count
        return self.stby.at(time) or time - self.stby.last_change(time) < self.parameters.settle_time

    # receive side

    def receive(self):
        """Words whose samples are all launched: (lane, word clock time, word, slot at the slicer for its last bit).

        Bit 0 of a word is decided first.
        """
        entries = []
        for lane in self.lanes:
            lane.collect()
            entries += [(lane, slots) for slots in lane.ready_words()]
        if not entries:
            return []
        samples, decisions = self._decide(entries)
        parameters = self.parameters
        words = []
        weights = 1 << np.arange(WORD_BITS)
        present = np.floor((samples[:, -1] - self.first_launch - self.crossing) / parameters.ui).astype(int)
        for (lane, _), first, last, bits, slot in zip(entries, samples[:, 0], samples[:, -1], decisions, present):
            # a clock stop inside the word holds the divider, and the word clock edge with it; a shorter
            # difference is the duty-cycle error between ck and ckb
            stop = last - first - (WORD_BITS - 1) * parameters.ui
            time = first + parameters.demux_delay + (stop if stop > parameters.ui / 2 else 0.0)
            if time <= lane.last_word_time:
                raise MeasurementError(f"lane {lane.index}: word clock edge at {time * 1e12:.1f} ps does not follow "
                                       f"the last one at {lane.last_word_time * 1e12:.1f} ps")
            lane.last_word_time = time
            words.append((lane.index, float(time), int(np.dot(bits, weights)), int(slot)))
        return words

    def _decide(self, entries):
        parameters = self.parameters
        rows = np.array([lane.index for lane, _ in entries])
        slots = np.array([word for _, word in entries])
        cycles = slots // CYCLE_BITS
        parity = slots % 2
        codes = self.code_buffer.data[rows[:, None], :, cycles]
        samples = self.launch_time(slots) + self.delays[parity, codes[..., 2]] + self.skews[rows, None]

        # bits of each word's window, with mid and off slots standing in as zeros
        last = np.floor((samples[:, -1] - self.first_launch) / parameters.ui).astype(int)
        first = np.maximum(last - self.window + 1, 0)
        index = np.minimum(first[:, None] + np.arange(self.window)[None, :], self.slots - 1)
        driver = self.driver
        window = np.where(driver[index] == DATA, self.bits[rows[:, None], index], 0)
        voltage = pattern_waveform(parameters, window, samples, self.launch_time(first))

        present = np.clip(np.floor((samples - self.first_launch - self.crossing) / parameters.ui).astype(int),
                          0, self.slots - 1)
        data = driver[present] == DATA
        voltage = np.where(data, voltage, parameters.mid_level)
        slicer_codes = np.where(parity == 0, codes[..., 0], codes[..., 1])
        thresholds = self.thresholds[rows[:, None], parity, slicer_codes]
        noise = self.random.normal(0.0, 1.0, slots.shape) * self.noise[rows, None]
        if self.crosstalk[rows].any():
            noise += np.where(data, self.random.normal(0.0, 1.0, slots.shape), 0.0) * self.crosstalk[rows, None]
        decisions = (voltage + noise > thresholds).astype(np.int64)
        unsettled = self.settling_cycle[cycles]
        if unsettled.any():
            decisions = np.where(unsettled, self.random.integers(0, 2, slots.shape), decisions)
        return samples, decisions

    def clock_static(self, time):
        return self.clock.static_output(time)

    # known answers for the checks

    def sample_delays(self, lane, parity, codes):
        # clock delays at any code, straight beyond the ends of the deskew range, so an eye cut by the range
        # can still be measured
        table = self.lanes[lane].delays[parity]
        codes = np.asarray(codes, dtype=float)
        low = table[0] + codes * (table[1] - table[0])
        high = table[-1] + (codes - (DESKEW_CODES - 1)) * (table[-1] - table[-2])
        inside = np.interp(codes, np.arange(DESKEW_CODES), table)
        return np.where(codes < 0, low, np.where(codes > DESKEW_CODES - 1, high, inside))

    def open_codes(self, lane, code_even, code_odd, codes=None):
        """Deskew codes at which both slicers decide every bit of a PRBS7 period without error, noise left out."""
        parameters = self.parameters
        codes = np.arange(DESKEW_CODES) if codes is None else np.asarray(codes)
        time, voltage, pattern, first = self._periodic_waveform()
        period = PRBS_PERIOD * parameters.ui
        lane = self.lanes[lane]
        open_ = np.ones(len(codes), dtype=bool)
        for parity, code in ((0, code_even), (1, code_odd)):
            # two periods of slots give each slicer every bit of the pattern
            slots = first + np.arange(2 * PRBS_PERIOD)
            slots = slots[slots % 2 == parity]
            samples = slots[None, :] * parameters.ui + self.sample_delays(lane.index, parity, codes)[:, None]
            present = np.floor((samples - self.crossing) / parameters.ui).astype(int)
            wanted = pattern[first + (present - first) % PRBS_PERIOD]
            folded = time[0] + (samples - time[0]) % period
            decided = np.interp(folded, time, voltage) > lane.threshold(parity, code)
            open_ &= np.all(decided == wanted, axis=1)
        return open_

    def _periodic_waveform(self):
        # one settled PRBS7 period of the slicer input on a 1 ps grid, kept for every lane of the group
        if self._periodic is None:
            parameters = self.parameters
            first = int(np.ceil((self.span + np.max(self.delays)) / parameters.ui)) + 2
            pattern = prbs7(first + 3 * PRBS_PERIOD)
            period = PRBS_PERIOD * parameters.ui
            time = (first + PRBS_PERIOD) * parameters.ui + np.arange(int(round(period / 1e-12)) + 1) * 1e-12
            voltage = np.concatenate([pattern_waveform(parameters, pattern, chunk, 0.0)
                                      for chunk in np.array_split(time, 16)])
            self._periodic = (time, voltage, pattern, first)
        return self._periodic


def error_free_runs(open_codes):
    """(first, last) of every run of open codes that has a closed code at both ends."""
    runs, start = [], None
    for code, is_open in enumerate(open_codes):
        if is_open and start is None:
            start = code
        if not is_open and start is not None:
            if start > 0:
                runs.append((start, code - 1))
            start = None
    return runs


def first_order_parameters(figures):
    """LinkParameters with first-order edges between two levels, from a few typed figures."""
    needed = ("level_low", "level_high", "time_constant", "data_delay", "clock_delay", "clock_delay_code",
              "deskew_step", "replica_step_pad", "gain", "mid_level", "code_reference", "trip_codes",
              "serializer_delay", "demux_delay", "settle_time", "noise_rms")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"logic bench figures missing: {', '.join(missing)}")
    values = {name: figures[name] for name in needed}
    try:
        numbers = {name: float(values[name]) for name in needed if name != "trip_codes"}
        trips = {name: float(values["trip_codes"][name]) for name in ("even", "odd", "clock")}
    except (TypeError, ValueError, KeyError) as error:
        raise MeasurementError(f"logic bench figures garbled: {error}") from None
    if not all(np.isfinite(list(numbers.values()))):
        raise MeasurementError("logic bench figures must be finite")
    if not numbers["time_constant"] > 0 or not numbers["level_high"] > numbers["level_low"]:
        raise MeasurementError("edges need a positive time constant and a high level above the low one")

    step = 0.5e-12
    span = numbers["data_delay"] + 12 * numbers["time_constant"]
    time = np.arange(int(np.ceil(span / step)) + 1) * step
    delay = numbers["data_delay"] - numbers["time_constant"] * np.log(2.0)
    settled = 1.0 - np.exp(-np.clip(time - delay, 0.0, None) / numbers["time_constant"])
    low, high = numbers["level_low"], numbers["level_high"]
    replica_step = -numbers["replica_step_pad"] * numbers["gain"]
    reference = int(numbers["code_reference"])
    offsets = {name: numbers["mid_level"] - (trips[name] - reference) * replica_step for name in trips}
    codes = list(range(0, DESKEW_CODES, 16)) + [DESKEW_CODES - 1]
    delays = [numbers["clock_delay"] + (code - numbers["clock_delay_code"]) * numbers["deskew_step"] for code in codes]
    quiet = np.zeros(len(time))
    return LinkParameters(
        corner="logic", vdd=0.7, step=step,
        rise=low + (high - low) * settled, fall=high - (high - low) * settled,
        crosstalk={name: quiet for name in ("left_rise", "left_fall", "right_rise", "right_fall")},
        noise_rms=numbers["noise_rms"], code_reference=reference, replica_step=replica_step, offsets=offsets,
        mid_level=numbers["mid_level"], gain=numbers["gain"], deskew_codes=codes, ck_delay=delays,
        ckb_delay=list(delays), duty_ck=0.5, duty_ckb=0.5, serializer_delay=numbers["serializer_delay"],
        demux_delay=numbers["demux_delay"], settle_time=numbers["settle_time"],
        drift={"temp_10c": 0.0, "supply_1pct": 0.0}, slicer_sensitivity=0.0, slicer_aperture=0.0,
        notes={"source": "first-order edges from typed figures of the tt schematic run"})


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"logic bench figures not found: {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not a figures file ({error})") from None
    if not isinstance(record, dict) or not isinstance(record.get("figures"), dict):
        raise MeasurementError(f"{path}: no figures table")
    return record["figures"]
