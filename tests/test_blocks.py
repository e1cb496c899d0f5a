import re
from pathlib import Path

import numpy as np
import pytest

from overtia import MeasurementError, blocks

UI = blocks.UI
PERIOD = blocks.CLOCK_PERIOD
VDD = 0.7


def square(time, period, delay, high=VDD):
    # rail-to-rail clock with 5 ps linear edges, rising at delay + k * period
    phase = np.mod(time - delay, period)
    ramp = 5e-12
    return high * np.clip(np.minimum(phase / ramp, (period / 2 - phase) / ramp + 1), 0.0, 1.0)


def step(time, at, low=0.0, high=VDD, ramp=10e-12):
    return low + (high - low) * np.clip((time - at) / ramp + 0.5, 0.0, 1.0)


# code sweeps

def test_crossing_code_interpolates_the_trip():
    sweep = (np.arange(64) - 30.5) * 0.01
    assert blocks.crossing_code(sweep, 0.0, "even") == pytest.approx(30.5)
    assert blocks.crossing_code(sweep, 0.02, "even") == pytest.approx(32.5)
    assert blocks.crossing_code(sweep, -0.02, "even") == pytest.approx(28.5)


def test_crossing_code_refuses_a_trip_out_of_range_or_a_falling_sweep():
    sweep = (np.arange(64) - 30.5) * 0.01
    with pytest.raises(MeasurementError, match="outside the trim range"):
        blocks.crossing_code(sweep, 0.4, "even")
    with pytest.raises(MeasurementError, match="does not rise"):
        blocks.crossing_code(-sweep, 0.0, "even")


def test_replica_slope_is_the_local_step():
    codes = np.arange(64)
    sweep = 0.013 * (codes - 33) + 0.2 * np.tanh((codes - 33) / 60.0) * 0
    assert blocks.replica_slope(sweep, 33) == pytest.approx(0.013)
    # saturating ends far from the reference do not count
    bent = np.where(codes > 55, sweep[55], sweep)
    assert blocks.replica_slope(bent, 20) == pytest.approx(0.013)
    with pytest.raises(MeasurementError):
        blocks.replica_slope(-sweep, 33)


def _printed(names, values, split):
    # two tables, as ngspice prints a wide vector list, with a note between them
    lines = []
    for columns in (names[:split], names[split:]):
        lines += ["Index   v-sweep " + " ".join(columns), "-" * 40]
        lines += [f"{row}\t{row:.6e}\t" + "\t".join(f"{values[name][row]:.6e}" for name in columns)
                  for row in range(len(values[names[0]]))]
        lines.append("Note: a message between the tables")
    return "\n".join(lines) + "\n"


def test_read_dc_joins_split_tables():
    names = ["veven", "vodd", "vclock", "vpad", "ceven", "codd", "cclock"]
    values = {name: np.linspace(-0.2, 0.3, 64) + offset for offset, name in enumerate(names)}
    sweep = blocks.read_dc(_printed(names, values, 3))
    assert np.allclose(sweep.even, values["veven"], atol=1e-6)
    assert np.allclose(sweep.clock, values["vclock"], atol=1e-6)
    assert np.allclose(sweep.common["odd"], values["codd"], atol=1e-6)


def test_read_dc_refuses_a_short_or_missing_sweep():
    names = ["veven", "vodd", "vclock", "vpad", "ceven", "codd", "cclock"]
    values = {name: np.linspace(-0.2, 0.3, 63) for name in names}
    with pytest.raises(MeasurementError, match="63 codes"):
        blocks.read_dc(_printed(names, values, 3))
    with pytest.raises(MeasurementError, match="cclock"):
        blocks.read_dc(_printed(names[:-1], values, 3))
    with pytest.raises(MeasurementError):
        blocks.read_dc("ngspice aborted\n")


def test_read_noise():
    assert blocks.read_noise("Index\nonoise_total = 7.048826e-03\n") == pytest.approx(7.048826e-3)
    with pytest.raises(MeasurementError, match="not printed"):
        blocks.read_noise("no simulations run!\n")
    with pytest.raises(MeasurementError, match="not a number"):
        blocks.read_noise("onoise_total = nan%\n")


# edge and crosstalk responses

def _response_data(rising):
    time = np.arange(0, 3e-9, 0.5e-12)
    launch = blocks.EDGE_AT
    d = step(time, launch, *((0.0, VDD) if rising else (VDD, 0.0)))
    # the slicer input settles 60 ps after launch with a 20 ps time constant, the pad 10 ps earlier
    low, high = -0.4, 0.25
    start, end = (low, high) if rising else (high, low)
    settle = np.clip(time - launch - 60e-12, 0.0, None)
    v = end + (start - end) * np.exp(-settle / 20e-12)
    pad = 0.2 + (0.3 if rising else -0.3) * 0 + np.interp(time, [0, launch + 50e-12, launch + 51e-12, 1],
                                                          [0.19, 0.19, 0.53, 0.53] if rising else [0.53] * 2 + [0.19] * 2)
    return {"time": time, "v(d)": d, "v(evenp)": 0.5 + v / 2, "v(evenn)": 0.5 - v / 2, "v(data_in)": pad}


def test_edge_response_starts_at_the_driver_crossing():
    launched, response = blocks.edge_response(_response_data(True), VDD)
    assert launched == pytest.approx(blocks.EDGE_AT, abs=1e-15)
    assert response[0] == pytest.approx(-0.4)
    assert response[59] == pytest.approx(-0.4, abs=1e-6)
    index = 60 + 20
    assert response[index] == pytest.approx(0.25 - 0.65 * np.exp(-1), abs=1e-3)
    assert len(response) == round(blocks.RESPONSE_SPAN / blocks.RESPONSE_STEP) + 1
    _, falling = blocks.edge_response(_response_data(False), VDD)
    assert falling[0] == pytest.approx(0.25) and falling[-1] == pytest.approx(-0.4, abs=1e-6)


def test_edge_response_refuses_two_crossings_or_a_short_run():
    data = _response_data(True)
    data["v(d)"] = np.where(data["time"] > 2e-9, 0.0, data["v(d)"])
    with pytest.raises(MeasurementError, match="crosses its mid level 2 times"):
        blocks.edge_response(data, VDD)
    data = _response_data(True)
    short = data["time"] < 1e-9
    with pytest.raises(MeasurementError, match="past the end"):
        blocks.edge_response({name: value[short] for name, value in data.items()}, VDD)


def test_pad_delay_from_the_middles():
    data = _response_data(True)
    assert blocks.pad_delay(data, -0.4, 0.25) * 1e12 == pytest.approx(60 + 20 * np.log(2) - 50.5, abs=0.6)


def test_crosstalk_responses_are_changes_from_the_quiet_level():
    time = np.arange(0, 5.5e-9, 1e-12)
    rise_at, fall_at = blocks.EDGE_AT, blocks.EDGE_AT + blocks.RESPONSE_SPAN
    source = step(time, rise_at) - step(time, fall_at) + 0.0
    bump = 0.004 * (np.exp(-np.clip(time - rise_at - 30e-12, 0, None) / 15e-12) * (time > rise_at + 30e-12)
                    - np.exp(-np.clip(time - fall_at - 30e-12, 0, None) / 15e-12) * (time > fall_at + 30e-12))
    v = 0.1 + bump
    rising, falling = blocks.crosstalk_responses(
        {"time": time, "v(neighbour_src)": source, "v(evenp)": 0.5 + v / 2, "v(evenn)": 0.5 - v / 2}, VDD)
    assert rising[0] == pytest.approx(0.0, abs=1e-9)
    # the peak falls between samples, so it reads up to a sample's decay low
    assert rising.max() == pytest.approx(0.004, rel=0.08)
    assert falling.min() == pytest.approx(-0.004, rel=0.08)
    assert rising.argmax() == pytest.approx(30, abs=1)
    with pytest.raises(MeasurementError, match="1 times"):
        blocks.crosstalk_responses({"time": time, "v(neighbour_src)": step(time, rise_at), "v(evenp)": v,
                                    "v(evenn)": v}, VDD)


# slicer ramp

def _ramp_data(trip_even, trip_odd, trip_clock):
    time = np.arange(0, blocks.RAMP_STOP + 0.2e-9, 1e-12)
    ramp = blocks._ramp_value(time)
    ck = square(time, PERIOD, 50e-12)
    ckb = square(time, PERIOD, 50e-12 + UI)
    data = {"time": time, "v(ck)": ck, "v(ckb)": ckb}
    for name, trip, clock in (("even", trip_even, ck), ("odd", trip_odd, ckb)):
        edges = 50e-12 + (np.arange(200) + (name == "odd") * 0.5) * PERIOD
        decided = np.zeros_like(time)
        for edge in edges:
            decided[time > edge + 15e-12] = VDD * (blocks._ramp_value(edge) > trip)
        data[f"v(q{name})"] = decided
        data[f"v({name}p)"], data[f"v({name}n)"] = 0.55 + ramp / 2, 0.55 - ramp / 2
        # the strongarm nodes fall 10 ps into every evaluation
        low = np.where((clock > VDD / 2) & (np.mod(time - edges[0], PERIOD) > 10e-12), 0.0, VDD)
        data[f"v(xslicer_{name}.outa)"] = low
        data[f"v(xslicer_{name}.outb)"] = np.full_like(time, VDD)
    data["v(clockp)"], data["v(clockn)"] = 0.55 + ramp / 2, 0.55 - ramp / 2
    data["v(clock_cmos)"] = VDD * (ramp > trip_clock)
    return data


def test_ramp_trips_each_slicer_and_the_comparator():
    trips = blocks.read_ramp(_ramp_data(0.004, -0.021, 0.0285), VDD)
    step_mv = blocks.RAMP_SPAN / ((blocks.RAMP_STOP - blocks.RAMP_START) / PERIOD) * 1e3
    assert trips.even * 1e3 == pytest.approx(4.0, abs=step_mv)
    assert trips.odd * 1e3 == pytest.approx(-21.0, abs=step_mv)
    assert trips.clock * 1e3 == pytest.approx(28.5, abs=0.1)
    assert 0 < trips.sensitivity * 1e3 <= step_mv


def test_ramp_refuses_a_slicer_that_never_flips():
    with pytest.raises(MeasurementError, match="flip 0 times"):
        blocks.read_ramp(_ramp_data(0.06, 0.0, 0.0), VDD)


# delays

def _phases(codes, ck, ckb, estimate, even=67e-12):
    return blocks.Phases(tuple(codes), [value % PERIOD for value in ck], [value % PERIOD for value in ckb],
                         estimate, even, even, 0.5, 0.5)


def _delay(code, slope=2.7e-12):
    return 420e-12 + slope * code


def test_absolute_delays_unwrap_over_the_sweep():
    # at 2.7 ps a code the sweep spans more than two periods, so every step must unwrap the right way
    codes = blocks.DESKEW_CODES
    sweep = _phases(codes, [_delay(c) for c in codes], [_delay(c) + 2e-12 for c in codes], _delay(64) + 3e-12)
    delays = blocks.absolute_delays(sweep)
    assert delays.codes == sorted(codes)
    assert np.allclose(delays.ck, [_delay(c) for c in delays.codes], atol=1e-15)
    assert np.allclose(delays.ckb, [_delay(c) + 2e-12 for c in delays.codes], atol=1e-15)


def test_unwrap_follows_the_code_order_not_the_deck_order():
    codes = (64, 0, 16, 112, 32, 80, 48, 96)
    delays = blocks.unwrap(codes, [_delay(c) % PERIOD for c in codes], 64, _delay(64))
    assert np.allclose([delays[c] for c in codes], [_delay(c) for c in codes], atol=1e-15)


def test_absolute_delays_refuse_a_sweep_not_anchored_at_the_drift_code():
    codes = (0, 16, 32, 48, 64, 80, 96, 112, 127)
    sweep = _phases(codes, [_delay(c) for c in codes], [_delay(c) for c in codes], _delay(0))
    with pytest.raises(MeasurementError, match="starts at code 0"):
        blocks.absolute_delays(sweep)


def test_drift_is_clock_minus_data():
    base = _phases(blocks.DESKEW_DRIFT, [_delay(64)], [_delay(64)], _delay(64))
    later = _phases(blocks.DESKEW_DRIFT, [_delay(64) + 3e-12], [_delay(64)], _delay(64), even=68e-12)
    assert blocks.drift(base, later) == pytest.approx(2e-12)
    assert blocks.drift(later, base) == pytest.approx(-2e-12)


def _delay_deck_data(ck_delay=430e-12, even=67e-12):
    codes = blocks.DESKEW_DRIFT
    stop = blocks.delay_stop(codes)
    time = np.arange(0, stop, 1e-12)
    pattern = np.zeros_like(time)
    pattern[time > blocks.DELAY_START] = VDD
    toggling = time > blocks.DELAY_TOGGLE
    pattern[toggling] = VDD * (np.floor((time[toggling] - blocks.DELAY_TOGGLE) / UI) % 2 == 0)
    # ck rises a fixed delay after every rising driver edge, ckb after every falling one
    ck = square(time, PERIOD, blocks.DELAY_TOGGLE + ck_delay)
    ck[time < blocks.DELAY_START + ck_delay] = 0.0
    ckb = square(time, PERIOD, blocks.DELAY_TOGGLE + UI + ck_delay)
    slicer = np.interp(time - even, time, pattern) - VDD / 2
    return {"time": time, "v(clock_d)": pattern, "v(data_d)": pattern, "v(ck)": ck, "v(ckb)": ckb,
            "v(evenp)": 0.5 + slicer / 2, "v(evenn)": 0.5 - slicer / 2, "v(oddp)": 0.5 + slicer / 2,
            "v(oddn)": 0.5 - slicer / 2}


def test_read_phases_of_a_known_delay():
    phases = blocks.read_phases(_delay_deck_data(), VDD, blocks.DESKEW_DRIFT)
    assert phases.even == pytest.approx(67e-12, abs=0.5e-12)
    # clock ramps cross 2.5 ps after they start, the driver steps half a sample after theirs
    expected = 430e-12 + 2e-12
    assert phases.ck[0] == pytest.approx(expected % PERIOD, abs=1e-12)
    assert phases.ckb[0] == pytest.approx(expected % PERIOD, abs=1e-12)
    assert phases.estimate == pytest.approx(expected, abs=1e-12)
    assert phases.duty_ck == pytest.approx(0.5, abs=0.02)


# serializer, settling

def test_serializer_delay_from_the_2g_edge():
    time = np.arange(0, 4e-9, 1e-12)
    ck2 = square(time, 8 * UI, blocks.WORD_CHANGE - 50e-12)
    serial = np.zeros_like(time)
    for word in blocks._marked_words():
        start = blocks.WORD_CHANGE - 50e-12 + (word - 1) * 8 * UI + 480e-12
        serial[(time > start) & (time < start + UI)] = VDD
    delay = blocks.read_serializer({"time": time, "v(ck2)": ck2, "v(serial)": serial}, VDD)
    # the clock's 5 ps ramp crosses its middle 2.5 ps after it starts
    assert delay == pytest.approx(477.5e-12, abs=1e-12)
    serial[time > 3.5e-9] = VDD
    with pytest.raises(MeasurementError, match="pulses"):
        blocks.read_serializer({"time": time, "v(ck2)": ck2, "v(serial)": serial}, VDD)


def test_settle_time_of_known_exponentials():
    time = np.arange(0, blocks.WAKE_AT + blocks.WAKE_SPAN, 2e-12)
    after = np.clip(time - blocks.WAKE_AT, 0.0, None)
    data = {"time": time}
    for name, (node, kind) in blocks.SETTLE_NODES.items():
        tau = 0.5e-9 if name == "replica_odd" else 0.1e-9
        data[node] = 0.3 + 0.1 * np.exp(-after / tau)
    settle, node = blocks.read_settle(data)
    assert node == "replica_odd"
    assert settle == pytest.approx(0.5e-9 * np.log(0.1 / blocks.SETTLE_TOLERANCE["analog"]), rel=0.01)

    data["v(pb)"] = 0.3 + 0.01 * np.sin(time / 1e-9)
    with pytest.raises(MeasurementError, match="pb still moves"):
        blocks.read_settle(data)


# demux

def _demux_data(delay, order):
    time = np.arange(0, 5e-9, 1e-12)
    first = 50e-12
    rise_at, fall_at, _ = blocks._demux_times()
    level = np.where((time > rise_at) & (time < fall_at), 0.05, -0.05)
    data = {"time": time, "v(xlane.ck)": square(time, PERIOD, first), "v(xlane.ckb)": square(time, PERIOD, first + UI),
            "v(evenp)": 0.5 + level / 2, "v(evenn)": 0.5 - level / 2, "v(oddp)": 0.5 + level / 2,
            "v(oddn)": 0.5 - level / 2}
    # the word taken at first + delay + k ns holds the bits decided on the 16 edges from first + k ns
    word_edges = first + delay + np.arange(5) * 16 * UI
    data["v(ck1)"] = square(time, 16 * UI, word_edges[0] - 2.5e-12)
    outputs = {name: np.zeros_like(time) for name in order}
    for edge in word_edges:
        window = (time > edge - 0.4e-9) & (time < edge + 0.4e-9)
        for position, name in enumerate(order):
            decided = edge - delay + position * UI
            outputs[name][window] = VDD * (rise_at < decided < fall_at)
    data |= {f"v({name})": value for name, value in outputs.items()}
    return data


def test_demux_delay_from_the_deciding_edge():
    order = [name for pair in zip((f"even{k}" for k in range(8)), (f"odd{k}" for k in range(8))) for name in pair]
    # the slicer clocks cross their middle 2.5 ps into their ramps, the word clock on its nominal edge
    assert blocks.read_demux(_demux_data(1.914e-9, order), VDD, order) == pytest.approx(1.9115e-9, abs=1e-12)
    assert blocks.read_demux(_demux_data(1.414e-9, order), VDD, order) == pytest.approx(1.4115e-9, abs=1e-12)


def test_demux_refuses_an_order_with_the_phases_swapped():
    order = [name for pair in zip((f"even{k}" for k in range(8)), (f"odd{k}" for k in range(8))) for name in pair]
    swapped = [name for pair in zip((f"odd{k}" for k in range(8)), (f"even{k}" for k in range(8))) for name in pair]
    with pytest.raises(MeasurementError):
        blocks.read_demux(_demux_data(1.914e-9, order), VDD, swapped)


def test_balanced_common_mode_at_the_crossing():
    codes = np.arange(64)
    common = 0.66 - 0.0025 * codes
    sweep = blocks.Sweep((codes - 40.5) * 0.013, None, None, None, {"even": common})
    assert blocks.balanced_common(sweep, "even") == pytest.approx(0.66 - 0.0025 * 40.5)
    # a chain that never balances is taken at the middle code
    shifted = blocks.Sweep((codes + 20) * 0.013, None, None, None, {"even": common})
    assert blocks.balanced_common(shifted, "even") == pytest.approx(0.66 - 0.0025 * 32)


def test_deck_codes_keep_the_middle_for_a_search_out_of_range():
    crossing = {"even": 27.4, "odd": 0.0, "clock": 63.0}
    codes = {"even": 27, "odd": 0, "clock": 63}
    assert blocks.deck_codes(crossing, codes) == {"even": 27, "odd": 32, "clock": 32}


# deck selection

class Recorder:
    def __init__(self):
        self.vdd, self.temp, self.corner = VDD, 25.0, "tt"
        self.root = Path(__file__).resolve().parents[1]
        self.jobs = []

    def includes(self):
        return ""

    def run_jobs(self, jobs, workers=None):
        self.jobs = [job.name for job in jobs]
        return {}


def test_a_selection_runs_the_decks_named_and_those_they_wait_for():
    setup = Recorder()
    blocks.run_blocks(setup, None, decks=("delay", "serializer"))
    assert sorted(setup.jobs) == ["dc_nominal", "dc_seed", "delay", "operating_point", "ramp", "serializer"]
    blocks.run_blocks(setup, None, decks=("demux",))
    assert setup.jobs == ["demux"]
    blocks.run_blocks(setup, None)
    assert len(setup.jobs) > 10 and "drift_temp" in setup.jobs


def test_a_selection_refuses_an_unknown_deck():
    with pytest.raises(blocks.SimulationError, match="no block deck named delay_low"):
        blocks.run_blocks(Recorder(), None, decks=("delay_low",))


# operating point shared by the delay and drift decks

OPERATING_POINT_LOG = Path(__file__).resolve().parent / "cases" / "operating_point.log"


def test_operating_point_reads_node_voltages_only():
    found = blocks.read_operating_point(OPERATING_POINT_LOG.read_text())
    assert found["nb"] == pytest.approx(0.42528506086)
    assert found["pb"] == pytest.approx(0.33518133525)
    assert found["xclock.xspine6.mid"] == pytest.approx(1.2500230311e-05)
    assert found["xsplit.c"] == pytest.approx(-1.7187751648e-06)
    assert not any("#" in name for name in found)
    assert len(found) == 10


@pytest.mark.parametrize("line", ["nb = 4.2528506086e-01", "pb = 3.3518133525e-01"])
def test_operating_point_without_a_bias_line_fails(line):
    text = OPERATING_POINT_LOG.read_text()
    with pytest.raises(MeasurementError, match="no voltage printed for"):
        blocks.read_operating_point(text.replace(line + "\n", ""))
    with pytest.raises(MeasurementError, match="no voltage printed for"):
        blocks.read_operating_point(text.replace(line, line.split(" = ")[0] + " = nan"))


def test_operating_point_of_an_empty_log_fails():
    with pytest.raises(MeasurementError):
        blocks.read_operating_point("")


def test_nodesets_carry_every_free_node_back():
    found = blocks.read_operating_point(OPERATING_POINT_LOG.read_text())
    text = blocks.nodeset_lines(found, per_line=4)
    lines = text.splitlines()
    assert lines[0].startswith(".nodeset ") and all(line.startswith("+ ") for line in lines[1:])
    read = {name: float(value) for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", text)}
    assert read == pytest.approx({name: value for name, value in found.items() if name != "codee0_src"}, rel=1e-9)


def test_nodesets_of_nothing_fail():
    with pytest.raises(MeasurementError):
        blocks.nodeset_lines({"codee0_src": 0.0})


def test_operating_point_deck_solves_at_the_drift_temperature():
    setup = Recorder()
    codes = {"even": 27, "odd": 30, "clock": 31}
    deck = blocks.operating_point_deck(setup, None, codes)
    assert f".temp {setup.temp + blocks.DRIFT_TEMP_STEP:g}\n" in deck
    control = deck[deck.index(".control"):]
    assert "\nop\nprint all\n" in control and "\ntran " not in control
    point = blocks.read_operating_point(OPERATING_POINT_LOG.read_text())
    delay = blocks.delay_deck(setup, None, codes, blocks.DESKEW_CODES, "delay", nodesets=point)
    assert delay.index(".nodeset v(") < delay.index(".control")
    assert "v(nb)=0.4252850609" in delay
    assert ".nodeset" not in blocks.delay_deck(setup, None, codes, blocks.DESKEW_CODES, "delay")


def test_serializer_deck_ends_a_word_after_its_last_change():
    deck = blocks.serializer_deck(Recorder())
    stop = float(re.search(r"^tran 2p (\S+)$", deck, re.MULTILINE).group(1))
    last = blocks.WORD_CHANGE + (blocks.SERIALIZER_WORDS - 2) * 8 * UI
    assert stop == pytest.approx(last + 8 * UI)
    marked = max(blocks._marked_words())
    assert blocks.WORD_CHANGE + (marked - 1) * 8 * UI + 12 * UI < stop


def test_drift_window_ends_at_its_own_first_segment():
    data = _delay_deck_data()
    time = data["time"]
    switch = blocks.DELAY_TOGGLE + blocks.DRIFT_FIRST + PERIOD
    later = square(time, PERIOD, blocks.DELAY_TOGGLE + 433e-12)
    data["v(ck)"] = np.where(time < switch, data["v(ck)"], later)
    early = blocks.read_phases(data, VDD, blocks.DESKEW_DRIFT, blocks.DRIFT_FIRST)
    late = blocks.read_phases(data, VDD, blocks.DESKEW_DRIFT)
    assert early.ck[0] == pytest.approx(432e-12 % PERIOD, abs=1e-12)
    assert late.ck[0] == pytest.approx(435e-12 % PERIOD, abs=1e-12)
    assert blocks.drift(early, late) == pytest.approx(3e-12, abs=1e-13)


def test_drift_decks_stop_after_their_first_segment():
    codes = {"even": 27, "odd": 30, "clock": 31}
    deck = blocks.delay_deck(Recorder(), None, codes, blocks.DESKEW_DRIFT, "drift_temp", temp_step=10.0,
                             first=blocks.DRIFT_FIRST)
    stop = float(re.search(r"^tran 2p (\S+)$", deck, re.MULTILINE).group(1))
    assert stop == pytest.approx(blocks.DELAY_TOGGLE + blocks.DRIFT_FIRST)
    assert blocks.DRIFT_FIRST < blocks.DELAY_FIRST
