import shutil
from pathlib import Path

import numpy as np
import pytest

from overtia import channel
from overtia.channel import ChannelCheckError

BENCHES = Path(__file__).resolve().parents[1] / "benches"

TAU = 20e-12


def ramp_response(time):
    # single-pole RC driven by a unit ramp starting at 0
    time = np.maximum(time, 0)
    return time - TAU * (1 - np.exp(-time / TAU))


def rc_pulse(time, width, edge, delay):
    fall = delay + width
    return (ramp_response(time - delay) - ramp_response(time - delay - edge)
            - ramp_response(time - fall) + ramp_response(time - fall - edge)) / edge


def rc_s21(freq):
    return 2 / (1 + 2j * np.pi * freq * TAU)


@pytest.fixture
def rc_grid():
    freq = np.arange(0, 400e9 + 1, 0.25e9)
    return freq, rc_s21(freq)


def test_source_spectrum_area_and_zero():
    spectrum = channel.source_spectrum(np.array([0.0, 16e9]), width=62.5e-12, edge=10e-12)
    assert spectrum[0] == pytest.approx(62.5e-12)
    assert abs(spectrum[1]) < 1e-25


def test_rc_pulse_known_answer(rc_grid):
    freq, s21 = rc_grid
    time, pulse = channel.pulse_from_s21(freq, s21, width=62.5e-12, edge=10e-12, delay=20e-12)
    keep = time < 1e-9
    expected = rc_pulse(time[keep], 62.5e-12, 10e-12, 20e-12)
    at_fall = rc_pulse(np.array([82.5e-12]), 62.5e-12, 10e-12, 20e-12)[0]
    assert at_fall == pytest.approx(1 - 2 * (np.exp(-2.625) - np.exp(-3.125)), rel=1e-9)
    error = channel.worst_error(time[keep], expected, time, pulse)
    assert error < 0.01


def test_rc_pulse_catches_gain_delay_and_sign(rc_grid):
    freq, s21 = rc_grid
    time = np.arange(0, 1e-9, 0.1e-12)
    expected = rc_pulse(time, 62.5e-12, 10e-12, 20e-12)

    wrong = {
        "half gain": (s21 / 2, 20e-12),
        "late edge": (s21, 30e-12),
        "conjugate": (np.conj(s21), 20e-12),
        "negated": (-s21, 20e-12),
    }
    for name, (value, delay) in wrong.items():
        t, pulse = channel.pulse_from_s21(freq, value, width=62.5e-12, edge=10e-12, delay=delay)
        assert channel.worst_error(time, expected, t, pulse) > 0.1, name


def test_pulse_from_s21_needs_grid_from_zero():
    freq = np.arange(1, 10) * 1e9
    with pytest.raises(ChannelCheckError):
        channel.pulse_from_s21(freq, np.ones(len(freq)))


def test_worst_error_in_both_orders():
    time = np.linspace(0, 1, 11)
    reference = np.ones(11)
    early = reference.copy()
    early[2] += 0.3
    early[8] -= 0.1
    late = reference.copy()
    late[2] += 0.1
    late[8] -= 0.3
    assert channel.worst_error(time, reference, time, early) == pytest.approx(0.3)
    assert channel.worst_error(time, reference, time, late) == pytest.approx(0.3)


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(ChannelCheckError, match="no ngspice output"):
        channel.read_table(tmp_path / "none.txt", 3)

    cases = {
        "empty.txt": "",
        "one_row.txt": " 0.0 1.0 0.0\n",
        "truncated.txt": " 0.0 1.0 0.0\n 1e9 0.9 -0.1\n 2e9 0.8\n",
        "text.txt": " 0.0 1.0 0.0\n 1e9 abc -0.1\n",
        "nan.txt": " 0.0 1.0 0.0\n 1e9 nan -0.1\n",
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(ChannelCheckError):
            channel.read_table(path, 3)


def test_log_failures_with_exit_zero():
    for log in ("doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n",
                "Error: unknown subckt: x1 a b foo\n",
                "ERROR: fatal error in ngspice, exit(1)\n"):
        with pytest.raises(ChannelCheckError):
            channel.check_log(log)
    channel.check_log("Using SPARSE 1.3 as Direct Linear Solver\nloss_8g_db = 2.5\n")


def test_read_figure():
    assert channel.read_figure("loss_8g_db          =  2.54568e+00\n", "loss_8g_db") == 2.54568
    for log in ("", "loss_8g_db = 1\nloss_8g_db = 2\n", "loss_8g_db = failed\n", "loss_8g_db = nan\n"):
        with pytest.raises(ChannelCheckError):
            channel.read_figure(log, "loss_8g_db")


def test_sections_in_model(tmp_path):
    assert channel.sections_in_model() == 7
    other = tmp_path / "other.sp"
    other.write_text(".subckt interposer_section a b c d e f\n.ends\n"
                     ".subckt interposer left_in victim_in right_in left_out victim_out right_out\n"
                     "X1 a b c d e f interposer_section\nXpads a b c interposer_pads\n.ends interposer\n")
    assert channel.sections_in_model(other) == 1


def test_ngspice_failure_raises(tmp_path):
    deck = "broken\nX1 a b missing_subcircuit\n.tran 1p 10p\n.end\n"
    with pytest.raises(ChannelCheckError):
        channel.run_deck(tmp_path, "broken", deck)


def test_pulse_matches_ifft(tmp_path):
    error = channel.pulse_check(tmp_path)
    assert error <= channel.PULSE_LIMIT


def test_fewest_sections(tmp_path):
    sections, model, fewer = channel.section_check(tmp_path)
    assert model <= channel.SECTION_LIMIT_DB
    assert fewer > channel.SECTION_LIMIT_DB


def test_loss_at_8ghz(tmp_path):
    shutil.copy(BENCHES / "interposer.sp", tmp_path)
    log = channel.run_deck(tmp_path, "channel", (BENCHES / "channel.sp").read_text())
    assert 2.5 <= channel.read_figure(log, "loss_8g_db") <= 2.6
