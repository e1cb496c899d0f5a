import argparse
import re
import subprocess
import sys
from pathlib import Path
from time import monotonic

import lane
from overtia import blocks, spice
from overtia.errors import MeasurementError
from overtia.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tb" / "run.py"
DELAYS = ("serializer_delay_ps", "pad_to_slicer_ps", "data_delay_even_ps", "ck_delay_code0_ps", "ck_delay_code127_ps",
          "demux_delay_ps")


class LatencyError(Exception):
    pass


def count_words(bench, parameters_path):
    # the logic bench trains the group on this corner's model and counts word clocks on it
    command = [sys.executable, str(RUN), "latency", "--parameters", str(parameters_path)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    log = bench.folder / "latency.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LatencyError(f"the logic bench failed (exit {done.returncode}), see {log}")
    found = re.findall(r"^latency_words = ([0-9.]+)$", done.stdout, re.MULTILINE)
    if len(found) != 1:
        raise LatencyError(f"the logic bench printed no latency_words, see {log}")
    return float(found[0]), done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="pad-to-demux delays from the block simulations of one corner, then "
                                                 "word clocks from transmit to receive word register on the logic")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="ss")
    parser.add_argument("--folder", help="run folder (default build/latency/CORNER)")
    parser.add_argument("--workers", type=int, default=2, help="parallel block simulations")
    arguments = parser.parse_args(argv)
    try:
        bench = lane.Bench(arguments.corner, folder=arguments.folder or ROOT / "build" / "latency" / arguments.corner)
        values = lane.mismatch_table(bench)
        start = monotonic()
        measured = blocks.measure(bench, values, lane.serial_order(), arguments.workers)
        path = bench.folder / "parameters.json"
        measured.parameters.write(path)
        for name in DELAYS:
            print(f"{name} = {measured.figures[name]:.1f}")
        lane.print_block_cost(bench, monotonic() - start)
        words, report = count_words(bench, path)
        print("".join(line + "\n" for line in report.splitlines() if line.startswith("lane ")), end="")
        print(f"latency_words = {words:.2f}")
    except (LatencyError, lane.LaneError, MeasurementError, SimulationError) as error:
        print(f"latency bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
