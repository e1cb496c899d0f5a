import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from overtia import MeasurementError
from overtia import flow

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
DESIGN = "overtia_group"
CORES = 2
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


class FlowError(Exception):
    pass


class Flow:
    def __init__(self, work):
        self.work = work.resolve()
        self.home = Path(os.environ["FLOW_HOME"])
        self.results = self.work / "results" / "asap7" / DESIGN / "base"
        self.reports = self.work / "reports" / "asap7" / DESIGN / "base"
        self.logs = self.work / "logs" / "asap7" / DESIGN / "base"

    def make_arguments(self):
        return ["make", "-C", str(self.home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={self.work}",
                f"NUM_CORES={CORES}"]

    def make(self, target):
        log = self.work / f"make_{target}.log"
        with log.open("w") as output:
            code = subprocess.run(self.make_arguments() + [target], stdout=output, stderr=subprocess.STDOUT).returncode
        if code:
            raise FlowError(f"make {target} failed with exit code {code}, see {log}")

    def variables(self, *names):
        run = subprocess.run(self.make_arguments() + ["-s"] + [f"print-{name}" for name in names],
                             capture_output=True, text=True)
        values = {}
        for line in run.stdout.splitlines():
            name, _, value = line.partition(":")
            if name in names:
                values[name] = value.split()
        missing = [name for name in names if not values.get(name)]
        if run.returncode or missing:
            raise FlowError(f"flow variables {', '.join(missing) or names} not read: {run.stderr.strip()}")
        return values

    def openroad(self, script, name, threads=1, **variables):
        log = self.work / f"{name}.log"
        environment = dict(os.environ, **{f"OVERTIA_{key.upper()}": value for key, value in variables.items()})
        with log.open("w") as output:
            code = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(threads), "-exit",
                                   str(FLOW / script)], stdout=output, stderr=subprocess.STDOUT,
                                  env=environment).returncode
        if code:
            raise FlowError(f"openroad {script} ({name}) failed with exit code {code}, see {log}")
        return log.read_text()

    def timing(self, name, libraries, odb, stage, spef=""):
        return self.openroad("timing.tcl", name, libs=" ".join(libraries), odb=str(odb), stage=stage, spef=spef,
                             sdc=str(FLOW / f"{DESIGN}.sdc"))


def run(work):
    start = time.monotonic()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    design = Flow(work)
    libraries = design.variables(*LIBRARIES.values(), "RCX_RULES")

    design.make("synth")
    early = design.timing("early", libraries[LIBRARIES["slow"]], design.results / "1_synth.odb", "early")
    flow.read_early(early)
    print(f"synthesis: every clock and endpoint constrained ({time.monotonic() - start:.0f} s)", file=sys.stderr)

    design.make("route")
    routed = design.results / "5_route.odb"
    spef = design.results / "5_route.spef"
    design.openroad("extract.tcl", "extract", threads=CORES, libs=" ".join(libraries[LIBRARIES["slow"]]),
                    odb=str(routed), spef=str(spef), rcx_rules=libraries["RCX_RULES"][0])
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        reports = {corner: pool.submit(design.timing, f"timing_{corner}", libraries[variable], routed, "routed",
                                       str(spef))
                   for corner, variable in LIBRARIES.items()}
        reports = {corner: report.result() for corner, report in reports.items()}
    corners = {corner: flow.read_corner(report) for corner, report in reports.items()}

    drc = design.reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"no detailed-route report {drc}")
    violations = flow.read_route_violations(drc.read_text())
    logged = flow.read_router_log((design.logs / "5_2_route.log").read_text())
    if logged != violations:
        raise FlowError(f"the router logged {logged} violations and its report lists {violations}")

    figures = flow.figures(corners["slow"], corners["fast"], violations)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["flow_wall_s"] = time.monotonic() - start
    figures["flow_cpu_s"] = children.ru_utime + children.ru_stime
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    arguments = parser.parse_args()
    # the SDC sources signoff's own SDC helpers, which lie beside the installed command
    os.environ.setdefault("OVERTIA_SIGNOFF_SDC", str(Path(shutil.which("signoff")).resolve().parents[1] / "sdc.tcl"))
    try:
        figures = run(arguments.work)
    except flow.ConstraintError as miss:
        # A clock or endpoint that the timer misses is a failure of the design, not of the tools, so every row
        # is printed as failed and the run itself ends normally.
        print(f"flow: {miss}", file=sys.stderr)
        for name in flow.FIGURES:
            print(f"{name} = failed")
        return 0
    except (FlowError, MeasurementError, OSError) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
