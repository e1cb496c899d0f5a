import numpy as np
import pytest

from overtia import MeasurementError
from overtia.prbs import align, prbs7, prbs7_phase


def test_prbs7_recurrence_and_period():
    bits = prbs7(400, seed=0x55)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.count_nonzero(bits[:127]) == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_first_bits_follow_the_seed():
    # state 1000000: b[k-7] = 1, b[k-6] = 0, so the first bit is 1 and the next five are 0
    assert list(prbs7(7, seed=0x40)) == [1, 0, 0, 0, 0, 0, 1]
    assert not np.array_equal(prbs7(50, seed=1), prbs7(50, seed=2))


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_rejects_a_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_align_finds_a_known_shift_without_errors():
    sent = prbs7(300)
    assert align(sent, sent[23:23 + 200], max_shift=60, min_compared=127) == (23, 200, 0)


@pytest.mark.parametrize("true_shift", [0, 60])
def test_align_finds_a_shift_at_either_end_of_the_search(true_shift):
    sent = prbs7(300)
    assert align(sent, sent[true_shift:true_shift + 200], max_shift=60)[0] == true_shift


def test_align_counts_planted_errors_at_the_true_shift():
    sent = prbs7(300)
    received = sent[37:37 + 200].copy()
    planted = [0, 5, 77, 150, 199]
    received[planted] ^= 1
    assert align(sent, received, max_shift=60) == (37, 200, 5)


def test_align_compares_every_bit_the_shift_allows():
    sent = prbs7(260)
    received = sent[10:].copy()
    received[-1] ^= 1
    shift, compared, errors = align(sent, received, max_shift=30)
    assert (shift, compared, errors) == (10, 250, 1)


def test_align_refuses_a_tie():
    sent = prbs7(400)
    with pytest.raises(MeasurementError, match="ambiguous"):
        align(sent, sent[5:205], max_shift=140)


def test_align_reports_a_stuck_stream_as_errors():
    sent = prbs7(300)
    shift, compared, errors = align(sent, np.zeros(200, dtype=np.uint8), max_shift=20)
    assert compared >= 200 and errors > 80


def test_align_refuses_too_few_bits():
    sent = prbs7(200)
    with pytest.raises(MeasurementError, match="compared"):
        align(sent, sent[:100], max_shift=10, min_compared=127)
    with pytest.raises(MeasurementError, match="compared"):
        align(sent, sent[:150], max_shift=80, min_compared=127)


def test_align_rejects_levels_that_are_not_bits():
    sent = prbs7(300)
    with pytest.raises(MeasurementError):
        align(sent, sent[:200] * 0.7, max_shift=10)


@pytest.mark.parametrize("phase", [0, 37, 126])
def test_prbs7_phase_of_a_shifted_stream(phase):
    assert prbs7_phase(prbs7(600)[phase:phase + 300]) == phase


def test_prbs7_phase_wraps_at_the_period():
    assert prbs7_phase(prbs7(600)[130:430]) == 3


def test_prbs7_phase_of_another_seed():
    # a stream from another seed is the same sequence at another phase
    stream = prbs7(300, seed=0x40)
    phase = prbs7_phase(stream)
    assert np.array_equal(prbs7(phase + 300)[phase:], stream)


@pytest.mark.parametrize("stream, message", [
    (np.zeros(200, dtype=np.uint8), "all zeros"),
    (prbs7(100), "needs 127 bits"),
    (np.r_[prbs7(150)[:80], 1 - prbs7(150)[80:81], prbs7(150)[81:]], "does not follow"),
])
def test_prbs7_phase_rejects_other_streams(stream, message):
    with pytest.raises(MeasurementError, match=message):
        prbs7_phase(stream)
