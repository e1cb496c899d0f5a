import re

import numpy as np
import pytest
from scipy.optimize import brentq

from linkcases import DELAY, HIGH, LOW, PHASES, bump, known_edges, known_one, known_zero, rc_parameters
from overtia import MeasurementError, budget
from overtia.budget import (Q, RANDOM_JITTER_RMS, crosstalk_extremes, format_budget, random_jitter,
                            residual_offset, spacing_error, threshold_opening, timing_budget, timing_margin_ui,
                            trained_threshold, training_eye_centre, voltage_budget)
from overtia.cli import main
from overtia.parameters import UI
from overtia.responses import crosstalk_peak

CODES = list(range(0, 129, 16))
JITTER = {"early": 2e-12, "late": 1e-12}
SAMPLE = DELAY + 40e-12


def parameters(**changes):
    changes.setdefault("clock_jitter", dict(JITTER))
    return rc_parameters(**changes)


def residual_at(residual, mid_level=0.0, step=-3e-3):
    # offsets["even"] is the threshold at code_reference, which the search keeps when it lies just above mid
    return dict(mid_level=mid_level, replica_step=step, offsets={"even": mid_level + residual, "odd": 0.0,
                                                                 "clock": 0.0})


def side(budget_, name):
    found = next(item for item in budget_.sides if item.name == name)
    return {term.figure: term.value for term in found.terms}


# voltage

def test_voltage_sides_from_the_trained_threshold():
    found = voltage_budget(parameters(noise_rms=1.5e-3, slicer_sensitivity=2.5e-3, **residual_at(1.2e-3, 0.012)),
                           PHASES, sample_phase=SAMPLE)
    x = SAMPLE - DELAY
    threshold = 0.012 + 1.2e-3
    assert found.threshold == pytest.approx(threshold)
    assert side(found, "ones") == pytest.approx({
        "worst_case": known_one(x) - threshold, "residual_offset": -1.8e-3, "crosstalk": 0.0,
        "slicer_sensitivity": -2.5e-3, "noise": -Q * 1.5e-3}, abs=1e-5)
    assert side(found, "zeros") == pytest.approx({
        "worst_case": threshold - known_zero(x), "residual_offset": -1.2e-3, "crosstalk": 0.0,
        "slicer_sensitivity": -2.5e-3, "noise": -Q * 1.5e-3}, abs=1e-5)
    ones = known_one(x) - 0.012 - 3e-3 - 2.5e-3 - Q * 1.5e-3
    zeros = 0.012 - known_zero(x) - 2.5e-3 - Q * 1.5e-3
    assert found.margin == pytest.approx(min(ones, zeros), abs=1e-5)


def test_a_moved_threshold_moves_each_side_once_by_exactly_that_amount():
    base = voltage_budget(parameters(**residual_at(1e-3, 0.0)), PHASES, sample_phase=SAMPLE)
    moved = voltage_budget(parameters(**residual_at(1e-3, 0.025)), PHASES, sample_phase=SAMPLE)
    assert moved.sides[0].margin - base.sides[0].margin == pytest.approx(-0.025, abs=1e-9)
    assert moved.sides[1].margin - base.sides[1].margin == pytest.approx(+0.025, abs=1e-9)


@pytest.mark.parametrize("residual", [0.3e-3, 2.7e-3])
def test_the_residual_splits_between_the_sides_and_leaves_the_margins(residual):
    found = voltage_budget(parameters(**residual_at(residual)), PHASES, sample_phase=SAMPLE)
    reference = voltage_budget(parameters(**residual_at(1.5e-3)), PHASES, sample_phase=SAMPLE)
    assert side(found, "ones")["residual_offset"] == pytest.approx(-(3e-3 - residual))
    assert side(found, "zeros")["residual_offset"] == pytest.approx(-residual)
    assert [item.margin for item in found.sides] == pytest.approx([item.margin for item in reference.sides])


def test_inverting_replica_trains_above_the_mid_level_too():
    found = parameters(**residual_at(1e-3, step=3e-3))
    assert residual_offset(found) == pytest.approx(1e-3)
    assert trained_threshold(found) == pytest.approx(1e-3)


def test_no_code_above_the_mid_level_fails():
    with pytest.raises(MeasurementError, match="decides zero"):
        trained_threshold(parameters(**residual_at(-0.3)))


@pytest.mark.parametrize("rise, fall", [(4e-3, -9e-3), (9e-3, -4e-3)])
def test_crosstalk_costs_each_side_its_own_direction(rise, fall):
    # narrow bumps peaking at the sampling phase, so one neighbour edge sets each extreme
    crosstalk = {"left_rise": bump(rise, delay=SAMPLE - 20e-12, width=40e-12),
                 "left_fall": bump(fall, delay=SAMPLE - 20e-12, width=40e-12),
                 "right_rise": bump(0.0), "right_fall": bump(0.0)}
    found = parameters(crosstalk=crosstalk)
    down, up = crosstalk_extremes(found, [SAMPLE])
    assert up[0] == pytest.approx(rise, rel=1e-3)
    assert down[0] == pytest.approx(-fall, rel=1e-3)
    assert max(down[0], up[0]) == pytest.approx(crosstalk_peak(found, [SAMPLE])[0])
    terms = voltage_budget(found, PHASES, sample_phase=SAMPLE)
    assert side(terms, "ones")["crosstalk"] == pytest.approx(-down[0])
    assert side(terms, "zeros")["crosstalk"] == pytest.approx(-up[0])


# timing

def opening_edges(mid, step):
    # ones must clear mid + step, zeros stay below mid
    def crossing(function, low, high):
        return brentq(function, low, high, xtol=1e-18)

    left = max(crossing(lambda x: known_one(x) - mid - step, 1e-15, UI - 1e-15),
               crossing(lambda x: mid - known_zero(x), 1e-15, UI - 1e-15))
    right = min(crossing(lambda x: known_one(x) - mid - step, UI, 2 * UI),
                crossing(lambda x: mid - known_zero(x), UI, 2 * UI))
    return DELAY + left, DELAY + right


def test_opening_at_both_trained_thresholds():
    found = threshold_opening(parameters(**residual_at(1e-3, 0.05, step=-20e-3)), PHASES)
    left, right = opening_edges(0.05, 20e-3)
    assert found.left == pytest.approx(left, abs=0.02e-12)
    assert found.right == pytest.approx(right, abs=0.02e-12)
    assert found.slope_left > 0 and found.slope_right > 0


def test_timing_terms_of_each_side():
    ck = [250e-12 + 1.5e-12 * code for code in CODES]
    ckb = [250e-12 + 1.6e-12 * code for code in CODES]
    found = parameters(ck_delay=ck, ckb_delay=ckb, drift={"temp_10c": 1e-12, "supply_1pct": -2e-12},
                       slicer_aperture=4e-12, noise_rms=0.0)
    timing = timing_budget(found, PHASES)
    left, right = opening_edges(0.0, abs(found.replica_step))
    early, late = side(timing, "early"), side(timing, "late")
    assert early["half_width"] + late["half_width"] == pytest.approx(right - left, abs=0.02e-12)
    assert early["half_width"] == pytest.approx(late["half_width"])
    # the sweep reaches 1.5 UI past code 0's delay, code 62 on a 1.5 ps line, where ckb is 6.2 ps late
    assert early["duty_cycle"] == late["duty_cycle"] == pytest.approx(-6.2e-12 / 2)
    for terms in (early, late):
        assert terms["deskew_step"] == pytest.approx(-1.6e-12 / 2)
        assert terms["drift"] == pytest.approx(-3e-12)
        assert terms["aperture"] == pytest.approx(-2e-12)
        assert terms["random"] == pytest.approx(-Q * np.sqrt(2) * RANDOM_JITTER_RMS)
    assert early["clock_jitter"] == pytest.approx(-2e-12)
    assert late["clock_jitter"] == pytest.approx(-1e-12)
    assert timing.margin == pytest.approx(min(sum(early.values()), sum(late.values())))


def test_spacing_error_in_both_orders():
    ck = [250e-12 + 1.5e-12 * code for code in CODES]
    later = [delay + 5e-12 for delay in ck]
    assert spacing_error(parameters(ck_delay=ck, ckb_delay=later))[0] == pytest.approx(5e-12)
    assert spacing_error(parameters(ck_delay=later, ckb_delay=ck))[0] == pytest.approx(-5e-12)
    for order in ((ck, later), (later, ck)):
        timing = timing_budget(parameters(ck_delay=order[0], ckb_delay=order[1]), PHASES)
        assert side(timing, "early")["duty_cycle"] == pytest.approx(-2.5e-12)


@pytest.mark.parametrize("shift, early, late", [(2e-12, 0.0, -2e-12), (-3e-12, -3e-12, 0.0)])
def test_a_shifted_sampling_point_costs_the_side_it_moves_toward(monkeypatch, shift, early, late):
    monkeypatch.setattr(budget, "training_eye_centre", lambda parameters_, threshold, phases, near: near + shift)
    timing = timing_budget(parameters(), PHASES)
    assert side(timing, "early")["centring"] == pytest.approx(early)
    assert side(timing, "late")["centring"] == pytest.approx(late)


@pytest.mark.parametrize("jitter", [{"early": 3e-12, "late": 0.5e-12}, {"early": 0.5e-12, "late": 3e-12}])
def test_clock_jitter_peaks_stay_on_their_sides(jitter):
    timing = timing_budget(parameters(clock_jitter=jitter), PHASES)
    assert side(timing, "early")["clock_jitter"] == pytest.approx(-jitter["early"])
    assert side(timing, "late")["clock_jitter"] == pytest.approx(-jitter["late"])
    assert timing.limiting == ("early" if jitter["early"] > jitter["late"] else "late")


def test_noise_through_the_edge_slope():
    assert random_jitter(0.0, 1.0) == pytest.approx(Q * np.sqrt(2) * 0.5e-12)
    assert random_jitter(2e-3, 2e-3 / 1e-12) == pytest.approx(Q * np.sqrt(1.5) * 1e-12)
    with pytest.raises(MeasurementError, match="slope"):
        random_jitter(1e-3, 0.0)


def test_training_eye_of_first_order_edges_is_centred_with_the_worst_case():
    found = parameters()
    left, right = known_edges(0.0)
    assert training_eye_centre(found, 0.0, PHASES, (left + right) / 2) == pytest.approx(
        (left + right) / 2, abs=0.05e-12)


def test_closed_eye_has_no_timing_budget():
    with pytest.raises(MeasurementError, match="closed"):
        timing_budget(parameters(mid_level=HIGH + 0.01, offsets={"even": HIGH + 0.012, "odd": 0, "clock": 0}),
                      PHASES)


def test_missing_or_garbled_clock_jitter_fails():
    with pytest.raises(MeasurementError, match="clock jitter"):
        timing_budget(parameters(clock_jitter={}), PHASES)
    for garbled in ({"early": 1e-12}, {"early": -1e-12, "late": 1e-12}, {"early": float("nan"), "late": 0.0},
                    {"early": "1p", "late": 0.0}):
        with pytest.raises(MeasurementError, match="clock jitter"):
            parameters(clock_jitter=garbled)


# printing

def test_printed_figures_add_up():
    found = parameters(mid_level=0.01, offsets={"even": 0.0115, "odd": 0, "clock": 0}, noise_rms=2e-3)
    voltage, timing = voltage_budget(found), timing_budget(found)
    text = format_budget(found, voltage, timing)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    sides = {}
    for quantity, unit, names in (("voltage", "mv", ("ones", "zeros")), ("timing", "ps", ("early", "late"))):
        for name in names:
            prefix = f"{quantity}_{name}_"
            total = sum(value for key, value in figures.items()
                        if key.startswith(prefix) and key.endswith(f"_{unit}") and key != f"{prefix}margin_{unit}")
            assert figures[f"{prefix}margin_{unit}"] == pytest.approx(total, abs=0.05)
            sides[name] = figures[f"{prefix}margin_{unit}"]
    assert figures["voltage_margin_mv"] == pytest.approx(min(sides["ones"], sides["zeros"]), abs=0.01)
    assert figures["timing_margin_ui"] == pytest.approx(2 * min(sides["early"], sides["late"]) * 1e-12 / UI,
                                                        abs=5e-4)
    assert figures["timing_margin_ui"] == pytest.approx(timing_margin_ui(found, timing), abs=1e-4)
    assert figures["timing_early_clock_jitter_ps"] == pytest.approx(-2.0)
    assert figures["timing_late_clock_jitter_ps"] == pytest.approx(-1.0)
    assert "estimates" in text and "0.5 ps rms" in text and figures["assumed_q"] == Q


def test_budget_command(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    parameters(mid_level=0.01, offsets={"even": 0.011, "odd": 0, "clock": 0}).write(path)
    assert main(["budget", str(path)]) == 0
    assert "voltage_margin_mv = " in capsys.readouterr().out
    rc_parameters().write(path)
    assert main(["budget", str(path)]) == 1
    assert "clock jitter" in capsys.readouterr().err
    assert main(["budget", str(tmp_path / "missing.json")]) == 1
    assert "not found" in capsys.readouterr().err
