import json

import numpy as np
import pytest

from conftest import load_bench
from overtia import MeasurementError, blocks, mismatch, offsets

CODES = np.arange(64)
STEP = 0.0087


def linear(centre, gain=4.0, trip=0.0):
    # slicer input rising STEP a code, balanced at the fractional code centre
    return offsets.Chain((CODES - centre) * STEP, np.full(64, gain), trip)


# pad referral

def test_linear_chain_offset_is_the_input_error_over_the_gain():
    chain = linear(30.5, gain=4.0, trip=0.010)
    assert offsets.pad_offset(chain, 32) == pytest.approx((0.010 - 1.5 * STEP) / 4.0)
    assert offsets.pad_offset(chain, 20) == pytest.approx((0.010 + 10.5 * STEP) / 4.0)
    # a code above the balance already decides 1 at the mid level, so the pad must fall to trip it
    assert offsets.pad_offset(chain, 40) < 0 < offsets.pad_offset(chain, 30)


def test_saturating_chain_is_referred_by_its_local_gain():
    # slicer input A tanh((s (code - c0) + a pad) / W): the pad offset that trips it is known in closed form
    amplitude, width, step, gain, centre, trip = 0.35, 0.12, 0.009, 1.0, 29.3, 0.015
    argument = step * (CODES - centre) / width
    chain = offsets.Chain(amplitude * np.tanh(argument), amplitude * gain / width / np.cosh(argument) ** 2, trip)
    for code in (10, 32, 55):
        exact = (width * np.arctanh(trip / amplitude) - step * (code - centre)) / gain
        assert offsets.pad_offset(chain, code) == pytest.approx(exact, rel=0.01)
    # one gain taken at the code itself would miss by far more where the pair saturates
    single = (trip - chain.sweep[55]) / chain.gain[55]
    assert abs(single - offsets.pad_offset(chain, 55)) > 0.2 * abs(offsets.pad_offset(chain, 55))


def test_trip_beyond_the_range_gives_a_large_offset_on_the_end_gain():
    chain = linear(70.0, gain=4.0)
    assert offsets.pad_offset(chain, 63) == pytest.approx(7 * STEP / 4.0)
    assert offsets.pad_offset(chain, 32) == pytest.approx(38 * STEP / 4.0)
    chain = linear(-5.0, gain=2.0)
    assert offsets.pad_offset(chain, 0) == pytest.approx(-5 * STEP / 2.0)


def test_pad_offset_refuses_a_code_outside_the_range():
    for code in (-1, 64, 31.5):
        with pytest.raises(MeasurementError, match="whole code"):
            offsets.pad_offset(linear(30), code)


def test_chain_refuses_garbled_sweeps():
    good = (CODES - 30) * STEP
    with pytest.raises(MeasurementError, match="63 values"):
        offsets.Chain(good[:-1], np.ones(63), 0.0)
    with pytest.raises(MeasurementError, match="not finite"):
        offsets.Chain(np.where(CODES == 5, np.nan, good), np.ones(64), 0.0)
    with pytest.raises(MeasurementError, match="does not rise"):
        offsets.Chain(-good, np.ones(64), 0.0)
    with pytest.raises(MeasurementError, match="gain"):
        offsets.Chain(good, -np.ones(64), 0.0)
    with pytest.raises(MeasurementError, match="trip"):
        offsets.Chain(good, np.ones(64), float("nan"))
    with pytest.raises(MeasurementError, match="not a list"):
        offsets.Chain("sweep", np.ones(64), 0.0)


# out of range and worst

def test_out_of_range_follows_the_logic_rule():
    assert offsets.ran_out_of_range(linear(70.0), 63)
    assert offsets.ran_out_of_range(linear(-3.0), 0)
    assert not offsets.ran_out_of_range(linear(62.5), 62)
    assert not offsets.ran_out_of_range(linear(62.5), 63)
    assert not offsets.ran_out_of_range(linear(0.5), 0)
    assert not offsets.ran_out_of_range(linear(70.0), 40)


def test_worst_takes_the_largest_magnitude_in_either_order():
    first = {(1, "even"): 0.002, (2, "odd"): -0.004}
    assert offsets.worst(first) == ((2, "odd"), -0.004)
    assert offsets.worst(dict(reversed(list(first.items())))) == ((2, "odd"), -0.004)
    second = {(3, "clock"): 0.006, (4, "even"): -0.001}
    assert offsets.worst(second) == ((3, "clock"), 0.006)
    assert offsets.worst(dict(reversed(list(second.items())))) == ((3, "clock"), 0.006)


def test_worst_refuses_nothing_or_a_missing_value():
    with pytest.raises(MeasurementError, match="no offsets"):
        offsets.worst({})
    with pytest.raises(MeasurementError, match="not finite"):
        offsets.worst({(1, "even"): 0.001, (2, "odd"): float("nan")})


# files to and from the logic

def test_search_files_round_trip(tmp_path):
    chains = {seed: {name: linear(20 + seed, trip=0.001) for name in offsets.SLICERS} for seed in (1, 2)}
    offsets.write_search_input(tmp_path / "in.json", chains, 0.007)
    tables, noise = offsets.read_search_input(tmp_path / "in.json")
    assert noise == pytest.approx(0.007)
    assert np.allclose(tables[2]["odd"], (CODES - 22) * STEP - 0.001)

    out = tmp_path / "out.json"
    out.write_text(json.dumps({"codes": {"1": {"even": 21, "odd": 20, "clock": 21},
                                         "2": {"even": 22, "odd": 21, "clock": 23}}, "flagged": [[2, "clock"]]}))
    assert offsets.read_search_result(out, chains)[2]["clock"] == 23
    assert offsets.read_flagged(out) == [(2, "clock")]


def test_search_files_refuse_garbled_input(tmp_path):
    path = tmp_path / "file.json"
    with pytest.raises(MeasurementError, match="not found"):
        offsets.read_search_input(path)
    path.write_text("{truncated")
    with pytest.raises(MeasurementError, match="not JSON"):
        offsets.read_search_input(path)
    path.write_text(json.dumps({"noise_rms": 0.007, "seeds": {"1": {"even": [0.0] * 64, "odd": [0.0] * 64}}}))
    with pytest.raises(MeasurementError, match="garbled"):
        offsets.read_search_input(path)
    path.write_text(json.dumps({"noise_rms": 0.007, "seeds": {"1": {name: [0.0] * 60 for name in offsets.SLICERS}}}))
    with pytest.raises(MeasurementError, match="60 values"):
        offsets.read_search_input(path)

    path.write_text(json.dumps({"codes": {"1": {"even": 21, "odd": 20, "clock": 64}}, "flagged": []}))
    with pytest.raises(MeasurementError, match="outside"):
        offsets.read_search_result(path, [1])
    path.write_text(json.dumps({"codes": {"1": {"even": 21, "odd": 20, "clock": 3}}, "flagged": []}))
    with pytest.raises(MeasurementError, match="expected"):
        offsets.read_search_result(path, [1, 2])
    path.write_text(json.dumps({"codes": {"1": {"even": "x", "odd": 20, "clock": 3}}, "flagged": [[1, "left"]]}))
    with pytest.raises(MeasurementError, match="garbled"):
        offsets.read_search_result(path, [1])
    with pytest.raises(MeasurementError, match="left"):
        offsets.read_flagged(path)


# the bench's report

def test_report_prints_the_worst_before_and_after(capsys):
    bench = load_bench("offset")
    chains = {1: {"even": linear(35.5), "odd": linear(30.2), "clock": linear(32.5)},
              2: {"even": linear(36.0), "odd": linear(26.0, gain=2.0), "clock": linear(70.0)}}
    codes = {1: {"even": 35, "odd": 30, "clock": 32}, 2: {"even": 36, "odd": 25, "clock": 63}}
    nominal = blocks.Sweep((CODES - 33.2) * STEP, None, None, None, None)
    bench.report(chains, codes, [(2, "odd")], nominal, 0.007)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["offset_before_mv"]) == pytest.approx(38 * STEP / 4.0 * 1e3, abs=1e-3)
    assert printed["offset_before_seed"] == "2"
    assert float(printed["offset_before_odd_mv"]) == pytest.approx(6 * STEP / 2.0 * 1e3, abs=1e-3)
    assert float(printed["offset_after_mv"]) == pytest.approx(7 * STEP / 4.0 * 1e3, abs=1e-3)
    assert float(printed["offset_after_even_mv"]) == pytest.approx(0.5 * STEP / 4.0 * 1e3, abs=1e-3)
    assert float(printed["offset_after_odd_mv"]) == pytest.approx(1.0 * STEP / 2.0 * 1e3, abs=1e-3)
    # searches, not seeds: seed 2's clock ran out at 63 and the logic flagged its odd search
    assert printed["search_out_of_range"] == "2"
    assert printed["code_clock_max"] == "63"
    assert float(printed["code_centre"]) == pytest.approx(33.2)


# mismatch of the simulated instances

def test_lane_paths_give_the_lane_table_values(tmp_path):
    lane = load_bench("lane")
    bench = lane.Bench("tt", None, tmp_path)
    files = bench.subcircuit_files()
    prefixes = blocks.FRONT_PREFIXES | blocks.SLICER_PREFIXES
    whole = mismatch.table(3, mismatch.transistors("slice", files, "xslice"))
    part = mismatch.table(3, offsets.lane_paths(files, prefixes))
    assert part == {path: value for path, value in whole.items() if path.startswith(tuple(prefixes))}
    assert len(part) > 50
    with pytest.raises(MeasurementError, match="holds no instance xnothing"):
        offsets.lane_paths(files, {"xslice.xlane.xnothing.": "x."})


# gain sweeps in the code sweep log

def _printed(tables):
    lines = []
    for columns in tables:
        lines += ["Index   v-sweep " + " ".join(columns), "-" * 40]
        lines += [f"{row}\t{row:.6e}\t" + "\t".join(f"{columns[name][row]:.6e}" for name in columns)
                  for row in range(64)]
    return "\n".join(lines) + "\n"


def test_read_dc_reads_the_gain_sweeps():
    values = {name: np.linspace(-0.2, 0.3, 64) for name in ("veven", "vodd", "vclock", "vpad", "ceven", "codd",
                                                              "cclock")}
    gains = {"geven": np.full(64, 4.5), "godd": np.full(64, 2.0), "gclock": np.linspace(1, 5, 64)}
    sweep = blocks.read_dc(_printed([values, gains]), gain=True)
    assert sweep.gain["odd"][10] == pytest.approx(2.0)
    assert sweep.gain["clock"][63] == pytest.approx(5.0)
    with pytest.raises(MeasurementError, match="gclock"):
        blocks.read_dc(_printed([values, {"geven": gains["geven"], "godd": gains["godd"]}]), gain=True)


# the bench's short ramp

def test_short_ramp_trips_each_slicer():
    bench = load_bench("offset")
    period, ui, vdd = blocks.CLOCK_PERIOD, blocks.UI, 0.7
    time = np.arange(0, bench.RAMP_STOP + 0.2e-9, 1e-12)

    def ramp(at, span=bench.RAMP_SPAN):
        return np.interp(at, [blocks.RAMP_START, bench.RAMP_STOP], [-span / 2, span / 2])

    def clock(delay):
        phase = np.mod(time - delay, period)
        return vdd * np.clip(np.minimum(phase / 5e-12, (period / 2 - phase) / 5e-12 + 1), 0.0, 1.0)

    data = {"time": time, "v(ck)": clock(50e-12), "v(ckb)": clock(50e-12 + ui)}
    for name, trip, delay in (("even", 0.017, 50e-12), ("odd", -0.031, 50e-12 + ui)):
        decided = np.zeros_like(time)
        for edge in delay + np.arange(40) * period:
            decided[time > edge + 15e-12] = vdd * (ramp(edge) > trip)
        data[f"v(q{name})"] = decided
        data[f"v({name}p)"], data[f"v({name}n)"] = 0.55 + ramp(time) / 2, 0.55 - ramp(time) / 2
        data[f"v(xslicer_{name}.outa)"] = np.where(np.mod(time - delay, period) < 20e-12, 0.0, vdd)
        data[f"v(xslicer_{name}.outb)"] = np.full_like(time, vdd)
    clock_ramp = ramp(time, blocks.CLOCK_RAMP_SPAN)
    data["v(clockp)"], data["v(clockn)"] = 0.55 + clock_ramp / 2, 0.55 - clock_ramp / 2
    data["v(clock_cmos)"] = vdd * (clock_ramp > 0.022)

    trips = blocks.read_ramp(data, vdd, stop=bench.RAMP_STOP)
    resolution = bench.RAMP_SPAN / ((bench.RAMP_STOP - blocks.RAMP_START) / period)
    assert trips.even == pytest.approx(0.017, abs=resolution)
    assert trips.odd == pytest.approx(-0.031, abs=resolution)
    assert trips.clock == pytest.approx(0.022, abs=1e-4)
