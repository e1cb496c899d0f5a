import pytest

from conftest import ROOT, load_bench

wires2x = load_bench("wires2x")

BARS = wires2x.read_bars(ROOT / wires2x.CONFIG)
CAPTURE = {margin.figure: margin for margin in wires2x.MARGINS if margin.bench == "capture"}
RETURN_LOSS = next(margin for margin in wires2x.MARGINS if margin.figure == "return_loss_db")


def write_run(base, load, bench, corner, logs, summary="", code=1, log_name="command.log"):
    folder = wires2x.run_folder(base, load, bench, corner)
    for point, text in logs.items():
        where = folder / "spec" / bench / point
        where.mkdir(parents=True)
        (where / log_name).write_text(text)
    folder.with_suffix(".log").write_text(summary)
    folder.with_suffix(".rc").write_text(f"{code}\n")
    return folder


def test_bars_follow_the_rows():
    assert BARS[CAPTURE["setup_ps"]].low == 15
    deskew_step = next(margin for margin in wires2x.MARGINS if margin.figure == "max_step_ps")
    assert BARS[deskew_step].high == 4 and BARS[deskew_step].low is None


@pytest.mark.parametrize("values", [(0.71, 0.93), (0.93, 0.71)])
def test_worst_follows_the_bar(values):
    energy = next(margin for margin in wires2x.MARGINS if margin.figure == "energy_pj_per_bit")
    assert BARS[energy].worst(values) == 0.93
    assert BARS[CAPTURE["hold_ps"]].worst(values) == 0.71
    assert BARS[energy].missed(1.02) and not BARS[energy].missed(0.98)


def test_capture_figures_read_back(tmp_path):
    log = "clock_replica_code = 31\ncode4_short_setup_ps = 20.5\nsetup_ps = 18.2\nhold_ps = 21.7\ncpu_s = 1400\n"
    folder = write_run(tmp_path, "base", "capture", "tt", {"tt": log}, "row capture_setup, met: 18.2 ps\n", code=0)
    found = wires2x.read_run(folder, "capture", BARS)
    assert found[CAPTURE["setup_ps"]] == pytest.approx(18.2)
    assert found[CAPTURE["hold_ps"]] == pytest.approx(21.7)


@pytest.mark.parametrize("order", [(9.8, 12.4, 11.0), (12.4, 11.0, 9.8)])
def test_return_loss_takes_the_worst_point(tmp_path, order):
    logs = {f"tt_rscale{index}": f"return_loss_db      =  {value:.4e} at=  1.0e+09\n"
            for index, value in enumerate(order)}
    folder = write_run(tmp_path, "doubled", "rx_ac", "tt", logs, log_name="run.log")
    assert wires2x.read_run(folder, "rx_ac", BARS)[RETURN_LOSS] == pytest.approx(9.8)


def test_missing_figure_fails(tmp_path):
    folder = write_run(tmp_path, "base", "capture", "ss", {"ss": "setup_ps = 18.2\n"})
    with pytest.raises(wires2x.StudyError, match="no figure hold_ps"):
        wires2x.read_run(folder, "capture", BARS)


def test_garbled_line_fails(tmp_path):
    folder = write_run(tmp_path, "base", "capture", "ss", {"ss": "setup_ps = 18.2x\nhold_ps = 21.7\n"})
    with pytest.raises(wires2x.StudyError, match="garbled"):
        wires2x.read_run(folder, "capture", BARS)


def test_unmeasured_row_fails(tmp_path):
    log = "setup_ps = 18.2\nhold_ps = 21.7\n"
    summary = "row capture_setup, not measured: the command of bench capture exited with 1\n"
    folder = write_run(tmp_path, "base", "capture", "tt", {"tt": log}, summary)
    with pytest.raises(wires2x.StudyError, match="not measured"):
        wires2x.read_run(folder, "capture", BARS)


def test_crashed_signoff_fails(tmp_path):
    folder = write_run(tmp_path, "base", "capture", "tt", {"tt": "setup_ps = 18.2\nhold_ps = 21.7\n"}, code=2)
    with pytest.raises(wires2x.StudyError, match="exited with 2"):
        wires2x.read_run(folder, "capture", BARS)


def test_table_marks_a_miss_and_a_failed_run(tmp_path):
    capture = "setup_ps = 18.2\nhold_ps = 21.7\n"
    write_run(tmp_path, "base", "capture", "tt", {"tt": capture})
    write_run(tmp_path, "doubled", "capture", "tt", {"tt": "setup_ps = 12.0\nhold_ps = 21.0\n"})
    text, errors, missed = wires2x.table(tmp_path, BARS)
    setup = next(line for line in text.splitlines() if line.startswith("capture setup"))
    assert setup.split()[5:8] == ["18.2", "12", "(missed)"]
    assert missed == 1
    assert any("lane-tt" in error for error in errors)
    assert setup.endswith("not run    not run")
    write_run(tmp_path, "base", "capture", "ss", {"ss": "setup_ps = 18.2\n"})
    text, _, _ = wires2x.table(tmp_path, BARS)
    setup = next(line for line in text.splitlines() if line.startswith("capture setup"))
    assert setup.endswith("failed     not run")
