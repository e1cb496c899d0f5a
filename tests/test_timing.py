import numpy as np
import pytest

from overtia import MeasurementError
from overtia.timing import Margins, crossings, setup_hold, transitions, worst

VDD = 0.7
RAMP = 10e-12


def ramps(changes, levels, stop, points=4001):
    # piecewise-linear waveform with a 10 ps ramp centred on each change
    knots, values = [0.0], [levels[0]]
    for change, before, after in zip(changes, levels[:-1], levels[1:]):
        knots += [change - RAMP / 2, change + RAMP / 2]
        values += [before, after]
    knots.append(stop)
    values.append(levels[-1])
    time = np.union1d(knots, np.linspace(0.0, stop, points))
    return time, np.interp(time, knots, values)


def clock(period=125e-12, first=100e-12, count=8, stop=1.2e-9):
    changes = first + np.arange(2 * count) * period / 2
    levels = [0.0] + [VDD if k % 2 == 0 else 0.0 for k in range(2 * count)]
    return ramps(changes, levels, stop)


def test_crossings_at_half_supply():
    time, v = clock()
    assert np.allclose(crossings(time, v, VDD / 2, "rise"), 100e-12 + np.arange(8) * 125e-12, rtol=0, atol=1e-16)
    assert np.allclose(crossings(time, v, VDD / 2, "fall"), 162.5e-12 + np.arange(8) * 125e-12, rtol=0, atol=1e-16)
    assert len(crossings(time, v, VDD / 2)) == 16


def test_crossings_follow_the_threshold():
    time, v = clock()
    rising = crossings(time, v, 0.2 * VDD, "rise")
    assert np.allclose(rising, 100e-12 - 0.3 * RAMP + np.arange(8) * 125e-12, rtol=0, atol=1e-16)


def test_transitions_counts_each_direction():
    time, v = ramps([200e-12, 400e-12, 600e-12], [0.0, VDD, 0.0, VDD], 1e-9)
    assert transitions(time, v, VDD / 2) == (2, 1)
    assert transitions(time, VDD - v, VDD / 2) == (1, 2)


def test_setup_and_hold_known_answer():
    # data changes 20 ps after each rising edge, sampled on the falling edges 62.5 ps later
    edges = 162.5e-12 + np.arange(8) * 125e-12
    changes = 120e-12 + np.arange(8) * 125e-12
    result = setup_hold(changes, edges)
    assert result.setup == pytest.approx(42.5e-12, abs=1e-16)
    assert result.hold == pytest.approx(82.5e-12, abs=1e-16)
    assert result.edges == 8


def test_setup_and_hold_from_waveforms():
    time, ck = clock()
    changes = np.array([120e-12, 370e-12, 495e-12, 745e-12])
    data_time, data = ramps(changes, [0.0, VDD, 0.0, VDD, 0.0], 1.2e-9)
    falls = crossings(time, ck, VDD / 2, "fall")
    result = setup_hold(crossings(data_time, data, VDD / 2), falls)
    assert result.setup == pytest.approx(42.5e-12, abs=1e-15)
    assert result.hold == pytest.approx(82.5e-12, abs=1e-15)


def test_swapped_edge_moves_setup_into_hold():
    time, ck = clock()
    changes = 120e-12 + np.arange(8) * 125e-12
    rises = setup_hold(changes, crossings(time, ck, VDD / 2, "rise"), start=200e-12)
    falls = setup_hold(changes, crossings(time, ck, VDD / 2, "fall"), start=200e-12)
    assert rises.setup == pytest.approx(105e-12, abs=1e-15)
    assert rises.hold == pytest.approx(20e-12, abs=1e-15)
    assert falls.setup == pytest.approx(42.5e-12, abs=1e-15)
    assert falls.hold == pytest.approx(82.5e-12, abs=1e-15)


def test_worst_edge_is_found_wherever_it_lies():
    edges = np.arange(1, 9) * 125e-12
    changes = edges - 40e-12
    late = changes.copy()
    late[5] = edges[5] - 12e-12
    early = changes.copy()
    early[2] = edges[1] + 9e-12
    assert setup_hold(late, edges).setup == pytest.approx(12e-12, abs=1e-16)
    assert setup_hold(late, edges).setup_at == pytest.approx(edges[5], abs=1e-16)
    assert setup_hold(early, edges).hold == pytest.approx(9e-12, abs=1e-16)
    assert setup_hold(early, edges).hold_at == pytest.approx(edges[1], abs=1e-16)


def test_window_limits_the_edges():
    edges = np.arange(1, 9) * 125e-12
    changes = edges - 40e-12
    changes[0] = edges[0] - 5e-12
    assert setup_hold(changes, edges).setup == pytest.approx(5e-12, abs=1e-16)
    assert setup_hold(changes, edges, start=200e-12).setup == pytest.approx(40e-12, abs=1e-16)


def test_worst_takes_setup_and_hold_separately_in_either_order():
    first = Margins(setup=30e-12, hold=50e-12, setup_at=1e-9, hold_at=2e-9, edges=4)
    second = Margins(setup=45e-12, hold=20e-12, setup_at=3e-9, hold_at=4e-9, edges=6)
    for order in ([first, second], [second, first]):
        result = worst(order)
        assert result.setup == 30e-12 and result.setup_at == 1e-9
        assert result.hold == 20e-12 and result.hold_at == 4e-9
        assert result.edges == 10


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no margins"):
        worst([])


def test_data_that_never_changes_fails():
    with pytest.raises(MeasurementError, match="never changes"):
        setup_hold([], [1e-10, 2e-10])


def test_no_edge_in_the_window_fails():
    with pytest.raises(MeasurementError, match="no sampling edge"):
        setup_hold([1e-10], [1e-10, 2e-10], start=5e-10)


def test_changes_only_after_every_edge_fail():
    with pytest.raises(MeasurementError, match="no data change before"):
        setup_hold([5e-10], [1e-10, 2e-10])


def test_garbled_waveforms_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="differ in shape"):
        crossings(time, np.zeros(10), 0.35)
    with pytest.raises(MeasurementError, match="not finite"):
        crossings(time, np.where(time > 5e-10, np.nan, 0.0), 0.35)
    with pytest.raises(MeasurementError, match="does not increase"):
        crossings(time[::-1], np.zeros(11), 0.35)
    with pytest.raises(MeasurementError, match="fewer than two"):
        crossings(time[:1], np.zeros(1), 0.35)
    with pytest.raises(MeasurementError, match="not finite"):
        setup_hold([1e-10, np.nan], [2e-10])


def test_unknown_edge_name_is_refused():
    time, v = clock()
    with pytest.raises(ValueError, match="edge must be"):
        crossings(time, v, VDD / 2, "up")
