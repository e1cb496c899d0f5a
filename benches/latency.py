import argparse
import re
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

import lane
from overtia import blocks, spice
from overtia.errors import MeasurementError
from overtia.parameters import LinkParameters
from overtia.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tb" / "run.py"
DELAYS = ("serializer_delay_ps", "pad_to_slicer_ps", "data_delay_even_ps", "ck_delay_code0_ps", "ck_delay_code127_ps",
          "demux_delay_ps")
# the decks from the transmit word register to the receive one, with the code searches that the delay deck needs
DECKS = ("serializer", "rise", "fall", "noise", "delay", "demux")


class LatencyError(Exception):
    pass


def link_parameters(bench, folders):
    # Crosstalk, drift and settling are not simulated here and enter the model as zero. None of them is a delay,
    # and the words are counted after training.
    nominal, _, reference = blocks._sweeps(folders)
    trips, crossing, _ = blocks._searched(bench, folders)
    replica_step = -blocks.replica_slope(nominal.even, reference)
    mid_level = float(nominal.even[reference])
    offsets = {name: mid_level - (crossing[name] - reference) * replica_step for name in crossing}

    rise_data = bench.raw(folders["rise"] / "rise.raw")
    _, rise = blocks.edge_response(rise_data, bench.vdd)
    _, fall = blocks.edge_response(bench.raw(folders["fall"] / "fall.raw"), bench.vdd)
    pad = rise_data["v(data_in)"]
    delays = blocks.absolute_delays(blocks.read_phases(bench.raw(folders["delay"] / "delay.raw"), bench.vdd,
                                                       blocks.DESKEW_CODES))
    serializer = blocks.read_serializer(bench.raw(folders["serializer"] / "serializer.raw"), bench.vdd)
    demux = blocks.read_demux(bench.raw(folders["demux"] / "demux.raw"), bench.vdd, lane.serial_order())
    quiet = np.zeros(len(rise))
    parameters = LinkParameters(
        corner=bench.corner, vdd=bench.vdd, step=blocks.RESPONSE_STEP, rise=rise, fall=fall,
        crosstalk={name: quiet for name in ("left_rise", "left_fall", "right_rise", "right_fall")},
        noise_rms=blocks.read_noise((folders["noise"] / "noise.log").read_text(errors="replace")),
        code_reference=reference, replica_step=replica_step, offsets=offsets, mid_level=mid_level,
        gain=float((rise[-1] - rise[0]) / (pad[-1] - pad[0])), deskew_codes=delays.codes, ck_delay=delays.ck,
        ckb_delay=delays.ckb, duty_ck=delays.duty_ck, duty_ckb=delays.duty_ckb, serializer_delay=serializer,
        demux_delay=demux, settle_time=0.0, drift={"temp_10c": 0.0, "supply_1pct": 0.0},
        slicer_sensitivity=trips.sensitivity, slicer_aperture=blocks.APERTURE_ASSUMED,
        notes={"latency": "crosstalk, drift and settling not simulated by the latency bench, held at zero"})
    figures = {
        "serializer_delay_ps": serializer * 1e12,
        "pad_to_slicer_ps": blocks.pad_delay(rise_data, rise[0], rise[-1]) * 1e12,
        "data_delay_even_ps": delays.even * 1e12,
        "ck_delay_code0_ps": delays.ck[0] * 1e12,
        "ck_delay_code127_ps": delays.ck[-1] * 1e12,
        "demux_delay_ps": demux * 1e12,
    }
    return parameters, figures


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
        folders = blocks.run_blocks(bench, values, arguments.workers, DECKS)
        parameters, figures = link_parameters(bench, folders)
        path = bench.folder / "parameters.json"
        parameters.write(path)
        for name in DELAYS:
            print(f"{name} = {figures[name]:.1f}")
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
