import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parents[2] / "benches" / "interposer.sp"
LENGTH_MM = 3.0
BIT_TIME = 62.5e-12

PULSE_EDGE = 10e-12
PULSE_DELAY = 20e-12
PULSE_STOP = 1.5e-9
FREQUENCY_STEP = 0.25e9
FREQUENCY_MAX = 200e9

SECTION_LIMIT_DB = 0.1
PULSE_LIMIT = 0.05

LOG_FAILURES = ("aborted", "timestep too small", "error", "fatal", "singular matrix")


class ChannelCheckError(RuntimeError):
    pass


def check_log(log):
    lower = log.lower()
    for word in LOG_FAILURES:
        if word in lower:
            line = next(text for text in log.splitlines() if word in text.lower())
            raise ChannelCheckError(f"ngspice reported a failure: {line.strip()}")


def run_deck(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ChannelCheckError(f"ngspice exited with {result.returncode} on {deck}")
    check_log(log)
    return log


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ChannelCheckError(f"no ngspice output at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ChannelCheckError(f"{path} line {number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ChannelCheckError(f"{path} line {number}: not a number: {line.strip()}") from None
    table = np.array(rows)
    if len(rows) < 2:
        raise ChannelCheckError(f"{path} holds {len(rows)} rows")
    if not np.all(np.isfinite(table)):
        raise ChannelCheckError(f"{path} holds a value that is not finite")
    return table


def read_figure(log, name):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if len(values) != 1:
        raise ChannelCheckError(f"{name} printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise ChannelCheckError(f"{name} is not a number: {values[0]}") from None
    if not np.isfinite(value):
        raise ChannelCheckError(f"{name} is not finite: {values[0]}")
    return value


def sections_in_model(path=MODEL):
    text = Path(path).read_text()
    body = re.search(r"^\.subckt interposer left_in.*?^\.ends", text, flags=re.MULTILINE | re.DOTALL)
    if body is None:
        raise ChannelCheckError(f"no interposer subcircuit in {path}")
    return len(re.findall(r"^X\S*\s.*\binterposer_section\b", body.group(0), flags=re.MULTILINE))


def ladder_lines(sections):
    nodes = [("left_in", "victim_in", "right_in")]
    nodes += [(f"left_{i}", f"victim_{i}", f"right_{i}") for i in range(1, sections)]
    nodes += [("left_out", "victim_out", "right_out")]
    lines = ["Xpads_in left_in victim_in right_in interposer_pads"]
    for i in range(sections):
        lines.append(f"Xsection{i + 1} {' '.join(nodes[i])} {' '.join(nodes[i + 1])} interposer_section "
                     f"length={LENGTH_MM / sections:.9g}")
    lines.append("Xpads_out left_out victim_out right_out interposer_pads")
    return lines


def model_lines():
    return ["Xchannel left_in victim_in right_in left_out victim_out right_out interposer"]


def bench_deck(title, channel, source, analysis):
    return "\n".join([
        title,
        ".param rscale=1 cscale=1 cwire=0.15f",
        f".include {MODEL}",
        f"Vsource source 0 {source}",
        "Rsource source victim_in 50",
        "Rload victim_out 0 50",
        "Rleft_in left_in 0 50",
        "Rleft_out left_out 0 50",
        "Rright_in right_in 0 50",
        "Rright_out right_out 0 50",
        *channel,
        ".control",
        analysis,
        "wrdata result.txt v(victim_out)",
        ".endc",
        ".end",
        "",
    ])


def sweep_s21(folder, name, channel, points, stop):
    folder = Path(folder) / name
    text = bench_deck(f"{name} s21", channel, "dc 0 ac 1", f"ac lin {points} 0 {stop:.9g}")
    run_deck(folder, name, text)
    table = read_table(folder / "result.txt", 3)
    return table[:, 0], 2 * (table[:, 1] + 1j * table[:, 2])


def pulse_source(width=BIT_TIME, edge=PULSE_EDGE, delay=PULSE_DELAY):
    return f"pulse(0 1 {delay:.9g} {edge:.9g} {edge:.9g} {width - edge:.9g} 1)"


def source_spectrum(freq, width=BIT_TIME, edge=PULSE_EDGE, delay=PULSE_DELAY):
    # trapezoid of unit height, width between half points, linear edges starting at delay
    centre = delay + (width + edge) / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, s21, width=BIT_TIME, edge=PULSE_EDGE, delay=PULSE_DELAY, samples=1 << 15):
    freq = np.asarray(freq, dtype=float)
    step = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ChannelCheckError("s21 must be on a uniform grid starting at 0 Hz")

    spectrum = np.asarray(s21) / 2 * source_spectrum(freq, width, edge, delay)
    spectrum[0] = spectrum[0].real
    voltage = np.fft.irfft(spectrum, n=samples) * samples * step
    time = np.arange(samples) / (samples * step)
    return time, voltage


def worst_error(reference_time, reference, time, value):
    # both waveforms on the reference grid, as a fraction of the reference peak
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ChannelCheckError("reference pulse is zero")
    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    if not np.any(inside):
        raise ChannelCheckError("the waveforms do not overlap in time")
    difference = np.interp(reference_time[inside], time, value) - reference[inside]
    return float(np.max(np.abs(difference)) / peak)


def pulse_check(folder):
    points = int(round(FREQUENCY_MAX / FREQUENCY_STEP)) + 1
    freq, s21 = sweep_s21(folder, "pulse_ac", model_lines(), points, FREQUENCY_MAX)
    ifft_time, ifft_pulse = pulse_from_s21(freq, s21)

    name = "pulse_tran"
    text = bench_deck(f"{name} pulse", model_lines(), pulse_source(), f"tran 0.1p {PULSE_STOP:.9g} 0 0.1p")
    run_deck(Path(folder) / name, name, text)
    table = read_table(Path(folder) / name / "result.txt", 2)

    keep = ifft_time <= PULSE_STOP
    return worst_error(ifft_time[keep], ifft_pulse[keep], table[:, 0], table[:, 1])


def ladder_difference_db(folder, coarse, fine, stop=20e9, points=201):
    freq, coarse_s21 = sweep_s21(folder, "coarse", coarse, points, stop)
    _, fine_s21 = sweep_s21(folder, "fine", fine, points, stop)
    difference = 20 * np.log10(np.abs(coarse_s21)) - 20 * np.log10(np.abs(fine_s21))
    return float(np.max(np.abs(difference)))


def section_check(folder):
    sections = sections_in_model()
    if sections < 1:
        raise ChannelCheckError("the interposer subcircuit holds no section")
    model = ladder_difference_db(Path(folder) / "model", model_lines(), ladder_lines(4 * sections))
    fewer = None
    if sections > 1:
        fewer = ladder_difference_db(Path(folder) / "fewer", ladder_lines(sections - 1),
                                     ladder_lines(4 * (sections - 1)))
    return sections, model, fewer


def main(argv=None):
    parser = argparse.ArgumentParser(description="interposer ladder checks against its own S21")
    parser.add_argument("folder", type=Path, help="run folder, outside the repository")
    arguments = parser.parse_args(argv)

    try:
        sections, model, fewer = section_check(arguments.folder)
        pulse = pulse_check(arguments.folder)
    except ChannelCheckError as error:
        print(f"channel check failed: {error}", file=sys.stderr)
        return 1

    print(f"sections = {sections}")
    print(f"section_error_db = {model:.4f}")
    if fewer is not None:
        print(f"fewer_section_error_db = {fewer:.4f}")
    print(f"pulse_error = {pulse:.3g}")
    failed = model > SECTION_LIMIT_DB or pulse > PULSE_LIMIT
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
