import argparse
import resource
import subprocess
import sys
from time import monotonic
from pathlib import Path

from overtia import blocks, mismatch, offsets, spice
from overtia.errors import MeasurementError
from overtia.spice import Job, SimulationError

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "tb" / "offset_search.py"

SEEDS = tuple(range(1, 31))
# signoff runs about eight benches side by side, so each keeps to one simulation at a time
WORKERS = 1
CELLS = ("tx_driver", "rx_tia", "rx_replica", "rx_s2d", "rx_slicer", "clk_split", "clk_buf", "rx_clk2cmos",
         "bias_gen")
PREFIXES = blocks.FRONT_PREFIXES | blocks.CLOCK_FRONT_PREFIXES | blocks.SLICER_PREFIXES

# The ramp is shorter and wider than the model bench's, 3.75 mV a decision at 2 ps steps, to keep 30 seeds
# inside the CPU budget. That is about 0.4 mV at the pad either side of the trip.
RAMP_SPAN = 0.12
RAMP_STOP = blocks.RAMP_START + 32 * blocks.CLOCK_PERIOD
RAMP_STEP = "2p"


class OffsetError(Exception):
    pass


class Bench(spice.Setup):
    def __init__(self, corner="tt", folder=None):
        try:
            super().__init__(corner, None, folder, "build/offset", CELLS, ROOT)
        except SimulationError as error:
            raise OffsetError(str(error)) from None


def seed_tables(bench, seeds):
    try:
        paths = offsets.lane_paths(bench.subcircuit_files(), PREFIXES)
    except MeasurementError as error:
        raise OffsetError(f"mismatch table: {error}") from None
    return {seed: mismatch.table(seed, paths) for seed in seeds}


def simulate(bench, tables, workers):
    def dc_name(seed):
        return f"dc_seed{seed:02d}"

    def ramp(seed):
        def deck(folders):
            sweep = blocks.read_dc(_log(folders, dc_name(seed)), gain=True)
            commons = [blocks.balanced_common(sweep, name) for name in offsets.SLICERS]
            return blocks.ramp_deck(bench, tables[seed], *commons, span=RAMP_SPAN, stop=RAMP_STOP, step=RAMP_STEP)
        return deck

    def noise(folders):
        return blocks.noise_deck(bench, centre_code(blocks.read_dc(_log(folders, "dc_nominal"))))

    jobs = [Job("dc_nominal", blocks.dc_deck(bench, None), steady=True),
            Job("noise", noise, ("dc_nominal",), steady=True)]
    for seed in tables:
        jobs += [Job(dc_name(seed), blocks.dc_deck(bench, tables[seed], gain=True), steady=True),
                 Job(f"ramp_seed{seed:02d}", ramp(seed), (dc_name(seed),))]
    try:
        return bench.run_jobs(jobs, workers)
    except SimulationError as error:
        raise OffsetError(f"simulations: {error}") from None


def _log(folders, name):
    return (folders[name] / f"{name}.log").read_text(errors="replace")


def centre_code(sweep):
    # code at which the mismatch-free even chain balances, the centre that the trim range is built around
    return int(round(blocks.crossing_code(sweep.even, 0.0, "even chain without mismatch", clamp=True)))


def read_chains(bench, folders, seeds):
    chains = {}
    for seed in seeds:
        sweep = blocks.read_dc(_log(folders, f"dc_seed{seed:02d}"), gain=True)
        name = f"ramp_seed{seed:02d}"
        try:
            trips = blocks.read_ramp(bench.raw(folders[name] / "ramp.raw"), bench.vdd, stop=RAMP_STOP)
            chains[seed] = {slicer: offsets.Chain(getattr(sweep, slicer), sweep.gain[slicer], getattr(trips, slicer))
                            for slicer in offsets.SLICERS}
        except MeasurementError as error:
            raise OffsetError(f"seed {seed}: {error}") from None
    return chains


def search(bench, chains, noise):
    folder = bench.folder / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    given, found = folder / "search_input.json", folder / "search_codes.json"
    offsets.write_search_input(given, chains, noise)
    command = [sys.executable, str(SEARCH), "--input", str(given), "--out", str(found), "--folder", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    (folder / "search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise OffsetError(f"the logic's searches failed (exit {done.returncode}), see {folder / 'search.log'}")
    try:
        return offsets.read_search_result(found, chains), offsets.read_flagged(found)
    except MeasurementError as error:
        raise OffsetError(str(error)) from None


def report(chains, codes, flagged, nominal, noise):
    before, after, beyond = {}, {}, set(flagged)
    print("seed  slicer  trip_mv  gain  code  before_mv  after_mv")
    for seed in sorted(chains):
        for slicer in offsets.SLICERS:
            chain, code = chains[seed][slicer], codes[seed][slicer]
            before[seed, slicer] = offsets.pad_offset(chain, offsets.MID_CODE) * 1e3
            after[seed, slicer] = offsets.pad_offset(chain, code) * 1e3
            if offsets.ran_out_of_range(chain, code):
                beyond.add((seed, slicer))
            print(f"{seed:4d}  {slicer:6s}  {chain.trip * 1e3:7.2f}  {chain.gain[code]:4.2f}  {code:4d}  "
                  f"{before[seed, slicer]:9.2f}  {after[seed, slicer]:8.2f}")

    for label, table in (("before", before), ("after", after)):
        (seed, slicer), value = offsets.worst(table)
        print(f"offset_{label}_mv = {abs(value):.3f}")
        print(f"offset_{label}_seed = {seed}")
        for name in offsets.SLICERS:
            (seed, _), value = offsets.worst({key: table[key] for key in table if key[1] == name})
            print(f"offset_{label}_{name}_mv = {abs(value):.3f}")
            print(f"offset_{label}_{name}_seed = {seed}")
    for name in offsets.SLICERS:
        found = [codes[seed][name] for seed in chains]
        print(f"code_{name}_min = {min(found)}")
        print(f"code_{name}_max = {max(found)}")
    print(f"search_out_of_range = {len(beyond)}")
    if beyond:
        print("out of range: " + ", ".join(f"seed {seed} {slicer}" for seed, slicer in sorted(beyond)))
    print(f"code_centre = {blocks.crossing_code(nominal.even, 0.0, 'even chain without mismatch', clamp=True):.2f}")
    print(f"noise_rms_mv = {noise * 1e3:.3f}")
    print(f"seeds = {len(chains)}")


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="pad-referred slicer offset before and after the logic's reference "
                                                 "search, over fixed mismatch seeds at one corner")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="tt")
    parser.add_argument("--folder", help="run folder (default build/offset/CORNER)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help=f"the first N of seeds 1 to {len(SEEDS)}")
    parser.add_argument("--workers", type=int, default=WORKERS, help="parallel simulations, at most 4")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.workers <= 4:
        parser.error("--workers must be 1 to 4")
    if not 1 <= arguments.seeds <= len(SEEDS):
        parser.error(f"--seeds must be 1 to {len(SEEDS)}")

    start = monotonic()
    try:
        bench = Bench(arguments.corner, arguments.folder)
        seeds = SEEDS[:arguments.seeds]
        folders = simulate(bench, seed_tables(bench, seeds), arguments.workers)
        nominal = blocks.read_dc(_log(folders, "dc_nominal"))
        noise = blocks.read_noise(_log(folders, "noise"))
        chains = read_chains(bench, folders, seeds)
        spice_cpu = sum(bench.cpu_seconds.values())
        codes, flagged = search(bench, chains, noise)
        report(chains, codes, flagged, nominal, noise)
    except (OffsetError, MeasurementError, SimulationError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    print(f"spice_cpu_s = {spice_cpu:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    print(f"wall_s = {monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
