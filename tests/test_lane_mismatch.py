import re

import pytest

from conftest import load_bench
from overtia import mismatch

lane = load_bench("lane")

ALTER = re.compile(r"^alter @n\.(\S+)\[delvtrand\]=(\S+)$")


def _alters(deck):
    return {match.group(1): float(match.group(2))
            for match in map(ALTER.match, deck.splitlines()) if match}


@pytest.fixture(scope="module")
def slice_bench(tmp_path_factory):
    bench = lane.Bench("tt", None, tmp_path_factory.mktemp("lane"))
    return bench, lane.mismatch_table(bench)


def test_front_end_block_deck_matches_lane(slice_bench, tmp_path):
    bench, values = slice_bench
    deck = lane.data_search_deck(bench, values, (32, 32))

    # the block deck's own instances, read back as one subcircuit
    block = tmp_path / "front_block.sp"
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    block.write_text(".subckt front_block\n" + "\n".join(instances) + "\n.ends\n")
    files = bench.subcircuit_files() + [bench.channel, block]
    expected = mismatch.check_block_against_lane(lane.SEED, files, "slice", "front_block",
                                                  lane.DATA_SEARCH_PREFIXES, lane_instance="xslice",
                                                  block_instance="")
    written = [line for line in deck.splitlines() if line.startswith("alter @")]
    assert sorted(written) == sorted(expected)
    assert len(written) > 100


def test_lane_deck_applies_the_same_values(slice_bench):
    bench, values = slice_bench
    block = _alters(lane.data_search_deck(bench, values, (32, 32)))
    whole = _alters(lane.lane_deck(bench, values, (32, 32, 32), 64, lane.Stimulus(bench.vdd)))
    inverse = {short: full for full, short in lane.DATA_SEARCH_PREFIXES.items()}
    checked = 0
    for path, value in block.items():
        prefix = max((short for short in inverse if path.startswith(short)), key=len)
        assert whole[inverse[prefix] + path[len(prefix):]] == value
        checked += 1
    assert checked == len(block)
    # the slicer input pair is the trim's target, so it must be covered
    assert any(path.startswith("xslicer_even.nm1") for path in block)


def test_seed_and_instance_both_move_the_value(slice_bench):
    _, values = slice_bench
    path = next(path for path in values if ".xslicer_even.nm1" in path)
    assert mismatch.draw(lane.SEED + 1, path, 4) != values[path]
    other = path.replace("xslicer_even", "xslicer_odd")
    assert values[other] != values[path]
