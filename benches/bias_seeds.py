import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from overtia import energy, mismatch, spice
from overtia.errors import MeasurementError
from overtia.spice import SimulationError, channel, code_nodes, quiet_neighbours, sources

ROOT = Path(__file__).resolve().parents[1]
SEEDS = tuple(range(1, 11))
# the seed of the lane whose energy row the other seeds are scaled from
LANE_SEED = 1
REPLICA_CODE = 32
CELLS = ("tx_mux2", "tx_driver", "rx_tia", "rx_replica", "rx_s2d", "rx_slicer", "rx_retime", "rx_demux2", "clk_div2",
         "rx_deskew", "clk_split", "clk_buf", "rx_clk2cmos", "bias_gen")

# lane paths and their instances here, with the cell each instance holds
BLOCKS = {
    "xslice.xbias.": ("xbias", "bias_gen"),
    "xslice.xlane.xfront.": ("xfront", "rx_frontend"),
    "xslice.xclock.xtia.": ("xclock_tia", "rx_tia"),
    "xslice.xclock.xreplica.": ("xclock_replica", "rx_replica"),
    "xslice.xclock.xs2d.": ("xclock_s2d", "rx_s2d"),
    "xslice.xclock.xs2d_load.": ("xclock_s2d_load", "rx_s2d"),
}
SUPPLIES = {"front_end": "vfront", "clock_receiver": "vclock", "bias": "vbias"}
M1 = "@n.xfront.xtia.nm1[ids]"
RESULT = re.compile(r"^\s*result\s+(\S+)\s+(.*)$", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def block_paths(files):
    paths = {}
    for instance, cell in BLOCKS.values():
        paths |= mismatch.transistors(cell, files, instance)
    return paths


def seed_alters(seed, lane_paths, paths):
    # the lane's own draw for every device held here, so seed N matches the lane run at seed N
    prefixes = {lane: f"{instance}." for lane, (instance, _) in BLOCKS.items()}
    mapped = mismatch.map_table(lane_paths, prefixes)
    if mapped != paths:
        only_lane = sorted(set(mapped) - set(paths))[:5]
        only_here = sorted(set(paths) - set(mapped))[:5]
        raise MeasurementError(f"devices differ from the lane: only in lane {only_lane}, only here {only_here}")
    return mismatch.alter_lines(mismatch.table(seed, lane_paths), prefixes)


def one_sigma_alters(paths):
    # one device at a time one sigma high, then back to zero
    cases = {}
    for path, nfin in paths.items():
        letter = path.rsplit(".", 1)[-1][0]
        sigma = mismatch.SIGMA_ONE_FIN / math.sqrt(nfin)
        cases[path] = ([f"alter @{letter}.{path}[delvtrand]={sigma:.6e}"],
                       [f"alter @{letter}.{path}[delvtrand]=0"])
    return cases


def op_deck(setup, cases):
    codes = code_nodes("codee", 6) + code_nodes("codeo", 6) + code_nodes("codec", 6)
    levels = spice.bits(REPLICA_CODE, 6) * 3
    analyses = [f"save all {M1}"]
    for name, (alters, restore) in cases.items():
        analyses += [*alters, "op",
                     *(f"let {group} = -i({source})" for group, source in SUPPLIES.items()),
                     f"let m1 = {M1}",
                     f"echo result {name} $&front_end $&clock_receiver $&bias $&m1", "destroy all", *restore]
    return f"""receive bias currents at the operating point over mismatch
{setup.includes()}
vfront vdd_front 0 {{vdd}}
vclock vdd_clock 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vdriver vdd_driver 0 {{vdd}}
{sources("ctl", ["stby", "driver_d"], [0, 0], setup.vdd)}
{sources("ctl", ["mid", "oe"], [1, 1], setup.vdd)}
{sources("code", codes, levels, setup.vdd)}
Xbias nb pb stby vdd_bias 0 bias_gen
Cw_nb nb 0 {{cwire}}
Cw_pb pb 0 {{cwire}}

* both drivers at mid through their channels
Xdriver driver_d mid oe data_pad vdd_driver 0 tx_driver
{channel("data", "data_pad", "data_in")}{quiet_neighbours("data")}
Xclock_driver driver_d mid oe clock_pad vdd_driver 0 tx_driver
{channel("clock", "clock_pad", "clock_in")}{quiet_neighbours("clock")}

Xfront data_in nb pb stby {" ".join(codes[:12])} evenp evenn oddp oddn vdd_front 0 rx_frontend

* class-A part of the clock receiver
Xclock_tia clock_in clock_tia nb pb stby vdd_clock 0 rx_tia
Xclock_replica clock_replica {" ".join(codes[12:])} nb pb stby vdd_clock 0 rx_replica
Xclock_s2d clock_replica clock_tia clockp clockn nb stby vdd_clock 0 rx_s2d
Xclock_s2d_load clock_replica clock_tia clock_loadp clock_loadn nb vdd_clock vdd_clock 0 rx_s2d

.control
set filetype=binary
{chr(10).join(analyses)}
.endc
.end
"""


def read_results(text, names):
    found = {}
    for match in RESULT.finditer(text):
        name, fields = match.group(1), match.group(2).split()
        if name in found:
            raise MeasurementError(f"operating point {name} printed twice")
        if len(fields) != 4 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise MeasurementError(f"operating point {name}: expected four numbers, got {match.group(2)!r}")
        found[name] = dict(zip((*SUPPLIES, "m1"), (float(field) for field in fields)))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no operating point printed for {', '.join(missing[:5])}")
    for name in names:
        if min(found[name][group] for group in SUPPLIES) <= 0:
            raise MeasurementError(f"operating point {name}: a supply returns current ({found[name]})")
    return {name: found[name] for name in names}


def op_energy_pj(currents, vdd):
    # the class-A currents only: every CMOS stage, the drivers, clk2cmos and the spine are left out
    watts = vdd * (currents["front_end"] + currents["bias"] + currents["clock_receiver"] / energy.LANES_PER_CLOCK)
    return watts / energy.BIT_RATE * 1e12


def implied_energy_pj(op_energies, lane_energy, lane_seed=LANE_SEED):
    # the lane's own figure carries what the operating point leaves out, taken as the same at every seed
    if lane_seed not in op_energies:
        raise MeasurementError(f"the lane's seed {lane_seed} is not among the seeds run")
    if not lane_energy > 0:
        raise MeasurementError(f"lane energy must be positive, got {lane_energy}")
    rest = lane_energy - op_energies[lane_seed]
    if rest < 0:
        raise MeasurementError(f"the lane's {lane_energy} pJ/bit lies below its class-A part "
                               f"{op_energies[lane_seed]:.4f} pJ/bit")
    return {seed: value + rest for seed, value in op_energies.items()}


def spread(values):
    values = np.asarray(list(values), dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"a spread needs two or more finite values, got {values.tolist()}")
    return float(values.min()), float(values.max()), float(values.std(ddof=1))


def sensitivities(results, base="nominal"):
    # change per one-sigma offset, largest first by the implied change in energy
    if base not in results:
        raise MeasurementError(f"no {base} operating point among the results")
    rows = []
    for name, currents in results.items():
        if name == base:
            continue
        rows.append((name, {key: currents[key] - results[base][key] for key in currents}))
    return sorted(rows, key=lambda row: -abs(row[1]["front_end"] + row[1]["clock_receiver"] / energy.LANES_PER_CLOCK
                                              + row[1]["bias"]))


def run_seeds(setup, seeds, lane_paths, paths):
    cases = {"nominal": ([], [])}
    cases |= {f"seed{seed}": (seed_alters(seed, lane_paths, paths), []) for seed in seeds}
    text = setup.run("seeds", op_deck(setup, cases), transient=False)
    results = read_results(text, list(cases))
    return results["nominal"], {seed: results[f"seed{seed}"] for seed in seeds}


def run_sensitivity(setup, paths):
    cases = {"nominal": ([], [])} | one_sigma_alters(paths)
    text = setup.run("sensitivity", op_deck(setup, cases), transient=False)
    return sensitivities(read_results(text, list(cases)))


def print_seeds(nominal, by_seed, vdd, lane_energy):
    print(f"i_frontend_nominal_ma = {nominal['front_end'] * 1e3:.3f}")
    print(f"i_clock_receiver_nominal_ma = {nominal['clock_receiver'] * 1e3:.3f}")
    print(f"i_bias_nominal_ma = {nominal['bias'] * 1e3:.4f}")
    print(f"i_m1_mid_nominal_ma = {nominal['m1'] * 1e3:.3f}")
    print(f"op_energy_nominal_pj_per_bit = {op_energy_pj(nominal, vdd):.4f}")
    op_energies = {seed: op_energy_pj(currents, vdd) for seed, currents in by_seed.items()}
    implied = implied_energy_pj(op_energies, lane_energy) if lane_energy is not None else None
    for seed, currents in by_seed.items():
        print(f"seed{seed}_i_frontend_ma = {currents['front_end'] * 1e3:.3f}")
        print(f"seed{seed}_i_clock_receiver_ma = {currents['clock_receiver'] * 1e3:.3f}")
        print(f"seed{seed}_i_bias_ma = {currents['bias'] * 1e3:.4f}")
        print(f"seed{seed}_i_m1_mid_ma = {currents['m1'] * 1e3:.3f}")
        print(f"seed{seed}_op_energy_pj_per_bit = {op_energies[seed]:.4f}")
        if implied:
            print(f"seed{seed}_energy_pj_per_bit = {implied[seed]:.4f}")
    columns = {"i_frontend_ma": [c["front_end"] * 1e3 for c in by_seed.values()],
               "i_clock_receiver_ma": [c["clock_receiver"] * 1e3 for c in by_seed.values()],
               "op_energy_pj_per_bit": list(op_energies.values())}
    if implied:
        columns["energy_pj_per_bit"] = list(implied.values())
    for name, values in columns.items():
        low, high, sigma = spread(values)
        print(f"{name}_min = {low:.4f}")
        print(f"{name}_max = {high:.4f}")
        print(f"{name}_sigma = {sigma:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end and clock-receiver supply currents at the operating "
                                                 "point over mismatch seeds, and the energy they imply")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="tt")
    parser.add_argument("--netlist", help="file holding the cells (default cells/*.sp)")
    parser.add_argument("--folder", help="run folder (default build/bias_seeds/CORNER)")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--lane-energy", type=float,
                        help=f"the lane's energy row at seed {LANE_SEED} in pJ/bit, to print each seed's implied "
                             "energy")
    parser.add_argument("--sensitivity", type=int, metavar="COUNT",
                        help="also print the COUNT devices whose one-sigma offset moves the energy most")
    arguments = parser.parse_args(argv)

    try:
        setup = spice.Setup(arguments.corner, arguments.netlist, arguments.folder, "build/bias_seeds", CELLS, ROOT)
        files = setup.subcircuit_files()
        lane_paths = mismatch.transistors("slice", files, "xslice")
        paths = block_paths(files)
        nominal, by_seed = run_seeds(setup, arguments.seeds, lane_paths, paths)
        print_seeds(nominal, by_seed, setup.vdd, arguments.lane_energy)
        if arguments.sensitivity:
            for path, change in run_sensitivity(setup, paths)[:arguments.sensitivity]:
                print(f"sigma_{path}_frontend_ua = {change['front_end'] * 1e6:.1f}")
                print(f"sigma_{path}_clock_receiver_ua = {change['clock_receiver'] * 1e6:.1f}")
                print(f"sigma_{path}_bias_ua = {change['bias'] * 1e6:.2f}")
    except (MeasurementError, SimulationError) as error:
        print(f"bias seeds bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
