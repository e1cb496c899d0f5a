import os
import re
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import rawfile
from .errors import MeasurementError

PDK = Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models"
CORNERS = {
    "tt": {"process": "TT", "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss": {"process": "SS", "vdd": 0.665, "temp": 105, "rscale": 1.2, "cscale": 1.2},
    "ff": {"process": "FF", "vdd": 0.735, "temp": 0, "rscale": 0.8, "cscale": 0.8},
}
CWIRE = 0.15e-15
CELLS = ("tx_mux2", "tx_driver", "rx_tia", "rx_replica", "rx_s2d", "rx_slicer", "rx_demux2", "clk_div2",
         "rx_deskew", "clk_split", "clk_buf", "rx_clk2cmos", "bias_gen")
PARENTS = ("tx_serializer", "clock_serializer", "rx_frontend", "rx_demux8", "clock_lane", "rx_lane", "slice")
WORKERS = 2
GEAR = ".option method=gear"
TRANSIENT_OP_FAILED = "Transient op failed"
KLU_LINE = re.compile(r"^[ \t]*\.options?[ \t]+klu[ \t]*\n", re.MULTILINE | re.IGNORECASE)
MAX_STEP = "1p"
# processes whose every transient takes MAX_STEP from the start (see run)
LIMITED_PROCESSES = ("ff",)
# ngspice's note when gmin and source stepping failed and OPTRAN's transient found the operating point
TRANSIENT_OP = re.compile(r"^Note: Transient op started", re.MULTILINE)


class SimulationError(Exception):
    pass


@dataclass
class Job:
    name: str
    deck: object
    after: tuple = ()
    steady: bool = False


class Setup:
    """One corner's models, cells and run folder, from signoff's environment or stand-alone."""

    # KLU for every deck of this setup that holds no noise analysis, which KLU breaks
    klu = False

    def __init__(self, corner="tt", netlist=None, folder=None, default_folder="build/lane", cells=CELLS, root=None):
        # the bench passes its own project root, because the installed package may live in another checkout
        root = Path(root or Path.cwd()).resolve()
        self.root = root
        if "SIGNOFF_HEADER" in os.environ:
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
            self.process = os.environ.get("SIGNOFF_PROCESS", CORNERS.get(self.corner, CORNERS["tt"])["process"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ.get("SIGNOFF_TEMP", CORNERS.get(self.corner, CORNERS["tt"])["temp"]))
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.environment = dict(os.environ)
        else:
            self.corner = corner
            values = CORNERS[corner]
            self.process = values["process"]
            self.vdd = values["vdd"]
            self.temp = float(values["temp"])
            self.folder = Path(folder or root / default_folder / corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text("\n".join([
                f".include {PDK}/ngspice/7nm_{values['process']}.pm",
                f".temp {values['temp']}",
                f".param vdd={values['vdd']}",
                f".param rscale={values['rscale']} cscale={values['cscale']} cwire={CWIRE}",
            ]) + "\n")
            (self.folder / ".spiceinit").write_text(
                f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK}/osdi/bsimcmg.osdi\n")
            self.environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
            if netlist:
                self.netlist = Path(netlist).resolve()
            else:
                missing = [cell for cell in cells if not (root / "cells" / f"{cell}.sp").is_file()]
                if missing:
                    raise SimulationError(
                        f"cells missing: {', '.join(missing)} (give --netlist for other cell files)")
                self.netlist = self.folder / "cells.spice"
                self.netlist.write_text("".join(f".include {root}/cells/{cell}.sp\n" for cell in cells))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parents = [root / "netlist" / f"{name}.sp" for name in PARENTS]
        missing = [str(path) for path in self.parents if not path.is_file()]
        if missing:
            raise SimulationError(f"parent netlists missing: {', '.join(missing)}")
        self.channel = root / "benches" / "interposer.sp"
        self.cpu_seconds = {}
        self.wall_seconds = {}
        self.retried = []
        self.fell_back = []
        self.max_step = MAX_STEP if self.process.lower() in LIMITED_PROCESSES else None

    def includes(self):
        files = [self.header, self.netlist, *self.parents, self.channel]
        return "\n".join(f".include {path}" for path in files) + "\n"

    def subcircuit_files(self):
        flat = self.folder / "cells_flat.sp"
        flat.write_text(flatten(self.netlist))
        return [flat, *self.parents]

    def run(self, name, text, folder=None, transient=True):
        # ngspice evaluates OSDI devices at the last Newton iterate, not at a prediction, so after one failed
        # step every retry starts from that iterate, and once it holds a nan no smaller step recovers. A stalled
        # transient is run again with a 1 ps maximum step, which keeps the step short through a slicer's
        # regeneration, and then with gear integration as well. Every retry is recorded with the deck's figures.
        # On the fast process every transient takes the 1 ps step from the start, because 2 ps steps stall there
        # in most decks; tt and ss keep 2 ps, which gave the same bits and eyes as 1 ps at a third less CPU.
        if self.klu:
            text = with_klu(text)
        if transient and self.max_step:
            text = with_max_step(text, self.max_step)
        try:
            return self._run(name, text, folder, transient)
        except SimulationError as error:
            if not transient or "time step too small" not in str(error):
                raise
            failure = error
        # Under KLU gmin and source stepping can fail where the default solver's converge (the tt delay deck at
        # 1.01 vdd, the ff deskew sweep), and OPTRAN's transient operating point then leaves the bias unsettled or
        # fails as well, so such a deck runs again without KLU. No time step mends an operating point.
        retries = []
        if TRANSIENT_OP_FAILED in str(failure) and KLU_LINE.search(text):
            text = KLU_LINE.sub("", text)
            retries.append(("without KLU", text))
        limited = with_max_step(text)
        retries.append(("max step", limited))
        if GEAR not in text:
            retries.append(("max step and gear", limited.replace(".control\n", f"{GEAR}\n.control\n", 1)))
        for how, retry in retries:
            self.retried.append(f"{name} ({how})")
            try:
                return self._run(name, retry, folder, transient)
            except SimulationError as error:
                if "time step too small" not in str(error):
                    raise
                failure = error
        raise failure

    def _run(self, name, text, folder=None, transient=True):
        folder = Path(folder or self.folder)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        log = folder / f"{name}.log"
        start = time.monotonic()
        messages = folder / f"{name}.err"
        # notes on stderr would otherwise land inside printed tables
        with open(log, "w") as handle, open(messages, "w") as errors:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=self.environment,
                                       stdout=handle, stderr=errors)
            # wait4 gives this child's own CPU time, which stays exact while other workers run
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds[name] = self.cpu_seconds.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        self.wall_seconds[name] = self.wall_seconds.get(name, 0.0) + time.monotonic() - start
        return self._check(name, folder, process.returncode, transient)

    def _check(self, name, folder, returncode, transient):
        log = folder / f"{name}.log"
        try:
            text = log.read_text(errors="replace")
            checked = text + "\n" + (folder / f"{name}.err").read_text(errors="replace")
        except OSError as error:
            raise SimulationError(f"{name}.sp: no log to read ({error})") from None
        try:
            for line in checked.splitlines():
                for pattern, reason in rawfile.ABORT_PATTERNS:
                    if pattern.search(line):
                        raise MeasurementError(f"ngspice log: {reason}: {line.strip()}")
            if returncode != 0:
                raise MeasurementError(f"ngspice exited with {returncode}")
            if transient:
                rawfile.check_log(checked)
        except MeasurementError as error:
            raise SimulationError(f"{name}.sp: {error}, see {log}") from None
        if TRANSIENT_OP.search(checked):
            self.fell_back.append(name)
        return text

    def run_many(self, decks, workers=WORKERS, steady=()):
        """Runs {name: deck text} as single-threaded workers, each in its own folder under the run folder.

        Decks named in steady run no transient.
        """
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {name: pool.submit(self.run, name, text, self.folder / name, name not in steady)
                       for name, text in decks.items()}
            failures = []
            for name, future in futures.items():
                error = future.exception()
                if error is not None:
                    failures.append(f"{name}: {error}")
        if failures:
            raise SimulationError("; ".join(failures))
        return {name: self.folder / name for name in decks}

    def run_jobs(self, jobs, workers=WORKERS):
        """Runs jobs in the order given as soon as the jobs each waits for have finished.

        A job's deck is its text, or a function of the finished folders that returns it.
        """
        pending = list(jobs)
        folders = {}
        running = {}
        failures = []
        with ThreadPoolExecutor(max_workers=workers) as pool:
            while pending or running:
                for job in list(pending):
                    if failures or len(running) >= workers:
                        break
                    if all(name in folders for name in job.after):
                        pending.remove(job)
                        try:
                            text = job.deck(folders) if callable(job.deck) else job.deck
                        except (MeasurementError, SimulationError) as error:
                            failures.append(f"{job.name}: {error}")
                            continue
                        future = pool.submit(self.run, job.name, text, self.folder / job.name, not job.steady)
                        running[future] = job.name
                if failures and not running:
                    break
                if not running:
                    waiting = ", ".join(job.name for job in pending)
                    raise SimulationError(f"jobs wait for jobs that never run: {waiting}")
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    name = running.pop(future)
                    if future.exception() is not None:
                        failures.append(f"{name}: {future.exception()}")
                    else:
                        folders[name] = self.folder / name
        if failures:
            raise SimulationError("; ".join(failures))
        return folders

    def raw(self, path, stop=None):
        try:
            return rawfile.read_raw(self.folder / path, stop)
        except MeasurementError as error:
            raise SimulationError(str(error)) from None


def with_max_step(text, step=MAX_STEP):
    # tran TSTEP TSTOP [TSTART [TMAX]] [uic], given a maximum step
    def limit(match):
        words = match.group(0).split()
        flags = [word for word in words[1:] if word.lower() == "uic"]
        values = [word for word in words[1:] if word.lower() != "uic"]
        if len(values) < 2:
            raise SimulationError(f"transient line without a stop time: {match.group(0).strip()}")
        values = (values + ["0"])[:3]
        return " ".join(["tran", *values, step, *flags])

    limited, count = re.subn(r"^[ \t]*tran\b.*$", limit, text, flags=re.MULTILINE | re.IGNORECASE)
    if not count:
        raise SimulationError("deck has no transient line to limit")
    return limited


def with_klu(text):
    if re.search(r"^[ \t]*\.?noise\b", text, re.MULTILINE | re.IGNORECASE):
        return text
    if re.search(r"^[ \t]*\.options?[ \t].*\bklu\b", text, re.MULTILINE | re.IGNORECASE):
        return text
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if index and re.match(r"[ \t]*\.(control|end)\b", line, re.IGNORECASE):
            return "".join(lines[:index] + [".options klu\n"] + lines[index:])
    raise SimulationError("deck has neither .control nor .end to put the KLU option before")


def flatten(path, depth=0):
    if depth > 8:
        raise SimulationError(f"includes nested too deep at {path}")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            if not target.is_absolute():
                target = Path(path).parent / target
            lines.append(flatten(target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_nodes(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


def deskew_nodes(prefix="deskew"):
    # rx_deskew's switch lines in port order, each followed by its complement
    lines = [f"t{group}" for group in range(1, 16)] + [f"code{bit}" for bit in (2, 1, 0)]
    return [f"{prefix}_{line}{suffix}" for line in lines for suffix in ("", "b")]


def deskew_levels(code):
    # t(k) is high for code6..code3 >= k, the low bits pass as they are
    if not 0 <= code < 128:
        raise SimulationError(f"deskew code {code} is outside 0 to 127")
    lines = [int(code >> 3 >= group) for group in range(1, 16)] + [(code >> bit) & 1 for bit in (2, 1, 0)]
    return [level for line in lines for level in (line, 1 - line)]


def sources(prefix, nodes, levels, vdd):
    lines = []
    for node, level in zip(nodes, levels):
        lines.append(f"v{prefix}_{node} {node}_src 0 {vdd * level:g}")
        lines.append(f"r{prefix}_{node} {node}_src {node} 1k")
    return "\n".join(lines) + "\n"


def channel(name, pad, receiver):
    return (f"X{name}_channel {name}_left_in {pad} {name}_right_in {name}_left_out {receiver} {name}_right_out "
            "interposer\n")


def quiet_neighbours(name):
    return "".join(f"r{name}_{side}_{end} {name}_{side}_{end} 0 50\n"
                   for side in ("left", "right") for end in ("in", "out"))
