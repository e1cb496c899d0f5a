import argparse
import ast
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

TB = Path(__file__).resolve().parent
ROOT = TB.parent
RTL = ROOT / "rtl"
PACKAGE = RTL / "overtia_pkg.sv"
TOP = "overtia_bench"
WORKERS = 2

# Cases that fail today stay in and are printed as listed misses, outside failures. A listed miss that passes
# counts as a failure until it is taken off this list.
LISTED_MISSES = {}
SWEEP_CASE = "test_phase_sweep_"
SWEEP_FIGURES = ("skews", "trained", "no_eye", "worst_centre_codes", "worst_centre_ps")

FIGURES = {"unreachable_trim_flagged": ("test_trim_out_of_range", "test_clock_trim_out_of_range"),
           "reset_unknown_outputs": ("test_reset_outputs",)}


class RunError(Exception):
    pass


def case_names(module=TB / "cases.py"):
    tree = ast.parse(module.read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef) and any(
                ast.unparse(decorator).startswith("cocotb.test") for decorator in node.decorator_list):
            names.append(node.name)
    if not names:
        raise RunError(f"no cocotb cases in {module}")
    return names


def sources():
    if not PACKAGE.is_file():
        raise RunError(f"register package not found: {PACKAGE}")
    others = sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)
    return [PACKAGE, *others, TB / f"{TOP}.sv"]


def work_folder():
    # signoff gives every run its own folder; by hand the runs go under build/logic
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build(folder):
    log = folder / "build.log"
    try:
        get_runner("icarus").build(sources=sources(), hdl_toplevel=TOP, build_args=["-g2012"],
                                   build_dir=folder / "sim_build", always=True, log_file=log)
    except Exception as error:
        raise RunError(f"Icarus build failed ({error}), see {log}") from None


def run_test(folder, module, name, environment=None):
    """One cocotb test in its own folder; returns (passed, seconds, folder)."""
    case_folder = folder / name
    case_folder.mkdir(parents=True, exist_ok=True)
    for old in case_folder.glob("*.json"):
        old.unlink()
    results = case_folder / "results.xml"
    if results.exists():
        results.unlink()
    start = time.monotonic()
    extra = {"OVERTIA_CASE_DIR": str(case_folder), **(environment or {})}
    try:
        get_runner("icarus").test(test_module=module, testcase=name, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                                  build_dir=folder / "sim_build", test_dir=case_folder, results_xml="results.xml",
                                  extra_env=extra, log_file=case_folder / "run.log", seed=1)
    except Exception as error:
        # a failed case makes vvp exit non-zero as well; the results file tells a crash from a failure
        with open(case_folder / "run.log", "a") as log:
            log.write(f"\nrun.py: {error}\n")
    seconds = time.monotonic() - start
    if not results.is_file():
        return False, seconds, case_folder
    tests, failed = get_results(results)
    return tests == 1 and failed == 0, seconds, case_folder


def read_figures(case_folder, name):
    path = case_folder / f"{name}.figures.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def tally(name, passed, listed=LISTED_MISSES):
    """What a case's outcome counts as (failure, listed miss or None) and the note printed beside it."""
    if name in listed:
        if passed:
            return "failure", " (listed miss that now passes: take it off the list)"
        return "listed miss", f" (listed miss: {listed[name]})"
    return (None if passed else "failure"), ""


def cases(arguments):
    folder = work_folder()
    names = case_names()
    if arguments.only:
        unknown = sorted(set(arguments.only) - set(names))
        if unknown:
            raise RunError(f"no such case: {', '.join(unknown)}")
        names = [name for name in names if name in arguments.only]
    build(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = dict(zip(names, pool.map(lambda name: run_test(folder, "cases", name), names)))

    failures = misses = 0
    figures = {name: [] for name in FIGURES}
    sweeps = {}
    missing_figures = []
    for name in names:
        passed, seconds, case_folder = outcomes[name]
        counted, note = tally(name, passed)
        print(f"{name}: {'pass' if passed else 'FAIL'} in {seconds:.0f} s{note}")
        failures += counted == "failure"
        misses += counted == "listed miss"
        if not passed:
            print(f"  see {case_folder / 'run.log'}")
        if name.startswith(SWEEP_CASE):
            values = read_figures(case_folder, name)
            if values is None or not {"skews", "trained", "no_eye"} <= set(values):
                missing_figures.append(f"phase sweep figures from {name}")
            else:
                sweeps[name[len(SWEEP_CASE):]] = values
        for figure, owners in FIGURES.items():
            if name in owners:
                values = read_figures(case_folder, name)
                if values is None or figure not in values:
                    missing_figures.append(f"{figure} from {name}")
                else:
                    figures[figure].append(values[figure])

    for corner, values in sweeps.items():
        for figure in SWEEP_FIGURES:
            if figure in values:
                print(f"phase_sweep_{figure}_{corner} = {values[figure]:.4g}")
        if values["no_eye_skews_ps"]:
            print(f"phase sweep at {corner}: no eye at skews {values['no_eye_skews_ps']} ps")
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"cases = {len(names)}")
    if figures["unreachable_trim_flagged"] or not arguments.only:
        print(f"unreachable_trim_flagged = {sum(figures['unreachable_trim_flagged'])}")
    if figures["reset_unknown_outputs"]:
        print(f"reset_unknown_outputs = {max(figures['reset_unknown_outputs'])}")
    if missing_figures and not arguments.only:
        print(f"figures not written: {', '.join(missing_figures)}", file=sys.stderr)
        return 1
    return 0


def task(arguments, name, environment):
    folder = work_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    build(folder)
    passed, seconds, case_folder = run_test(folder, "tasks", name, environment)
    if not passed:
        raise RunError(f"{name} did not finish in {seconds:.0f} s, see {case_folder / 'run.log'}")
    return case_folder


def train(arguments):
    out = Path(arguments.out).resolve()
    parameters = Path(arguments.parameters).resolve()
    if not parameters.is_file():
        raise RunError(f"model parameters not found: {parameters}")
    if out.exists():
        out.unlink()
    task(arguments, "train_group", {"OVERTIA_PARAMETERS": str(parameters), "OVERTIA_SEED": str(arguments.seed),
                                    "OVERTIA_OUT": str(out)})
    if not out.is_file():
        raise RunError(f"training wrote no codes to {out}")
    print(out.read_text().strip())
    return 0


def latency(arguments):
    parameters = Path(arguments.parameters).resolve()
    if not parameters.is_file():
        raise RunError(f"model parameters not found: {parameters}")
    case_folder = task(arguments, "measure_latency", {"OVERTIA_PARAMETERS": str(parameters)})
    values = read_figures(case_folder, "measure_latency")
    if values is None or "latency_words" not in values:
        raise RunError(f"the latency run wrote no figure, see {case_folder / 'run.log'}")
    for lane, words in enumerate(values["lanes"]):
        print(f"lane {lane}: {words:.2f} word clocks")
    print(f"latency_words = {values['latency_words']:.2f}")
    return 0


def wake(arguments):
    parameters = Path(arguments.parameters).resolve()
    if not parameters.is_file():
        raise RunError(f"model parameters not found: {parameters}")
    environment = {"OVERTIA_PARAMETERS": str(parameters), "OVERTIA_SEED": str(arguments.seed),
                   "OVERTIA_SETTLE_WORDS": str(arguments.settle_words)}
    case_folder = task(arguments, "replay_wake", environment)
    path = case_folder / "replay_wake.figures.json"
    if not path.is_file():
        raise RunError(f"the wake replay wrote no record, see {case_folder / 'run.log'}")
    print(f"record: {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench of overtia_group on the link model")
    commands = parser.add_subparsers(dest="command", required=True)
    run_cases = commands.add_parser("cases", help="every case, at most two at once")
    run_cases.add_argument("only", nargs="*", help="run only these cases")
    run_train = commands.add_parser("train", help="train the group on a corner's parameters, write lane 0's codes")
    run_train.add_argument("--parameters", required=True)
    run_train.add_argument("--seed", type=int, required=True)
    run_train.add_argument("--out", required=True)
    run_latency = commands.add_parser("latency", help="word clocks from transmit to receive word register")
    run_latency.add_argument("--parameters", required=True)
    run_wake = commands.add_parser("wake", help="train, idle, wake, and record the words and the sequencer steps")
    run_wake.add_argument("--parameters", required=True)
    run_wake.add_argument("--settle-words", type=int, required=True)
    run_wake.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        return {"cases": cases, "train": train, "latency": latency, "wake": wake}[arguments.command](arguments)
    except RunError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
