import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def control_block(name):
    text = (BENCHES / name).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")] + "\n"


def figures(output):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)}


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


# demux order search

DEMUX_BITS = [int(bit) for bit in re.search(r"compose bits values ([01 ]+)",
                                            (BENCHES / "demux.sp").read_text()).group(1).split()]
CK1_EDGES = [2.31e-9, 3.31e-9, 4.31e-9]


def demux_deck(lag_of_output, ck1="pulse(0 0.7 0.31n 10p 10p 490p 1n)"):
    # each output holds bits[newest - lag] around the sampled ck1 edges, low elsewhere
    lines = ["demux order search on ideal outputs", "vdd vdd 0 0.7", "vdm vdm 0 0.7", "rdm vdm 0 35k",
             f"vck ck1 0 {ck1}"]
    for output, lag in enumerate(lag_of_output):
        points = [(0.0, 0.0)]
        for edge in CK1_EDGES:
            newest = int((edge - 120e-12) // 125e-12)
            level = 0.7 * DEMUX_BITS[newest - lag]
            points += [(edge - 400e-12, 0.0), (edge - 390e-12, level), (edge + 390e-12, level),
                       (edge + 400e-12, 0.0)]
        lines.append(f"vq{output} q{output} 0 {pwl(points)}")
    lines.append(".tran 2.5p 4.5n")
    return "\n".join(lines) + "\n" + control_block("demux.sp") + ".end\n"


def test_demux_finds_the_word_lag_with_q0_oldest(ngspice):
    output, _ = ngspice(demux_deck([14 - output for output in range(8)]))
    found = figures(output)
    assert found["order_found"] == 1
    assert found["q0_lag_bits"] == 14
    assert found["demux_power_uw"] == pytest.approx(14.0, rel=0.01)


def test_demux_refuses_two_swapped_outputs(ngspice):
    lags = [14 - output for output in range(8)]
    lags[0], lags[1] = lags[1], lags[0]
    found = figures(ngspice(demux_deck(lags))[0])
    assert found["order_found"] == 0
    assert found["q0_lag_bits"] == -1


def test_demux_refuses_the_reversed_order(ngspice):
    found = figures(ngspice(demux_deck([7 + output for output in range(8)]))[0])
    assert found["order_found"] == 0


def test_demux_without_ck1_edges_stops_with_an_error(ngspice):
    output, _ = ngspice(demux_deck([14 - output for output in range(8)], ck1="0"))
    assert "Error" in output
    assert figures(output).get("order_found") != 1


# transmitter pad checks

SENT = [1] * 8 + [0] * 8 + [1, 0, 1, 0, 1, 0, 1, 0] + [1, 0, 0, 1, 1, 1, 0, 1]
ONE, ZERO = 0.5, 0.2
START = 0.895e-9


def pad_points(bits, rise=10e-12, fall=20e-12):
    points = [(0.0, ZERO), (START, ZERO)]
    level = ZERO
    for index, bit in enumerate(bits + [0]):
        target = ONE if bit else ZERO
        if target != level:
            start = START + 62.5e-12 * index
            points += [(start, level), (start + (rise if bit else fall), target)]
            level = target
    return points


def tx_deck(bits, pad=None):
    lines = ["transmitter pad checks on ideal waveforms",
             f"vpad pad 0 {pad or pwl(pad_points(bits))}",
             "rterm pad term 45", "vterm term 0 0.3",
             "vpadck padck 0 pulse(0.2 0.5 0.64n 10p 10p 52.5p 125p)",
             "vck8 ck8 0 pulse(0 0.7 0 10p 10p 52.5p 125p)",
             "vser vdd_ser 0 0.7", "rser vdd_ser 0 7k",
             "vdrv vdd_drv 0 0.7", "rdrv vdd_drv 0 700",
             "vclk vdd_clk 0 0.7", "rclk vdd_clk 0 350",
             ".tran 2p 3.05n"]
    return "\n".join(lines) + "\n" + control_block("tx.sp") + ".end\n"


def test_tx_figures_of_known_waveforms(ngspice):
    found = figures(ngspice(tx_deck(SENT))[0])
    assert found["pad_bit_errors"] == 0
    assert found["swing_mv"] == pytest.approx(300, rel=0.01)
    # 45 ohm to 0.3 V, so a one and a zero carry unequal currents of opposite sign
    assert found["line_one_ma"] == pytest.approx(4.444, rel=0.01)
    assert found["line_zero_ma"] == pytest.approx(-2.222, rel=0.01)
    # linear edges of 10 ps up and 20 ps down
    assert found["rise_ps"] == pytest.approx(6.0, abs=0.3)
    assert found["fall_ps"] == pytest.approx(12.0, abs=0.3)
    # the seventh ck8 rise crosses at 755 ps and the pad's first rise at 900 ps
    assert found["latency_ps"] == pytest.approx(145.0, abs=0.5)
    assert found["clock_skew_ps"] == pytest.approx(5.0, abs=0.5)
    assert found["clock_period_ps"] == pytest.approx(125.0, abs=0.1)
    assert found["serializer_power_uw"] == pytest.approx(70, rel=0.01)
    assert found["driver_power_uw"] == pytest.approx(700, rel=0.01)
    assert found["clock_power_uw"] == pytest.approx(1400, rel=0.01)


def test_tx_counts_each_wrong_bit(ngspice):
    wrong = list(SENT)
    wrong[28] ^= 1
    wrong[17] ^= 1
    assert figures(ngspice(tx_deck(wrong))[0])["pad_bit_errors"] == 2


def test_tx_with_a_silent_pad_stops_with_an_error(ngspice):
    output, _ = ngspice(tx_deck(SENT, pad="0.2"))
    assert "Error" in output
    assert "pad_bit_errors = 0" not in output


# slicer decisions and resolve time

# ck rises through vdd/2 at 27.5 ps, and rise=N of the deck's measures is edge N here
SLICER_EDGES = [27.5e-12 + 125e-12 * (edge - 1) for edge in range(10)]
DECIDED = {2: 1, 3: 0, 4: 1, 5: 1, 6: 0, 7: 0, 8: 1}


def q_points(decisions, rise=20e-12, fall=30e-12):
    points = [(0.0, 0.0)]
    level = 0
    for edge, bit in sorted(decisions.items()):
        if bit != level:
            middle = SLICER_EDGES[edge] + (rise if bit else fall)
            points += [(middle - 5e-12, 0.7 * level), (middle + 5e-12, 0.7 * bit)]
            level = bit
    return points


def slicer_deck(decisions, q=None):
    lines = (BENCHES / "slicer.sp").read_text().splitlines()
    measures = [line for line in lines if line.startswith((".meas", ".tran"))]
    return "\n".join(["slicer measures on ideal waveforms", ".param vdd=0.7",
                      "vck ck 0 pulse(0 0.7 20p 15p 15p 47.5p 125p)",
                      f"vq q 0 {q or pwl(q_points(decisions))}",
                      "vsl vsl 0 0.7", "rsl vsl 0 10k", *measures, ".end"]) + "\n"


def test_slicer_figures_of_known_decisions(ngspice):
    found = figures(ngspice(slicer_deck(DECIDED))[0])
    assert found["decision_errors"] == 0
    assert found["resolve_rise_ps"] == pytest.approx(20, abs=0.3)
    assert found["resolve_fall_ps"] == pytest.approx(30, abs=0.3)
    assert found["resolve_rise2_ps"] == pytest.approx(20, abs=0.3)
    assert found["power_uw"] == pytest.approx(49, rel=0.01)


def test_slicer_counts_each_wrong_decision(ngspice):
    wrong = {**DECIDED, 5: 0, 8: 0}
    assert figures(ngspice(slicer_deck(wrong))[0])["decision_errors"] == 2


def test_slicer_with_a_still_output_fails_its_resolve_measures(ngspice):
    output, _ = ngspice(slicer_deck(DECIDED, q="0"))
    assert "tq2" in output and "failed" in output.lower()
    assert "resolve_rise_ps" not in figures(output)
