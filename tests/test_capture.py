import numpy as np
import pytest

from conftest import load_bench
from overtia import mismatch

capture = load_bench("capture")
lane = load_bench("lane")

PHASES = (87e-12, 31e-12)
SEED = 2


class Levels:
    common_mode = 0.53
    large = 0.42


@pytest.fixture(scope="module")
def stimulus():
    return capture.Stimulus(PHASES, Levels, 0.7)


def test_blocks_alternate_with_their_complement(stimulus):
    start = capture.PREAMBLE_BITS
    blocks = stimulus.bits[start:].reshape(capture.BLOCKS, capture.BLOCK_BITS)
    for earlier, later in zip(blocks[:-1], blocks[1:]):
        assert np.array_equal(later, 1 - earlier)
    assert 0 < blocks[0].sum() < capture.BLOCK_BITS


def test_overdrive_switches_once(stimulus):
    small = capture.PREAMBLE_BITS + capture.SMALL_BITS
    assert np.all(stimulus.overdrive[:small] == capture.SMALL_OVERDRIVE)
    assert np.all(stimulus.overdrive[small:] == Levels.large)
    assert stimulus.centres[small - 1] < stimulus.switch < stimulus.centres[small]


def test_bits_are_centred_on_their_own_slicer_clock(stimulus):
    # even bits on the ck rising edges, odd bits on the ckb rising edges 69 ps later
    period = capture.CLOCK_PERIOD
    for centres, phase in ((stimulus.centres[0::2], PHASES[0]), (stimulus.centres[1::2], PHASES[1])):
        assert np.allclose((centres - phase + period / 2) % period, period / 2, atol=1e-15)
    assert np.allclose(stimulus.centres[1::2] - stimulus.centres[0::2], 69e-12, atol=1e-15)
    assert stimulus.start > capture.RESET_RELEASE - capture.UI
    assert stimulus.stop > stimulus.end + capture.LATENCY_ALLOWANCE - 1e-12


def test_each_slicer_source_changes_half_a_period_from_its_edge(stimulus):
    text = stimulus.sources("odd")
    pairs = text.split("\n")[0].split("pwl(")[1].replace("+", " ").replace(")", " ").split()
    times = np.array([float(value) for value in pairs[0::2]])
    ramp = capture.DATA_EDGE / 0.8
    middles = (times[1:-1:2] + times[2:-1:2]) / 2
    assert np.allclose(np.diff(times[1:-1:2]), capture.CLOCK_PERIOD, atol=1e-16)
    assert np.allclose(times[2:-1:2] - times[1:-1:2], ramp, atol=1e-16)
    assert np.allclose((middles - PHASES[1]) % capture.CLOCK_PERIOD, capture.CLOCK_PERIOD / 2, atol=1e-16)


def test_deck_offsets_match_the_lane(stimulus, tmp_path):
    bench = capture.Bench("tt", tmp_path / "capture")
    folder = tmp_path / "seed"
    folder.mkdir()
    alters = capture.seed_alters(bench, SEED, folder)
    deck = capture.capture_deck(bench, stimulus, alters, SEED)

    # the deck's own instances, read back as one subcircuit, against the whole slice's table
    block = tmp_path / "capture_block.sp"
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    block.write_text(".subckt capture_block\n" + "\n".join(instances) + "\n.ends\n")
    slice_bench = lane.Bench("tt", None, tmp_path / "lane")
    files = slice_bench.subcircuit_files() + [block]
    expected = mismatch.check_block_against_lane(SEED, files, "slice", "capture_block", capture.PREFIXES,
                                                  lane_instance="xslice", block_instance="")
    written = [line for line in deck.splitlines() if line.startswith("alter @")]
    assert sorted(written) == sorted(expected)
    assert any("xretime_even." in line for line in written)
    assert len(written) > 1000


def test_interfaces_watch_both_demux_trees():
    nodes = [node for _, _, data in capture.INTERFACES.values() for node in data]
    for side in ("even", "odd"):
        assert sum(node.startswith(f"xdemux_{side}.a") for node in nodes) == 2
        assert sum(node.startswith(f"xdemux_{side}.b") for node in nodes) == 4
        assert sum(node.startswith(side) for node in nodes) == 8
    assert capture.INTERFACES["retime"][:2] == ("ckb", "rise")
    assert capture.INTERFACES["word"][:2] == ("ck1", "rise")
