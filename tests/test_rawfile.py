import numpy as np
import pytest

from overtia import MeasurementError
from overtia.rawfile import check_log, read_raw

RC_DECK = """rc step
vin a 0 pulse(0 0.7 10p 5p 5p 100p 200p)
vx a b 0
r1 b c 1k
c1 c 0 10f
.control
set filetype={filetype}
tran 1p 500p
write {name}.raw v(a) v(c) i(vx)
.endc
.end
"""

ABORT_DECK = """rc abort
vin a 0 pulse(0 0.7 10p 1e-22 1e-22 100p 200p)
vx a b 0
r1 b c 1k
c1 c 0 10f
d1 c 0 dmod
.model dmod d is=1e-30 n=0.1
.options reltol=1e-12 abstol=1e-24 vntol=1e-20 chgtol=1e-30 itl4=1
.control
tran 1p 500p
write abort.raw v(a) v(c) i(vx)
quit
.endc
.end
"""


@pytest.fixture
def rc_run(ngspice, tmp_path):
    log, code = ngspice(RC_DECK.format(filetype="binary", name="rc"), "rc")
    assert code == 0, log
    return tmp_path / "rc.raw", log


def test_binary_raw_matches_the_circuit(rc_run):
    path, log = rc_run
    check_log(log)
    data = read_raw(path, stop_time=500e-12)
    assert list(data) == ["time", "v(a)", "v(c)", "i(vx)"]
    time = data["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(500e-12)

    assert np.interp(60e-12, time, data["v(a)"]) == pytest.approx(0.7, abs=1e-9)
    assert np.interp(160e-12, time, data["v(a)"]) == pytest.approx(0.0, abs=1e-9)
    # 10 ps time constant: settled near the top of the first pulse, near half after one tau
    assert np.interp(110e-12, time, data["v(c)"]) == pytest.approx(0.7, abs=0.01)
    assert np.interp(25e-12, time, data["v(c)"]) == pytest.approx(0.7 * (1 - np.exp(-1.25)), abs=0.03)
    assert np.allclose(data["i(vx)"], (data["v(a)"] - data["v(c)"]) / 1e3, atol=2e-6)


def test_ascii_raw_reads_the_same(ngspice, tmp_path, rc_run):
    log, code = ngspice(RC_DECK.format(filetype="ascii", name="rc_ascii"), "rc_ascii")
    assert code == 0, log
    binary = read_raw(rc_run[0])
    ascii_ = read_raw(tmp_path / "rc_ascii.raw")
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-9, atol=1e-18)


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut, message", [
    (1, "truncated"),
    (8 * 4, "truncated"),
    (8 * 4 * 10 + 3, "truncated"),
])
def test_truncated_raw_file_raises(rc_run, tmp_path, cut, message):
    content = rc_run[0].read_bytes()
    copy = tmp_path / "cut.raw"
    copy.write_bytes(content[:-cut])
    with pytest.raises(MeasurementError, match=message):
        read_raw(copy)


def test_raw_header_without_data_section_raises(rc_run, tmp_path):
    content = rc_run[0].read_bytes()
    copy = tmp_path / "header.raw"
    copy.write_bytes(content[:content.index(b"Binary:")])
    with pytest.raises(MeasurementError, match="no Binary or Values"):
        read_raw(copy)
    copy.write_bytes(b"")
    with pytest.raises(MeasurementError, match="no Binary or Values"):
        read_raw(copy)


def test_raw_header_claiming_more_points_raises(rc_run, tmp_path):
    content = rc_run[0].read_bytes()
    header, body = content.split(b"Binary:\n", 1)
    points = int(header.split(b"No. Points:")[1].split()[0])
    header = header.replace(f"No. Points: {points}".encode(), f"No. Points: {points + 1}".encode())
    copy = tmp_path / "more.raw"
    copy.write_bytes(header + b"Binary:\n" + body)
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(copy)


def test_run_ending_early_raises(rc_run):
    with pytest.raises(MeasurementError, match="before"):
        read_raw(rc_run[0], stop_time=600e-12)


def test_aborted_run_that_exits_zero_is_caught(ngspice, tmp_path):
    log, code = ngspice(ABORT_DECK, "abort")
    assert code == 0
    with pytest.raises(MeasurementError, match="aborted|too small|analysis failed"):
        check_log(log)
    with pytest.raises(MeasurementError, match="before"):
        read_raw(tmp_path / "abort.raw", stop_time=500e-12)


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 538\nError: unknown subckt: x1\n",
    "run simulation(s) aborted\nNo. of Data Rows : 12\n",
    "No. of Data Rows : 1\n",
    "",
])
def test_log_without_a_finished_transient_raises(text):
    with pytest.raises(MeasurementError):
        check_log(text)
