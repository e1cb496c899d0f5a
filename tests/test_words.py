import numpy as np
import pytest

from overtia import MeasurementError
from overtia.words import rising_edges, serial_stream

RISES = np.array([100e-12, 1100e-12, 2100e-12])
FALLS = np.array([600e-12, 1600e-12, 2600e-12])
RAMP = 10e-12


def clock(vdd=0.7):
    knots, levels = [0.0], [0.0]
    for rise, fall in zip(RISES, FALLS):
        knots += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        levels += [0.0, vdd, vdd, 0.0]
    knots.append(3000e-12)
    levels.append(0.0)
    time = np.union1d(knots, np.linspace(0, 3000e-12, 777))
    return time, np.interp(time, knots, levels)


def test_rising_edges_at_half_supply():
    time, v = clock()
    assert np.allclose(rising_edges(time, v, 0.35), RISES, rtol=0, atol=1e-16)


def test_rising_edges_follow_the_threshold():
    time, v = clock()
    expected = RISES - RAMP / 2 + RAMP * 0.2 / 0.7
    assert np.allclose(rising_edges(time, v, 0.2), expected, rtol=0, atol=1e-16)


def test_inverted_clock_gives_the_falling_edges():
    time, v = clock()
    assert np.allclose(rising_edges(time, -v, -0.35), FALLS, rtol=0, atol=1e-16)


def word_outputs(words, low, high, change_after):
    # output i holds bit i of each word, changing change_after past each word edge
    edges = np.arange(len(words)) * 1e-9 + 0.5e-9
    time = np.linspace(0, edges[-1] + 1e-9, 4001)
    vectors = {}
    for i in range(words.shape[1]):
        index = np.searchsorted(edges + change_after, time, side="right") - 1
        level = np.where(index >= 0, words[np.clip(index, 0, None), i], 0)
        vectors[f"v(q{i})"] = np.where(level == 1, high, low)
    return time, vectors, edges


def test_serial_stream_follows_the_given_order():
    words = np.array([[1, 0, 0, 1], [0, 1, 1, 1], [1, 1, 0, 0]])
    time, vectors, edges = word_outputs(words, 0.0, 0.7, 50e-12)
    order = ["v(q2)", "v(q0)", "v(q3)", "v(q1)"]
    stream = serial_stream(time, vectors, order, edges, 200e-12, vdd=0.7)
    assert stream.dtype == np.uint8
    assert list(stream) == [0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1]


def test_serial_stream_samples_after_the_delay():
    words = np.array([[1, 0], [0, 1], [1, 1]])
    time, vectors, edges = word_outputs(words, 0.0, 0.7, 50e-12)
    late = serial_stream(time, vectors, ["v(q0)", "v(q1)"], edges, 200e-12, vdd=0.7)
    early = serial_stream(time, vectors, ["v(q0)", "v(q1)"], edges, 10e-12, vdd=0.7)
    assert list(late) == [1, 0, 0, 1, 1, 1]
    assert list(early) == [0, 0, 1, 0, 0, 1]


def test_serial_stream_threshold_is_half_the_supply():
    words = np.array([[1, 0], [0, 1]])
    time, vectors, edges = word_outputs(words, 0.3600, 0.3750, 50e-12)
    assert list(serial_stream(time, vectors, ["v(q0)", "v(q1)"], edges, 200e-12, vdd=0.735)) == [1, 0, 0, 1]
    assert list(serial_stream(time, vectors, ["v(q0)", "v(q1)"], edges, 200e-12, vdd=0.765)) == [0, 0, 0, 0]


def test_serial_stream_refuses_bad_inputs():
    words = np.array([[1, 0], [0, 1]])
    time, vectors, edges = word_outputs(words, 0.0, 0.7, 50e-12)
    with pytest.raises(MeasurementError, match="missing"):
        serial_stream(time, vectors, ["v(q0)", "v(q7)"], edges, 200e-12, vdd=0.7)
    with pytest.raises(MeasurementError, match="outside"):
        serial_stream(time, vectors, ["v(q0)", "v(q1)"], edges, 2e-9, vdd=0.7)
    with pytest.raises(MeasurementError, match="no word clock edge"):
        serial_stream(time, vectors, ["v(q0)", "v(q1)"], [], 200e-12, vdd=0.7)
    with pytest.raises(MeasurementError, match="twice"):
        serial_stream(time, vectors, ["v(q0)", "v(q0)"], edges, 200e-12, vdd=0.7)
