import re

import pytest

from conftest import load_bench
from overtia import blocks, mismatch

lane = load_bench("lane")

ALTER = re.compile(r"^alter @n\.(\S+)\[delvtrand\]=(\S+)$")
CODES = {"even": 30, "odd": 31, "clock": 32}


def _alters(deck):
    return {match.group(1): float(match.group(2))
            for match in map(ALTER.match, deck.splitlines()) if match}


@pytest.fixture(scope="module")
def slice_bench(tmp_path_factory):
    bench = lane.Bench("tt", None, tmp_path_factory.mktemp("lane"))
    return bench, lane.mismatch_table(bench)


def test_delay_deck_matches_lane(slice_bench, tmp_path):
    bench, values = slice_bench
    deck = blocks.delay_deck(bench, values, CODES, blocks.DESKEW_CODES, "delay")

    # the block deck's own instances, read back as one subcircuit
    block = tmp_path / "delay_block.sp"
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    block.write_text(".subckt delay_block\n" + "\n".join(instances) + "\n.ends\n")
    files = bench.subcircuit_files() + [bench.channel, block]
    expected = mismatch.check_block_against_lane(lane.SEED, files, "slice", "delay_block", blocks.DELAY_PREFIXES,
                                                  lane_instance="xslice", block_instance="")
    written = [line for line in deck.splitlines() if line.startswith("alter @")]
    assert sorted(written) == sorted(expected)
    assert len(written) > 100


@pytest.mark.parametrize("name", ["dc", "ramp", "delay"])
def test_block_decks_apply_the_lane_values(slice_bench, name):
    bench, values = slice_bench
    deck, prefixes = {
        "dc": (blocks.dc_deck(bench, values), blocks.FRONT_PREFIXES | blocks.CLOCK_FRONT_PREFIXES),
        "ramp": (blocks.ramp_deck(bench, values, 0.55, 0.55, 0.55), blocks.SLICER_PREFIXES),
        "delay": (blocks.delay_deck(bench, values, CODES, blocks.DESKEW_CODES, "delay"), blocks.DELAY_PREFIXES),
    }[name]
    block = _alters(deck)
    whole = _alters(lane.lane_deck(bench, values, (32, 32, 32), 64, lane.Stimulus(bench.vdd)))
    inverse = {short: full for full, short in prefixes.items()}
    for path, value in block.items():
        prefix = max((short for short in inverse if path.startswith(short)), key=len)
        assert whole[inverse[prefix] + path[len(prefix):]] == value
    assert len(block) > 20


def test_trim_targets_are_covered(slice_bench):
    bench, values = slice_bench
    front = _alters(blocks.dc_deck(bench, values))
    slicers = _alters(blocks.ramp_deck(bench, values, 0.55, 0.55, 0.55))
    assert any(path.startswith("xfront.xrepe.nm1") for path in front)
    assert any(path.startswith("xclock_replica.nm1") for path in front)
    assert any(path.startswith("xslicer_even.nm1") for path in slicers)
    assert any(path.startswith("xclock_cmos.nm1") for path in slicers)


def test_nominal_deck_has_no_mismatch(slice_bench):
    bench, _ = slice_bench
    assert not _alters(blocks.dc_deck(bench, None))


def test_seed_and_instance_both_move_the_value(slice_bench):
    _, values = slice_bench
    path = next(path for path in values if ".xslicer_even.nm1" in path)
    assert mismatch.draw(lane.SEED + 1, path, 4) != values[path]
    other = path.replace("xslicer_even", "xslicer_odd")
    assert values[other] != values[path]


def test_neighbour_seed_draws_another_fixed_set():
    assert lane.neighbour_seeds() == lane.NEIGHBOUR_SEEDS
    drawn = lane.neighbour_seeds(2)
    assert drawn == lane.neighbour_seeds(2)
    assert drawn != lane.neighbour_seeds(3)
    assert set(drawn) == set(lane.NEIGHBOUR_SEEDS)
    assert all(0 < seed < 0x8000 for seed in drawn.values())
    assert len(set(drawn.values())) == 4


def test_neighbour_seed_reaches_the_lane_deck(slice_bench):
    bench, values = slice_bench
    other = lane.Bench("tt", None, bench.folder, neighbour_seed=2)
    stimulus = lane.Stimulus(bench.vdd)
    first = lane.lane_deck(bench, values, (32, 32, 32), 64, stimulus)
    second = lane.lane_deck(other, values, (32, 32, 32), 64, stimulus)
    assert first != second
    assert _alters(first) == _alters(second)
