import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import mismatch
from .errors import MeasurementError

CODES = 64
MID_CODE = 32
SLICERS = ("even", "odd", "clock")


@dataclass
class Chain:
    """One slicer's path at the mid level: its input against replica code, the pad gain there, its trip point."""

    sweep: np.ndarray
    gain: np.ndarray
    trip: float

    def __post_init__(self):
        self.sweep = _codes_array(self.sweep, "sweep")
        self.gain = _codes_array(self.gain, "gain")
        if not np.isfinite(self.trip):
            raise MeasurementError("trip point must be a finite voltage")
        self.trip = float(self.trip)
        if np.any(np.diff(self.sweep) <= 0):
            raise MeasurementError("slicer input does not rise with the replica code")
        if np.any(self.gain <= 0):
            raise MeasurementError("pad to slicer gain must be positive at every code")

    def margins(self):
        # a positive margin decides 1, which asks the search for a lower code
        return self.sweep - self.trip


def _codes_array(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not a list of numbers") from None
    if array.shape != (CODES,):
        raise MeasurementError(f"{what} holds {array.size} values, not {CODES}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what} holds a value that is not finite")
    return array


def pad_positions(chain):
    """Slicer input of each code referred to the pad, summed from code 0 over steps each divided by its gain."""
    steps = np.diff(chain.sweep) * 0.5 * (1 / chain.gain[:-1] + 1 / chain.gain[1:])
    return np.concatenate([[0.0], np.cumsum(steps)])


def pad_offset(chain, code):
    """Pad voltage above the mid level at which the slicer trips with the replica at code.

    Beyond either end of the sweep the end code's gain carries on, so a trip outside the trim range still
    gives a finite, large offset.
    """
    if not 0 <= code < CODES or code != int(code):
        raise MeasurementError(f"code {code} is not a whole code from 0 to {CODES - 1}")
    positions = pad_positions(chain)
    sweep = chain.sweep
    if chain.trip <= sweep[0]:
        at_trip = positions[0] + (chain.trip - sweep[0]) / chain.gain[0]
    elif chain.trip >= sweep[-1]:
        at_trip = positions[-1] + (chain.trip - sweep[-1]) / chain.gain[-1]
    else:
        at_trip = float(np.interp(chain.trip, sweep, positions))
    return float(at_trip - positions[int(code)])


def ran_out_of_range(chain, code):
    # the logic's rule at the final code, with the noiseless decision there
    decision = chain.margins()[int(code)] > 0
    return (code == 0 and decision) or (code == CODES - 1 and not decision)


def worst(offsets):
    """(key, value) of the largest magnitude in a mapping of key to offset; the first key wins a tie."""
    if not offsets:
        raise MeasurementError("no offsets to take the worst of")
    best = None
    for key, value in offsets.items():
        if not np.isfinite(value):
            raise MeasurementError(f"offset of {key} is not finite")
        if best is None or abs(value) > abs(best[1]):
            best = (key, float(value))
    return best


# mismatch of the simulated instances

def lane_paths(files, prefixes, top="slice", instance="xslice"):
    """Transistors under each lane instance path that a prefix names, as {path: nfin}.

    A draw depends only on the seed and the path, so these give every device the value it has in the lane's
    own table, without the cells that the bench does not simulate.
    """
    subcircuits = mismatch.parse_subcircuits(files)
    found = {}
    for prefix in prefixes:
        names = prefix.lower().rstrip(".").split(".")
        if names[0] != instance:
            raise MeasurementError(f"{prefix} does not start at the lane's top instance {instance}")
        cell = top
        for depth, name in enumerate(names[1:], 1):
            children = subcircuits.get(cell, {}).get("instances", {})
            if name not in children:
                raise MeasurementError(f"{'.'.join(names[:depth])} ({cell}) holds no instance {name}")
            cell = children[name]
        found.update(mismatch.transistors(cell, files, ".".join(names)))
    return found


# files handed to the logic's search and back

def write_search_input(path, chains, noise_rms):
    """chains: {seed: {slicer: Chain}}; noise_rms is the slicer-input noise each decision draws."""
    if not noise_rms >= 0:
        raise MeasurementError("noise must not be negative")
    record = {"noise_rms": float(noise_rms),
              "seeds": {str(seed): {name: chains[seed][name].margins().tolist() for name in SLICERS}
                        for seed in sorted(chains)}}
    Path(path).write_text(json.dumps(record) + "\n")


def read_search_input(path):
    """{seed: {slicer: margins}}, noise_rms."""
    record = _read_json(path)
    try:
        noise = float(record["noise_rms"])
        seeds = {int(seed): {name: _codes_array(tables[name], f"seed {seed} {name} margins") for name in SLICERS}
                 for seed, tables in record["seeds"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise MeasurementError(f"{path}: search input garbled ({error!r})") from None
    if not seeds:
        raise MeasurementError(f"{path}: no seeds")
    if not noise >= 0:
        raise MeasurementError(f"{path}: noise must not be negative")
    return seeds, noise


def read_search_result(path, seeds):
    """{seed: {slicer: code}} as the logic ended, for exactly the seeds given."""
    record = _read_json(path)
    try:
        codes = {int(seed): {name: int(found[name]) for name in SLICERS} for seed, found in record["codes"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise MeasurementError(f"{path}: search result garbled ({error!r})") from None
    if sorted(codes) != sorted(seeds):
        raise MeasurementError(f"{path}: codes for seeds {sorted(codes)}, expected {sorted(seeds)}")
    for seed, found in codes.items():
        for name, code in found.items():
            if not 0 <= code < CODES:
                raise MeasurementError(f"{path}: seed {seed} {name} code {code} is outside 0 to {CODES - 1}")
    return codes


def read_flagged(path):
    """(seed, slicer) pairs whose search the logic itself flagged as out of range."""
    record = _read_json(path)
    try:
        flagged = [(int(seed), str(slicer)) for seed, slicer in record["flagged"]]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: flagged searches garbled ({error!r})") from None
    wrong = [slicer for _, slicer in flagged if slicer not in SLICERS]
    if wrong:
        raise MeasurementError(f"{path}: flagged slicers {wrong} are not {', '.join(SLICERS)}")
    return flagged


def _read_json(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"not found: {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise MeasurementError(f"{path}: not a table")
    return record
