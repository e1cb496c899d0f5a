import numpy as np
import pytest

from overtia import neighbours


def crossings(points, level):
    times = []
    for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(times)


def test_prbs15_period_and_balance():
    bits = neighbours.prbs15(2 * 32767, 1)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384
    for shift in (1, 127, 16383):
        assert not np.array_equal(bits[:1000], bits[shift:shift + 1000])


def test_prbs15_rejects_zero_seed():
    with pytest.raises(ValueError):
        neighbours.prbs15(10, 0x8000)


def test_seed_repeats_and_neighbours_differ():
    left = neighbours.prbs15(200, neighbours.SEEDS["left"])
    right = neighbours.prbs15(200, neighbours.SEEDS["right"])
    assert np.array_equal(left, neighbours.prbs15(200, neighbours.SEEDS["left"]))
    assert not np.array_equal(left, right)
    assert 0.3 < np.mean(left != right) < 0.7
    assert neighbours.neighbour_sources(64, 10e-12, 0.7) == neighbours.neighbour_sources(64, 10e-12, 0.7)


def test_crossings_on_bit_boundaries():
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1]
    start = 100e-12
    points = neighbours.pwl_points(bits, 12e-12, 0.7, start=start)
    expected = start + 62.5e-12 * np.array([1, 3, 4, 5, 8])
    assert np.allclose(crossings(points, 0.35), expected, rtol=0, atol=1e-16)
    assert points[-1, 0] == pytest.approx(start + 9 * 62.5e-12)


def test_levels_and_edge_time():
    vdd = 0.7
    points = neighbours.pwl_points([0, 1, 0], 12e-12, vdd)
    assert set(points[:, 1]) == {0.0, vdd}
    assert points[0, 1] == 0.0

    rise = crossings(points, 0.9 * vdd)[0] - crossings(points, 0.1 * vdd)[0]
    assert rise == pytest.approx(12e-12, rel=1e-9)
    fall = crossings(points, 0.1 * vdd)[1] - crossings(points, 0.9 * vdd)[1]
    assert fall == pytest.approx(12e-12, rel=1e-9)


def test_times_increase_and_edge_limit():
    bits = neighbours.prbs15(500, neighbours.SEEDS["right"])
    points = neighbours.pwl_points(bits, 40e-12, 0.7)
    assert np.all(np.diff(points[:, 0]) > 0)
    with pytest.raises(ValueError):
        neighbours.pwl_points(bits, 50e-12, 0.7)


def test_source_text():
    text = neighbours.neighbour_sources(16, 10e-12, 0.7, left="left_a", right="right_a")
    lines = text.splitlines()
    assert lines[0].startswith("Vleft_bits left_bits 0 pwl(")
    assert "Rleft_source left_bits left_a 50" in lines
    assert "Rright_source right_bits right_a 50" in lines
    assert all(line.startswith(("V", "R", "+ ")) for line in lines)
    assert text.count("(") == text.count(")") == 2
