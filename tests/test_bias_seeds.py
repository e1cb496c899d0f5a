import math

import pytest

from conftest import ROOT, load_bench
from overtia import mismatch
from overtia.errors import MeasurementError

seeds = load_bench("bias_seeds")

FILES = [ROOT / "cells" / f"{cell}.sp" for cell in seeds.CELLS] + [
    ROOT / "netlist" / f"{name}.sp" for name in
    ("tx_serializer", "clock_serializer", "rx_frontend", "rx_demux8", "clock_lane", "rx_lane", "slice")]


def printed(*rows):
    return "\n".join(["Circuit: bias", "Doing analysis at TEMP = 25", *rows, "ngspice done"])


def test_results_read_back_per_case():
    text = printed("result nominal 1.488e-02 1.171e-02 5.404e-04 8.019e-03",
                   "result seed1 1.355e-02 1.067e-02 5.100e-04 7.300e-03")
    results = seeds.read_results(text, ["nominal", "seed1"])
    assert results["nominal"] == {"front_end": 1.488e-02, "clock_receiver": 1.171e-02, "bias": 5.404e-04,
                                  "m1": 8.019e-03}
    assert results["seed1"]["front_end"] == 1.355e-02


@pytest.mark.parametrize("rows, match", [
    (["result nominal 1.488e-02 1.171e-02 5.404e-04 8.019e-03"], "no operating point printed for seed1"),
    (["result nominal 1.488e-02 1.171e-02 5.404e-04", "result seed1 1 1 1 1"], "four numbers"),
    (["result nominal 1.488e-02 nan 5.404e-04 8.0e-03", "result seed1 1 1 1 1"], "four numbers"),
    (["result nominal 1 1 1 1", "result seed1 1 1 1 1", "result seed1 1 1 1 1"], "printed twice"),
    (["result nominal 1 1 1 1", "result seed1 1 -2e-3 1 1"], "returns current"),
])
def test_missing_or_garbled_results_fail(rows, match):
    with pytest.raises(MeasurementError, match=match):
        seeds.read_results(printed(*rows), ["nominal", "seed1"])


def test_operating_point_energy_counts_a_sixteenth_of_the_clock_receiver():
    # 0.7 V x (10 + 0.5 + 16/16) mA = 8.05 mW at 16 Gb/s
    currents = {"front_end": 10e-3, "bias": 0.5e-3, "clock_receiver": 16e-3, "m1": 5e-3}
    assert seeds.op_energy_pj(currents, 0.7) == pytest.approx(8.05e-3 / 16e9 * 1e12, rel=1e-12)
    doubled = dict(currents, clock_receiver=32e-3)
    assert seeds.op_energy_pj(doubled, 0.7) - seeds.op_energy_pj(currents, 0.7) == pytest.approx(
        0.7 * 1e-3 / 16e9 * 1e12, rel=1e-12)


def test_implied_energy_carries_the_lanes_rest_to_every_seed():
    implied = seeds.implied_energy_pj({1: 0.50, 2: 0.62, 3: 0.45}, 0.70)
    assert implied == pytest.approx({1: 0.70, 2: 0.82, 3: 0.65})
    implied = seeds.implied_energy_pj({1: 0.62, 2: 0.50}, 0.70, lane_seed=2)
    assert implied == pytest.approx({1: 0.82, 2: 0.70})


@pytest.mark.parametrize("energies, lane, match", [
    ({2: 0.5, 3: 0.6}, 0.7, "seed 1 is not among"),
    ({1: 0.8, 2: 0.6}, 0.7, "below its class-A part"),
    ({1: 0.5, 2: 0.6}, 0.0, "must be positive"),
])
def test_implied_energy_refuses_a_bad_anchor(energies, lane, match):
    with pytest.raises(MeasurementError, match=match):
        seeds.implied_energy_pj(energies, lane)


def test_spread_in_both_orders():
    assert seeds.spread([1.0, 3.0]) == pytest.approx((1.0, 3.0, math.sqrt(2)))
    assert seeds.spread([3.0, 1.0]) == pytest.approx((1.0, 3.0, math.sqrt(2)))
    assert seeds.spread([2.0, 5.0, 2.0]) == pytest.approx((2.0, 5.0, math.sqrt(3)))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_spread_refuses_too_few_or_bad_values(values):
    with pytest.raises(MeasurementError, match="spread needs"):
        seeds.spread(values)


def test_sensitivities_rank_by_energy_in_both_orders():
    base = {"front_end": 10e-3, "clock_receiver": 8e-3, "bias": 0.3e-3, "m1": 5e-3}
    small = dict(base, front_end=10.1e-3)
    # 1.6 mA in the clock receiver counts as 0.1 mA, so the 0.3 mA front-end change ranks first
    clock = dict(base, clock_receiver=9.6e-3)
    large = dict(base, front_end=9.7e-3)
    for order in (["a", "b", "c"], ["c", "b", "a"]):
        cases = {"a": small, "b": clock, "c": large}
        results = {"nominal": base} | {name: cases[name] for name in order}
        ranked = seeds.sensitivities(results)
        assert [name for name, _ in ranked][0] == "c"
        assert ranked[0][1]["front_end"] == pytest.approx(-0.3e-3)
        assert {name for name, _ in ranked[1:]} == {"a", "b"}


def test_sensitivities_need_the_nominal_point():
    with pytest.raises(MeasurementError, match="no nominal"):
        seeds.sensitivities({"a": {"front_end": 1, "clock_receiver": 1, "bias": 1, "m1": 1}})


def test_seed_alters_take_the_lanes_own_draw():
    lane_paths = mismatch.transistors("slice", FILES, "xslice")
    paths = seeds.block_paths(FILES)
    alters = seeds.seed_alters(3, lane_paths, paths)
    assert len(alters) == len(paths)
    expected = mismatch.draw(3, "xslice.xbias.nmn1", lane_paths["xslice.xbias.nmn1"])
    assert f"alter @n.xbias.nmn1[delvtrand]={expected:.6e}" in alters
    expected = mismatch.draw(3, "xslice.xclock.xtia.nm1", lane_paths["xslice.xclock.xtia.nm1"])
    assert f"alter @n.xclock_tia.nm1[delvtrand]={expected:.6e}" in alters
    assert not any("xspine" in line or "xcmos" in line for line in alters)


def test_seed_alters_refuse_a_device_set_that_differs_from_the_lane():
    lane_paths = mismatch.transistors("slice", FILES, "xslice")
    paths = seeds.block_paths(FILES)
    paths.pop("xbias.nmn4")
    with pytest.raises(MeasurementError, match="only in lane"):
        seeds.seed_alters(1, lane_paths, paths)


def test_one_sigma_alters_scale_with_fins():
    cases = seeds.one_sigma_alters({"xbias.nmn1": 4, "xbias.nmp1": 1})
    assert cases["xbias.nmn1"] == (["alter @n.xbias.nmn1[delvtrand]=5.000000e-03"],
                                   ["alter @n.xbias.nmn1[delvtrand]=0"])
    assert cases["xbias.nmp1"][0] == ["alter @n.xbias.nmp1[delvtrand]=1.000000e-02"]
