import re
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def deck_lines(name):
    return (BENCHES / name).read_text().splitlines()


def elements(lines, prefixes):
    kept = []
    for number, line in enumerate(lines):
        if line.lower().startswith(prefixes):
            kept.append(line)
            # continuation lines of a kept element
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                kept.append(following)
    return kept


def control_block(lines, start=None, stop=".endc"):
    begin = lines.index(".control") + 1
    if start:
        begin = next(number for number, line in enumerate(lines) if line.startswith(start))
    end = next(number for number, line in enumerate(lines) if number > begin and line.startswith(stop))
    return lines[begin:end]


def figure(output, name):
    found = re.findall(rf"^{name}\s+=\s+(\S+)", output, re.MULTILINE)
    return float(found[-1]) if found else None


# return loss deck: the 50 ohm port, the pad capacitance and the measures, with known loads for the front end
def return_loss_deck(load, cscale=1.0):
    lines = deck_lines("rx_ac.sp")
    body = [
        "return loss known load",
        f".param vdd=0.7 rscale=1 cscale={cscale} cwire=0.15f",
        *elements(lines, ("vport", "rport", "vsense", "cpad")),
        *load,
        ".control",
        *[line for line in control_block(lines) if not line.startswith(("op", "let vpad", "echo \"v_pad"))],
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def return_loss(impedance):
    return -20 * np.log10(np.abs((impedance - 50) / (impedance + 50)))


def test_return_loss_flat_resistor(ngspice):
    output, _ = ngspice(return_loss_deck(["rload in 0 100"], cscale=1e-9))
    assert figure(output, "return_loss_db") == pytest.approx(20 * np.log10(3), abs=0.01)

    output, _ = ngspice(return_loss_deck(["rload in 0 40"], cscale=1e-9))
    assert figure(output, "return_loss_db") == pytest.approx(20 * np.log10(9), abs=0.01)


def test_return_loss_worst_at_the_top(ngspice):
    # 50 ohm with the 150 fF pad is matched at low frequency and worst at 8 GHz
    output, _ = ngspice(return_loss_deck(["rload in 0 50"]))
    omega = 2 * np.pi * 8e9
    expected = return_loss(1 / (1 / 50 + 1j * omega * 150e-15))
    assert expected == pytest.approx(14.65, abs=0.01)
    assert figure(output, "return_loss_db") == pytest.approx(expected, abs=0.02)
    assert figure(output, "return_loss_8g_db") == pytest.approx(expected, abs=0.02)


def test_return_loss_worst_at_the_bottom(ngspice):
    # 100 ohm beside 100 ohm and 16 pF: 100 ohm at 10 MHz, near 50 ohm above 1 GHz
    output, _ = ngspice(return_loss_deck(["rload in 0 100", "rshunt in mid 100", "cshunt mid 0 16p"]))
    omega = 2 * np.pi * 10e6
    load = 1 / (1 / 100 + 1 / (100 + 1 / (1j * omega * 16e-12)) + 1j * omega * 150e-15)
    assert figure(output, "return_loss_db") == pytest.approx(return_loss(load), abs=0.02)
    assert figure(output, "return_loss_8g_db") > figure(output, "return_loss_db") + 4


def test_return_loss_without_sense_source_prints_nothing(ngspice):
    deck = return_loss_deck(["rload in 0 100"]).replace("vsense srcr in 0", "rsense srcr in 1m")
    output, _ = ngspice(deck)
    assert figure(output, "return_loss_db") is None
    assert "vsense" in output.lower()


# replica centre search of the front-end deck, on a stub whose replica level is linear in the code
def centre_deck(slope, crossing):
    lines = deck_lines("frontend.sp")
    stub = [
        ".subckt stub c5 c4 c3 c2 c1 c0 vdd",
        "btia tiaout 0 v=0.35",
        "bref refe 0 v=0.35 + {slope}*((32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/v(vdd)"
        " - {crossing})",
        ".ends",
    ]
    body = [
        "replica centre known answer",
        f".param vdd=0.7 slope={slope} crossing={crossing}",
        "vfe vdd 0 {vdd}",
        *elements(lines, ("vindex", "bce")),
        *stub,
        "Xfe codee5 codee4 codee3 codee2 codee1 codee0 vdd stub",
        ".control",
        *control_block(lines, start="dc vindex", stop="* input at mid"),
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


@pytest.mark.parametrize("crossing", [20.25, 31.5, 44.8])
def test_replica_centre_known_answer(ngspice, crossing):
    output, _ = ngspice(centre_deck(4e-3, crossing))
    assert figure(output, "replica_centre_code") == pytest.approx(crossing, abs=1e-3)
    assert figure(output, "replica_step_mv") == pytest.approx(4.0, abs=1e-3)
    assert figure(output, "offset_at_code32_codes") == pytest.approx(crossing - 32, abs=1e-3)


@pytest.mark.parametrize("crossing, reading", [(-3.0, -1), (70.0, 64)])
def test_replica_centre_beyond_the_trim_range(ngspice, crossing, reading):
    output, _ = ngspice(centre_deck(4e-3, crossing))
    assert figure(output, "replica_centre_code") == reading
