import re

import pytest

from linkcases import (DELAY, HIGH, LOW, PHASES, TAU_FALL, TAU_RISE, known_edges, known_one, known_zero,
                       rc_parameters)
from overtia import MeasurementError
from overtia.budget import (PEAK_TO_PEAK, RANDOM_JITTER_RMS, format_budget, timing_budget, training_eye_centre,
                            voltage_budget)
from overtia.cli import main
from overtia.parameters import UI

CODES = list(range(0, 129, 16))


def terms(budget):
    return {term.figure: term.value for term in budget.terms}


def test_voltage_terms_at_a_given_sampling_phase():
    parameters = rc_parameters(mid_level=0.012, noise_rms=1.5e-3, replica_step=3e-3, slicer_sensitivity=2.5e-3)
    sample = DELAY + 40e-12
    budget = voltage_budget(parameters, PHASES, sample_phase=sample)
    x = sample - DELAY
    worst = min(known_one(x), -known_zero(x))
    assert terms(budget) == pytest.approx({
        "worst_case": worst, "residual_offset": -1.5e-3, "mid_level_error": -0.012, "noise": -PEAK_TO_PEAK * 1.5e-3,
        "crosstalk": 0.0, "slicer_sensitivity": -2.5e-3}, abs=1e-4)
    assert budget.margin == pytest.approx(worst - 1.5e-3 - 0.012 - PEAK_TO_PEAK * 1.5e-3 - 2.5e-3, abs=1e-4)


@pytest.mark.parametrize("swapped, side", [(False, "zeros"), (True, "ones")])
def test_voltage_budget_starts_from_the_smaller_margin(swapped, side):
    # levels sit symmetric about zero, so swapping the edges mirrors the eye and the nearer side
    parameters = rc_parameters(tau_rise=TAU_FALL, tau_fall=TAU_RISE) if swapped else rc_parameters()
    left, right = known_edges(0.0)
    budget = voltage_budget(parameters, PHASES, sample_phase=left + 3e-12)
    x = left + 3e-12 - DELAY
    assert side in budget.terms[0].name
    assert budget.terms[0].value == pytest.approx(min(known_one(x), -known_zero(x)), abs=1e-4)


def test_residual_offset_of_an_inverting_replica():
    budget = voltage_budget(rc_parameters(replica_step=-3e-3), PHASES, sample_phase=DELAY + 40e-12)
    assert terms(budget)["residual_offset"] == pytest.approx(-1.5e-3)


def test_mid_level_error_counts_either_way():
    above = voltage_budget(rc_parameters(mid_level=0.02), PHASES, sample_phase=DELAY + 40e-12)
    below = voltage_budget(rc_parameters(mid_level=-0.02), PHASES, sample_phase=DELAY + 40e-12)
    assert terms(above)["mid_level_error"] == terms(below)["mid_level_error"] == pytest.approx(-0.02)


def test_timing_terms():
    ck = [250e-12 + 1.5e-12 * code for code in CODES]
    ck[5] += 24e-12
    ckb = [260e-12 + 2e-12 * code for code in CODES]
    parameters = rc_parameters(mid_level=0.3 * (HIGH - LOW) + LOW, ck_delay=ck, ckb_delay=ckb, duty_ck=0.52,
                               duty_ckb=0.47, drift={"temp_10c": 1e-12, "supply_1pct": -2e-12},
                               slicer_aperture=4e-12)
    budget = timing_budget(parameters, PHASES)
    left, right = known_edges(parameters.mid_level)
    found = terms(budget)
    assert found["worst_case"] == pytest.approx(right - left, abs=0.02e-12)
    assert found["random_jitter"] == pytest.approx(-PEAK_TO_PEAK * RANDOM_JITTER_RMS)
    assert found["deskew_step"] == pytest.approx(-(1.5e-12 + 24e-12 / 16) / 2)
    assert found["duty_cycle"] == pytest.approx(-0.03 * 2 * UI)
    assert found["aperture"] == pytest.approx(-4e-12)
    assert found["drift"] == pytest.approx(-3e-12)
    assert abs(found["centring"]) < 0.1e-12
    assert budget.margin == pytest.approx(sum(found.values()))


def test_duty_cycle_takes_the_worse_clock_in_both_orders():
    first = timing_budget(rc_parameters(duty_ck=0.53, duty_ckb=0.49), PHASES)
    second = timing_budget(rc_parameters(duty_ck=0.49, duty_ckb=0.53), PHASES)
    assert terms(first)["duty_cycle"] == terms(second)["duty_cycle"] == pytest.approx(-0.03 * 2 * UI)


def test_training_eye_of_first_order_edges_is_centred_with_the_worst_case():
    parameters = rc_parameters()
    left, right = known_edges(0.0)
    assert training_eye_centre(parameters, 0.0, PHASES, (left + right) / 2) == pytest.approx(
        (left + right) / 2, abs=0.05e-12)


def test_closed_eye_has_no_timing_budget():
    with pytest.raises(MeasurementError, match="closed"):
        timing_budget(rc_parameters(mid_level=HIGH + 0.01), PHASES)


def test_printed_figures_add_up():
    parameters = rc_parameters(mid_level=0.01, noise_rms=2e-3)
    voltage = voltage_budget(parameters)
    timing = timing_budget(parameters)
    text = format_budget(parameters, voltage, timing)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    volts = sum(value for name, value in figures.items() if name.startswith("voltage_") and name.endswith("_mv")
                and name != "voltage_margin_mv")
    times = sum(value for name, value in figures.items() if name.startswith("timing_") and name.endswith("_ps"))
    assert figures["voltage_margin_mv"] == pytest.approx(volts, abs=0.05)
    assert figures["timing_margin_ui"] == pytest.approx(times * 1e-12 / UI, abs=1e-3)
    assert figures["voltage_margin_mv"] == pytest.approx(voltage.margin * 1e3, abs=0.01)
    assert "estimates" in text and "0.5 ps rms" in text


def test_budget_command(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    rc_parameters(mid_level=0.01).write(path)
    assert main(["budget", str(path)]) == 0
    assert "voltage_margin_mv = " in capsys.readouterr().out
    assert main(["budget", str(tmp_path / "missing.json")]) == 1
    assert "not found" in capsys.readouterr().err
