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
CORES = 4
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
STAGES = {"floorplan": "floorplan", "placement": "place", "clock_tree": "cts", "global_route": "grt",
          "detailed_route": "route"}


class FlowError(Exception):
    pass


class Flow:
    def __init__(self, work, cores=CORES):
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        self.work = work.resolve()
        self.home = Path(os.environ["FLOW_HOME"])
        self.results = self.work / "results" / "asap7" / DESIGN / "base"
        self.reports = self.work / "reports" / "asap7" / DESIGN / "base"
        self.logs = self.work / "logs" / "asap7" / DESIGN / "base"
        self.cores = cores
        self.figures = {}

    def make_arguments(self):
        return ["make", "-C", str(self.home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={self.work}",
                f"NUM_CORES={self.cores}"]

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

    def timing(self, name, libraries, odb, stage, spef="", threads=1):
        return self.openroad("timing.tcl", name, threads=threads, libs=" ".join(libraries), odb=str(odb),
                             stage=stage, spef=spef, sdc=str(FLOW / f"{DESIGN}.sdc"))

    def instances(self, odb):
        return flow.read_instances(self.openroad("instances.tcl", f"instances_{odb.stem}", odb=str(odb)))

    def timed(self, stage, step, *arguments, **keywords):
        start = time.monotonic()
        try:
            return step(*arguments, **keywords)
        finally:
            self.figures[f"{stage}_min"] = (time.monotonic() - start) / 60


def early_check(design, libraries):
    for corner, variable in LIBRARIES.items():
        report = design.timing(f"early_{corner}", libraries[variable], design.results / "1_synth.odb", "early")
        flow.read_early(report, corner)


def routed_timing(design, libraries, routed, spef):
    with ThreadPoolExecutor(max_workers=len(LIBRARIES)) as pool:
        reports = {corner: pool.submit(design.timing, f"timing_{corner}", libraries[variable], routed, "routed",
                                       str(spef), max(1, design.cores // len(LIBRARIES)))
                   for corner, variable in LIBRARIES.items()}
        return {corner: flow.read_corner(report.result(), corner) for corner, report in reports.items()}


def run(design, early_only=False):
    if design.work.exists():
        shutil.rmtree(design.work)
    design.work.mkdir(parents=True)
    libraries = design.variables(*LIBRARIES.values(), "RCX_RULES")

    # synthesised netlist at both corners, before any placement
    design.timed("synthesis", design.make, "synth")
    design.timed("early_check", early_check, design, libraries)
    print("flow: synthesised netlist passes its clock, port delay and library checks", file=sys.stderr)
    if early_only:
        return

    for stage in ("floorplan", "placement"):
        design.timed(stage, design.make, STAGES[stage])
    design.figures["instances_placed"] = design.instances(design.results / "3_place.odb")[0]
    for stage in ("clock_tree", "global_route", "detailed_route"):
        design.timed(stage, design.make, STAGES[stage])
    return routed_figures(design, libraries)


def routed_figures(design, libraries):
    drc = design.reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"no detailed-route report {drc}")
    violations = flow.read_route_violations(drc.read_text())
    logged = flow.read_router_log((design.logs / "5_2_route.log").read_text())
    if logged != violations:
        raise FlowError(f"the router logged {logged} violations and its report lists {violations}")
    routed = design.results / "5_route.odb"
    instances, fill = design.instances(routed)
    design.figures["instances_routed"] = instances - fill
    design.figures["fill_cells"] = fill

    spef = design.results / "5_route.spef"
    design.timed("extraction", design.openroad, "extract.tcl", "extract", design.cores,
                 libs=" ".join(libraries[LIBRARIES["slow"]]), odb=str(routed), spef=str(spef),
                 rcx_rules=libraries["RCX_RULES"][0])
    corners = design.timed("timing", routed_timing, design, libraries, routed, spef)
    return flow.figures(corners["slow"], corners["fast"], violations)


def usage(design, start):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"peak_memory_gb": children.ru_maxrss / 1024 ** 2, "wall_min": (time.monotonic() - start) / 60,
            "cpu_min": (children.ru_utime + children.ru_stime) / 60, **design.figures}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def helpers():
    # the SDC sources signoff's own SDC helpers, which lie beside the installed command
    if os.environ.get("OVERTIA_SIGNOFF_SDC"):
        return
    command = shutil.which("signoff")
    if command is None:
        raise FlowError("signoff is not installed, and its SDC helpers lie beside it")
    os.environ["OVERTIA_SIGNOFF_SDC"] = str(Path(command).resolve().parents[1] / "sdc.tcl")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path)
    parser.add_argument("--early", action="store_true", help="stop after the checks of the synthesised netlist")
    parser.add_argument("--cores", type=int, default=CORES)
    arguments = parser.parse_args()
    work = arguments.work
    if work is None:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    start = time.monotonic()
    try:
        helpers()
        design = Flow(work, arguments.cores)
        rows = run(design, arguments.early)
    except flow.ConstraintError as miss:
        # A clock, port delay or corner library that is not the architecture's is a failure of the design, not of
        # the tools, so every row is printed as failed and the run itself ends normally.
        print(f"flow: {miss}", file=sys.stderr)
        show({name: "failed" for name in flow.FIGURES})
        show(usage(design, start))
        return 0
    except (FlowError, MeasurementError, OSError) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1
    show({**(rows or {}), **usage(design, start)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
