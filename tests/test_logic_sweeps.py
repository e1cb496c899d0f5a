import numpy as np
import pytest

from conftest import ROOT, load_bench
from overtia.errors import MeasurementError
from overtia.lanes import DESKEW_CODES, Group, error_free_runs, first_order_parameters, read_figures

sweeps = load_bench("sweeps", folder="tb")
run = load_bench("run", folder="tb")

FIGURES = ROOT / "tests" / "cases" / "logic_tt.json"
TABLE = """
# a corner
[tt]
run = "a named run"
largest_step_ps = 1.71
range_ps = 152.8
eye_ui = 0.899
"""


def test_corner_lines_read_in_seconds():
    line = sweeps.parse_lines(TABLE)["tt"]
    assert line.largest_step == pytest.approx(1.71e-12)
    assert line.range == pytest.approx(152.8e-12)
    assert line.step == pytest.approx(152.8e-12 / 127)
    assert line.eye == pytest.approx(0.899)
    assert line.run == "a named run"


def test_project_lines_name_their_runs():
    lines = sweeps.read_lines()
    assert set(lines) == {"tt", "ss", "ff"}
    assert lines["ff"].range == pytest.approx(135.87e-12)
    assert lines["ss"].largest_step == pytest.approx(3.166e-12)
    assert all("605f9b6" in line.run and "5e93e73" in line.run for line in lines.values())


@pytest.mark.parametrize("change, message", [
    (("eye_ui = 0.899", ""), "keys missing"),
    (("eye_ui = 0.899", "eye_ui = 0.899\nextra = 1"), "unknown"),
    (("range_ps = 152.8", 'range_ps = "wide"'), "not a number"),
    (("eye_ui = 0.899", "eye_ui = 1.2"), "between 0 and 1"),
    (("range_ps = 152.8", "range_ps = -152.8"), "positive"),
    (("largest_step_ps = 1.71", "largest_step_ps = 0.171"), "below the mean step"),
    (('run = "a named run"', 'run = ""'), "name the run"),
    (("[tt]", "[tt"), "not TOML"),
])
def test_garbled_lines_fail(change, message):
    with pytest.raises(MeasurementError, match=message):
        sweeps.parse_lines(TABLE.replace(*change))


def test_missing_lines_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        sweeps.read_lines(tmp_path / "none.toml")
    with pytest.raises(MeasurementError, match="no corner"):
        sweeps.parse_lines("# nothing\n")


def test_time_constant_found_for_a_known_eye():
    figures = read_figures(FIGURES)
    width = sweeps.eye_width(first_order_parameters(dict(figures, time_constant=15e-12)))
    assert 0.6 < width < 0.95
    assert sweeps.time_constant_for_eye(figures, width) == pytest.approx(15e-12, rel=0.03)

    # a wider eye needs faster edges
    assert sweeps.time_constant_for_eye(figures, width + 0.05) < 12e-12


def test_eye_beyond_first_order_edges_fails():
    with pytest.raises(MeasurementError, match="outside"):
        sweeps.time_constant_for_eye(read_figures(FIGURES), 0.999)


def test_corner_parameters_carry_the_line():
    line = sweeps.parse_lines(TABLE)["tt"]
    parameters = sweeps.corner_parameters(read_figures(FIGURES), line)
    delays = [parameters.clock_delay("ck", code) for code in (0, DESKEW_CODES - 1)]
    assert delays[1] - delays[0] == pytest.approx(152.8e-12)
    assert sweeps.eye_width(parameters) == pytest.approx(0.899, abs=2e-3)


def runs_of(widths, gap=3):
    runs, code = [], gap
    for width in widths:
        runs.append((code, code + width - 1))
        code += width + gap
    return runs


@pytest.mark.parametrize("widths, kept", [
    ((16, 19, 24), 1),
    ((24, 19, 16), 0),
    ((19, 16, 24), 0),
    ((16, 24, 19), 1),
    ((12, 30), 1),
    ((30, 12), 0),
])
def test_kept_run_is_first_at_three_quarters_of_widest(widths, kept):
    runs = runs_of(widths)
    assert sweeps.kept_run(runs, 8) == runs[kept]


def test_narrow_runs_are_no_eye():
    assert sweeps.kept_run(runs_of((5, 7)), 8) is None
    assert sweeps.kept_run([], 8) is None


def eyes(*spans):
    def open_at(codes):
        codes = np.asarray(codes, dtype=float)
        return np.any([(codes >= first) & (codes <= last) for first, last in spans], axis=0)
    return open_at


def test_eye_centre_between_codes():
    assert sweeps.eye_centres(eyes((10.3, 30.7), (50.2, 75.6)), 8) == [pytest.approx(20.5, abs=0.06)]


def test_eye_centre_skips_a_narrow_first_eye():
    assert sweeps.eye_centres(eyes((10.3, 22.0), (40.2, 75.6)), 8) == [pytest.approx(57.9, abs=0.06)]


def test_eye_at_the_range_end_read_both_ways():
    # code 0 lies within one code of the first eye's edge, so noise can close it
    centres = sweeps.eye_centres(eyes((-0.5, 20.4), (40.2, 60.4)), 8)
    assert sorted(centres) == [pytest.approx(9.95, abs=0.06), pytest.approx(50.3, abs=0.06)]
    assert sweeps.eye_centres(eyes((-5.0, 20.4), (40.2, 60.4)), 8) == [pytest.approx(50.3, abs=0.06)]


def test_no_eye_gives_no_centre():
    assert sweeps.eye_centres(eyes((10.0, 14.0)), 8) == []


def test_section_line_steps():
    delays = sweeps.section_line(100e-12, [(0, 1e-12), (10, 2e-12)])
    assert len(delays) == DESKEW_CODES
    assert delays[0] == pytest.approx(100e-12)
    assert delays[9] - delays[8] == pytest.approx(1e-12)
    assert delays[10] - delays[9] == pytest.approx(2e-12)
    assert delays[-1] - delays[0] == pytest.approx(9e-12 + 118 * 2e-12)


@pytest.mark.parametrize("sections", [[], [(1, 1e-12)], [(0, 1e-12), (0, 2e-12)], [(0, 1e-12), (128, 2e-12)]])
def test_bad_sections_fail(sections):
    with pytest.raises(MeasurementError):
        sweeps.section_line(0.0, sections)


def test_uneven_line_reads():
    delays = sweeps.read_section_line()
    assert delays[0] == pytest.approx(423.7e-12)
    steps = np.diff(delays)
    assert steps[0] == pytest.approx(2.9e-12) and steps[-1] == pytest.approx(1.93e-12)


@pytest.mark.parametrize("text, message", [
    ("start_ps = 1.0\n", "needs start_ps and sections"),
    ("start_ps = 1.0\nsections = [[0, -1.0]]\n", "positive"),
    ("start_ps = 1.0\nsections = [[0.5, 1.0]]\n", "whole numbers"),
    ("start_ps = 1.0\nsections = [[0]]\n", "pairs"),
])
def test_garbled_section_line_fails(tmp_path, text, message):
    path = tmp_path / "line.toml"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        sweeps.read_section_line(path)


def test_line_at_every_code():
    parameters = first_order_parameters(read_figures(FIGURES))
    delays = sweeps.section_line(400e-12, [(0, 3e-12), (64, 1e-12)])
    moved = sweeps.with_delays(parameters, delays)
    assert moved.clock_delay("ckb", 64) - moved.clock_delay("ckb", 63) == pytest.approx(1e-12)
    assert moved.clock_delay("ck", 1) - moved.clock_delay("ck", 0) == pytest.approx(3e-12)
    with pytest.raises(MeasurementError):
        sweeps.with_delays(parameters, delays[:-1])


def test_skews_cover_one_unit_interval_in_small_steps():
    skews = sweeps.sweep_skews(62.5e-12)
    assert len(skews) == 32
    assert max(np.diff(skews)) <= 2e-12
    assert skews[0] == 0 and skews[-1] < 62.5e-12


def test_listed_misses_are_not_failures():
    listed = {"test_a": "known"}
    assert run.tally("test_a", False, listed)[0] == "listed miss"
    assert run.tally("test_a", True, listed)[0] == "failure"
    assert run.tally("test_b", False, listed)[0] == "failure"
    assert run.tally("test_b", True, listed)[0] is None


RUN_TABLE = """
[case]
eye_ui = 0.7
start_ps = 400.0
sections = [[0, 3.0], [10, 2.0]]
runs = [16, 19, 24]
kept = 1
"""


def test_run_lines_read(tmp_path):
    path = tmp_path / "runs.toml"
    path.write_text(RUN_TABLE)
    line = sweeps.read_run_lines(path)["case"]
    assert line.eye == pytest.approx(0.7)
    assert line.runs == (16, 19, 24) and line.kept == 1
    assert line.delays[0] == pytest.approx(400e-12)
    assert line.delays[10] - line.delays[9] == pytest.approx(2e-12)
    assert line.delays[9] - line.delays[8] == pytest.approx(3e-12)


@pytest.mark.parametrize("change, message", [
    (("kept = 1", ""), "needs"),
    (("eye_ui = 0.7", "eye_ui = 1.5"), "between 0 and 1"),
    (("runs = [16, 19, 24]", "runs = [16, 19.5, 24]"), "whole numbers"),
    (("runs = [16, 19, 24]", "runs = []"), "whole numbers"),
    (("kept = 1", "kept = 3"), "one of the runs"),
    (("sections = [[0, 3.0], [10, 2.0]]", "sections = [[0, 3.0], [10, -2.0]]"), "positive"),
    (("[case]", "[case"), "not TOML"),
])
def test_garbled_run_lines_fail(tmp_path, change, message):
    path = tmp_path / "runs.toml"
    path.write_text(RUN_TABLE.replace(*change))
    with pytest.raises(MeasurementError, match=message):
        sweeps.read_run_lines(path)


def test_missing_run_lines_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        sweeps.read_run_lines(tmp_path / "none.toml")
    path = tmp_path / "empty.toml"
    path.write_text("# nothing\n")
    with pytest.raises(MeasurementError, match="no case"):
        sweeps.read_run_lines(path)


@pytest.mark.parametrize("case, widths, kept", [("runs_16_19_21", (16, 19, 21), 0), ("runs_16_19_24", (16, 19, 24), 1)])
def test_project_run_lines_give_their_runs(case, widths, kept):
    # the model's noiseless runs on lane 0 at the trip codes, as the logic bench case checks them
    line = sweeps.read_run_lines()[case]
    assert line.runs == widths and line.kept == kept
    figures = read_figures(FIGURES)
    parameters = first_order_parameters(dict(figures, time_constant=sweeps.time_constant_for_eye(figures, line.eye)))
    group = Group(sweeps.with_delays(parameters, line.delays), 1, overrides={0: {"skew": 0.0}}, parameter_offsets=(0,))
    runs = error_free_runs(group.open_codes(0, 27, 30))
    assert tuple(last - first + 1 for first, last in runs[:3]) == widths
    assert sweeps.kept_run(runs, 8) == runs[kept]
