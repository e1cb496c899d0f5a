import numpy as np
import pytest

from conftest import load_bench
from overtia.errors import MeasurementError

wake = load_bench("wake")

STEP = 1e-12
PERIOD = 125e-12
VDD = 0.7


def clock(time, rises, width=PERIOD / 2, edge=10e-12):
    # rail-to-rail pulses starting at each rise, with linear edges
    v = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        v = np.maximum(v, (up - down) * VDD)
    return v


def divided(time, source):
    # a divide-by-2 stage that toggles half way up each rising edge of its clock
    rises = wake.words.rising_edges(time, source, VDD / 2)
    state = np.zeros_like(time)
    for rise in rises:
        state = np.where(time >= rise + 5e-12, 1 - state, state)
    return state * VDD


def bursts(starts, cycles):
    return [start + k * PERIOD for start in starts for k in range(cycles)]


@pytest.fixture
def grid():
    return np.arange(0, 6e-9, STEP)


def test_settling_of_an_exponential_rise_and_fall():
    time = np.arange(0, 40e-9, 5e-12)
    start = 1e-9
    rise = 0.3 + 0.2 * (1 - np.exp(-np.clip(time - start, 0, None) / 1e-9))
    fall = 0.5 - 0.2 * (1 - np.exp(-np.clip(time - start, 0, None) / 2e-9))
    expected_rise = 1e-9 * np.log(0.2 / 1e-3)
    settled, final = wake.settling_time(time, rise, 1e-3, start)
    assert settled == pytest.approx(expected_rise, rel=0.01)
    assert final == pytest.approx(0.5, abs=1e-4)
    settled, final = wake.settling_time(time, fall, 1e-3, start)
    assert settled == pytest.approx(2 * expected_rise, rel=0.01)
    assert final == pytest.approx(0.3, abs=1e-4)


def test_settling_refuses_a_signal_still_moving():
    time = np.arange(0, 10e-9, 5e-12)
    ramp = 0.3 + 0.01 * time / 1e-9
    with pytest.raises(MeasurementError, match="still moving"):
        wake.settling_time(time, ramp, 1e-3, 1e-9)


def test_settling_refuses_garbled_input():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(MeasurementError, match="shape"):
        wake.settling_time(time, np.zeros(10), 1e-3, 1e-9)
    with pytest.raises(MeasurementError, match="positive"):
        wake.settling_time(time, np.zeros_like(time), 0.0, 1e-9)


def test_edges_counted_per_burst_with_a_late_first_edge(grid):
    # the path delay is longer than the gap between bursts
    starts = [0.5e-9, 1.5e-9, 2.5e-9]
    sent_rises = bursts(starts, 4)
    received_rises = [rise + 700e-12 + (20e-12 if rise in starts else 0.0) for rise in sent_rises]
    sent = clock(grid, sent_rises)
    received = clock(grid, received_rises)
    ck4 = divided(grid, received)
    dividers = {"ck4": ck4, "ck2": divided(grid, ck4)}
    count = wake.count_edges(grid, sent, received, dividers, starts, VDD)
    assert count.sent == [4, 4, 4]
    assert count.received == [4, 4, 4]
    assert count.dividers == {"ck4": (12, 12), "ck2": (6, 6)}
    assert count.runts == 0
    assert count.late_ps == pytest.approx([20.0, 20.0, 20.0], abs=0.5)
    assert count.late_edges == [1, 1, 1]


def test_lost_cycle_and_runt_are_counted(grid):
    starts = [0.5e-9, 2.5e-9]
    sent_rises = bursts(starts, 4)
    received_rises = [rise + 300e-12 for rise in sent_rises[1:]]
    sent = clock(grid, sent_rises)
    received = clock(grid, received_rises) + clock(grid, [sent_rises[0] + 300e-12], width=12e-12, edge=2e-12)
    count = wake.count_edges(grid, sent, received, {"ck4": divided(grid, received)}, starts, VDD)
    assert count.sent == [4, 4]
    assert count.received == [4, 4]
    assert count.runts == 1
    assert count.shortest_ps == pytest.approx(12.0, abs=1.5)

    lost = clock(grid, received_rises)
    count = wake.count_edges(grid, sent, lost, {"ck4": divided(grid, lost)}, starts, VDD)
    assert count.received == [3, 4]


def test_divider_that_misses_an_edge_is_seen(grid):
    starts = [0.5e-9]
    rises = bursts(starts, 8)
    sent = clock(grid, rises)
    received = clock(grid, [rise + 300e-12 for rise in rises])
    skipped = divided(grid, clock(grid, [rise + 300e-12 for rise in rises[:-1]]))
    count = wake.count_edges(grid, sent, received, {"ck4": skipped}, starts, VDD)
    assert count.dividers["ck4"] == (7, 8)


def test_no_restart_fails(grid):
    with pytest.raises(MeasurementError, match="no restart"):
        wake.count_edges(grid, np.zeros_like(grid), np.zeros_like(grid), {}, [], VDD)


def accepted_words(count, start=0):
    return [(1000 * (start + index), start + index, 0x1000 + 7 * (start + index)) for index in range(count)]


def test_first_good_word_after_release():
    accepted = accepted_words(40)
    received = [(5000 + 1000 * k, word) for k, (_, _, word) in enumerate(accepted[:30])]
    received[20] = (received[20][0], 0xdead)
    received[21] = (received[21][0], received[21][1] ^ 4)
    release = received[19][0] + 500
    position, time, due = wake.first_good_word(received, accepted, release)
    assert (position, due) == (22, 22)
    assert time == received[22][0]
    assert wake.word_errors(received, accepted, 0, 20, position) == 2


def test_words_shifted_by_one_are_never_good():
    accepted = accepted_words(40)
    received = [(5000 + 1000 * k, word) for k, (_, _, word) in enumerate(accepted[:20])]
    received += [(25000 + 1000 * k, word) for k, (_, _, word) in enumerate(accepted[21:30])]
    with pytest.raises(MeasurementError, match="equals its transmit word"):
        wake.first_good_word(received, accepted, 24500)


def test_first_good_word_refuses_garbled_streams():
    accepted = accepted_words(10)
    with pytest.raises(MeasurementError, match="no valid receive word"):
        wake.first_good_word([], accepted, 0)
    with pytest.raises(MeasurementError, match="matches no transmit word"):
        wake.first_good_word([(100, 0xbeef)], accepted, 0)


def test_trainings_counted_inside_the_window_only():
    bias, data = 1, 6
    trace = [(0, bias), (1000, data), (5000, bias), (6000, data), (9000, bias), (9500, bias), (12000, data),
             (20000, bias)]
    assert wake.trainings(trace, 1, bias, 4000, 15000) == 2
    assert wake.trainings(trace, 1, bias, 4000, 8000) == 1
    assert wake.trainings(trace, 1, bias, 13000, 19000) == 0


def test_replay_record_gives_words_from_the_release():
    accepted = accepted_words(60)
    received = [(3000 + 1000 * k, word) for k, (_, _, word) in enumerate(accepted[:50])]
    received = received[:20] + [(40000 + 1000 * k, word) for k, (_, _, word) in enumerate(accepted[20:50])]
    trace = [(10000, 0, 6, 0, 0), (11000, 1, 6, 0, 0), (20000, 1, 8, 1, 1), (30000, 0, 8, 1, 1),
             (32000, 0, 9, 0, 1)]
    record = {"watched": ["sleep", "step", "stby_o", "hold_o"], "bias_step": 1, "trace": trace,
              "received": received, "accepted": accepted, "serializer_delay": 0.5e-9}
    replay = wake.read_replay(record)
    assert replay.wake_words == pytest.approx(10.0)
    assert replay.retrains == 0
    assert replay.errors_before_idle == 0
    assert replay.errors_after_good == 0
    assert replay.front_offset == pytest.approx((20000 + 500 + 500 - 31000) * 1e-12)


def settle_data(spine_pulse):
    time = np.arange(0, 20e-9, 5e-12)
    after = np.clip(time - wake.WAKE_AT, 0, None)
    data = {"time": time, "i(vsupply)": np.where(time < wake.WAKE_AT, -3e-3, -24e-3)}
    for k, node in enumerate(wake.FRONT_NODES.values()):
        data[f"v({node})"] = 0.2 + 0.1 * (1 - np.exp(-after / ((k + 1) * 0.1e-9)))
    data["v(xclock.xcmos.y)"] = np.full_like(time, 0.4)
    data["v(spine)"] = clock(time, [5e-9], width=50e-12) if spine_pulse else np.zeros_like(time)
    return data


def test_settling_names_the_slowest_node_and_held_edges():
    settled = wake.read_settle(settle_data(False), VDD)
    slowest = len(wake.FRONT_NODES) * 0.1e-9 * np.log(0.1 / wake.SETTLE_TOLERANCE)
    assert settled.time == pytest.approx(slowest, rel=0.01)
    assert settled.last == list(wake.FRONT_NODES)[-1]
    assert settled.standby_ma == pytest.approx(3.0)
    assert settled.active_ma == pytest.approx(24.0)
    assert settled.held_edges == 0
    assert wake.read_settle(settle_data(True), VDD).held_edges == 2


def test_bias_drift_names_the_node_that_moved():
    time = np.arange(0, 10e-9, 2e-12)
    settled = np.full_like(time, 0.384)
    falling = 0.57 - 0.01 * time / 1e-9
    drift, name = wake.bias_drift({"time": time, "v(nb)": settled, "v(pb)": falling})
    assert name == "pb"
    assert drift == pytest.approx(0.01 * 9.9, rel=0.01)
    drift, name = wake.bias_drift({"time": time, "v(nb)": falling, "v(pb)": settled + 1e-4})
    assert name == "nb"
    assert drift == pytest.approx(0.099, rel=0.01)
    drift, _ = wake.bias_drift({"time": time, "v(nb)": settled, "v(pb)": settled})
    assert drift == pytest.approx(0.0, abs=1e-9)


def test_bias_drift_refuses_missing_or_short_runs():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(MeasurementError, match="not saved"):
        wake.bias_drift({"time": time, "v(nb)": np.zeros_like(time)})
    with pytest.raises(MeasurementError, match="garbled"):
        wake.bias_drift({"time": time, "v(nb)": np.zeros(5), "v(pb)": np.zeros_like(time)})
    with pytest.raises(MeasurementError, match="shorter"):
        wake.bias_drift({"time": time[:100], "v(nb)": np.zeros(100), "v(pb)": np.zeros(100)})


def test_bias_levels_read_from_the_printed_operating_point():
    text = ("Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\nclock_in = 1.876646e-01\n"
            "clock_serial_src = 0.000000e+00\nclock_serial = 1.8e-08\nnb = 4.781143e-01\n"
            "xclock.xspine0.mid = 6.65e-01\nvsupply#branch = -1.2e-03\npb = 2.791484e-01\n")
    found = wake.read_bias(text)
    assert list(found)[:2] == ["nb", "pb"]
    assert found == {"nb": pytest.approx(0.4781143), "pb": pytest.approx(0.2791484),
                     "clock_in": pytest.approx(0.1876646), "xclock.xspine0.mid": pytest.approx(0.665)}
    with pytest.raises(MeasurementError, match="pb not printed"):
        wake.read_bias("nb = 4.781143e-01\n")
    with pytest.raises(MeasurementError, match="no number"):
        wake.read_bias("nb = 4.78e-01\npb = nan(ind)x\n")


class DeckSetup:
    vdd = 0.7

    def includes(self):
        return ".include cells\n"


def test_rest_deck_solves_the_edge_circuit_and_prints_every_node():
    codes = {"even": 30, "odd": 31, "clock": 32}
    plan = wake.schedule()
    bias = {"nb": 0.478, "pb": 0.279}
    edges = wake.edges_deck(DeckSetup(), codes, plan, bias)
    rest = wake.edges_deck(DeckSetup(), codes, plan, bias, rest=True)
    circuit = edges[:edges.index(".option rshunt")]
    assert rest.startswith(circuit)
    assert ".nodeset v(nb)=0.478000" in circuit
    assert "\nop\nprint all\n" in rest and "\ntran " not in rest
    assert "optran" not in edges and "\ntran 2p " in edges and "print all" not in edges
    assert wake.OPTRAN in rest
