import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/overtia.toml"
CORNERS = ("tt", "ss")
# longest first, so that two runs at a time finish close together
BENCHES = ("lane", "capture", "deskew", "rx_ac")
LOADS = {"base": [], "doubled": ["--at", "cwire=0.3e-15"]}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_MEASURED = re.compile(r"^row (\S+), not measured", re.MULTILINE)


class StudyError(Exception):
    pass


class NotRun(StudyError):
    pass


@dataclass(frozen=True)
class Margin:
    label: str
    bench: str
    figure: str
    row: str


MARGINS = (
    Margin("eye height at the threshold", "lane", "eye_height_mv", "eye_height"),
    Margin("eye width at the threshold", "lane", "eye_width_ui", "eye_width"),
    Margin("voltage margin (model)", "lane", "voltage_margin_mv", "budget_voltage"),
    Margin("timing margin (model)", "lane", "timing_margin_ui", "budget_timing"),
    Margin("capture setup", "capture", "setup_ps", "capture_setup"),
    Margin("capture hold", "capture", "hold_ps", "capture_hold"),
    Margin("deskew range", "deskew", "range_ps", "deskew_range"),
    Margin("deskew range for the sweep", "deskew", "sweep_range_margin_ps", "deskew_range_sweep"),
    Margin("deskew step", "deskew", "max_step_ps", "deskew_step"),
    Margin("return loss", "rx_ac", "return_loss_db", "return_loss"),
    Margin("energy per bit", "lane", "energy_pj_per_bit", "energy"),
    Margin("bits in error", "lane", "bit_errors", "prbs_errors"),
)


@dataclass(frozen=True)
class Bar:
    low: float = None
    high: float = None
    unit: str = ""

    def worst(self, values):
        return min(values) if self.low is not None else max(values)

    def missed(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def text(self):
        bounds = [f"{word} {bound:g}" for word, bound in (("min", self.low), ("max", self.high)) if bound is not None]
        return ", ".join(bounds)


def read_bars(config, root=ROOT):
    # every [[spec]] row of the configuration and the files it includes
    rows, todo = {}, [Path(config)]
    while todo:
        path = todo.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"configuration {path}: {error}") from None
        for entry in data.get("spec", []):
            rows[entry["name"]] = entry
        if "include" in data:
            todo.append(Path(root) / data["include"])
    bars = {}
    for margin in MARGINS:
        entry = rows.get(margin.row)
        if entry is None:
            raise StudyError(f"no row {margin.row} in {config}")
        # the model's margins are printed by the lane bench as well, under the same names
        if entry["figure"].split(".", 1)[1] != margin.figure:
            raise StudyError(f"row {margin.row} judges {entry['figure']}, not {margin.figure}")
        if "min" not in entry and "max" not in entry:
            raise StudyError(f"row {margin.row} has no bar")
        bars[margin] = Bar(entry.get("min"), entry.get("max"), entry.get("unit", ""))
    return bars


def printed_figures(text, names, where):
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in found:
            if not NUMBER.fullmatch(match[2]):
                raise StudyError(f"{where}: garbled figure line '{line.strip()}'")
            found[match[1]].append(float(match[2]))
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise StudyError(f"{where}: no figure {', '.join(missing)}")
    return found


def read_run(folder, bench, bars):
    # the figures of one signoff sim run, worst over its points (the return-loss row sweeps rscale)
    folder = Path(folder)
    if not folder.with_suffix(".log").exists():
        raise NotRun(f"{folder}: not run")
    try:
        summary = folder.with_suffix(".log").read_text()
        code = int(folder.with_suffix(".rc").read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"{folder}: no finished run ({error})") from None
    if code not in (0, 1):
        raise StudyError(f"{folder}: signoff sim exited with {code}")
    if unmeasured := NOT_MEASURED.findall(summary):
        raise StudyError(f"{folder}: rows not measured: {', '.join(unmeasured)}")
    margins = [margin for margin in MARGINS if margin.bench == bench]
    logs = sorted((folder / "spec" / bench).glob("*/command.log")) + sorted((folder / "spec" / bench).glob("*/run.log"))
    if not logs:
        raise StudyError(f"{folder}: no log of bench {bench}")
    values = {margin: [] for margin in margins}
    for log in logs:
        found = printed_figures(log.read_text(errors="replace"), [margin.figure for margin in margins], log)
        for margin in margins:
            values[margin] += found[margin.figure]
    return {margin: bars[margin].worst(numbers) for margin, numbers in values.items()}


def run_folder(base, load, bench, corner):
    return Path(base) / load / f"{bench}-{corner}"


def simulate(base, load, bench, corner):
    folder = run_folder(base, load, bench, corner)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *LOADS[load], "--out", str(folder.resolve())]
    with open(folder.with_suffix(".log"), "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, check=False)
    folder.with_suffix(".rc").write_text(f"{done.returncode}\n")
    return done.returncode


def table(base, bars):
    # one line a margin: bar, then each corner at the corners' cwire and doubled
    columns = [(corner, load) for corner in CORNERS for load in LOADS]
    read, errors = {}, []
    for corner, load in columns:
        for bench in BENCHES:
            try:
                read[corner, load, bench] = read_run(run_folder(base, load, bench, corner), bench, bars)
            except StudyError as error:
                read[corner, load, bench] = "not run" if isinstance(error, NotRun) else "failed"
                errors.append(str(error))
    heading = ["Margin", "Limit", "Unit"] + [f"{corner} {'doubled' if load == 'doubled' else 'as set'}"
                                           for corner, load in columns]
    lines, missed = [], 0
    for margin in MARGINS:
        bar = bars[margin]
        cells = [margin.label, bar.text(), bar.unit]
        for corner, load in columns:
            figures = read[corner, load, margin.bench]
            if isinstance(figures, str):
                cells.append(figures)
                continue
            value = figures[margin]
            cells.append(f"{value:.4g}" + " (missed)" * bar.missed(value))
            missed += bar.missed(value)
        lines.append(cells)
    widths = [max(len(row[index]) for row in [heading, *lines]) for index in range(len(heading))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(heading, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in lines]
    return "\n".join(text + [rule]) + "\n", errors, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane, capture, deskew and return-loss margins at tt and ss with "
                                                 "the corners' cwire and with cwire doubled")
    parser.add_argument("--folder", default="build/wires2x", help="run folders (default build/wires2x)")
    parser.add_argument("--jobs", type=int, default=1, help="signoff sim runs at a time, each with up to two "
                                                              "ngspice processes (default 1)")
    parser.add_argument("--table", action="store_true", help="read the runs already in the folder, run nothing")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    base = ROOT / arguments.folder
    try:
        bars = read_bars(ROOT / CONFIG)
    except StudyError as error:
        print(f"wires2x failed: {error}", file=sys.stderr)
        return 1

    if not arguments.table:
        runs = [(load, bench, corner) for bench in BENCHES for corner in CORNERS for load in LOADS]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(lambda run: simulate(base, *run), runs))

    text, errors, missed = table(base, bars)
    print(text, end="")
    print(f"margins missed: {missed}")
    for error in errors:
        print(f"wires2x failed: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
