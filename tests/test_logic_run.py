import pytest

from conftest import ROOT, load_bench

run = load_bench("run", folder="tb")


def test_cases_are_found_by_their_decorator():
    names = run.case_names()
    assert len(names) >= 6
    assert {"test_normal_training", "test_trim_out_of_range", "test_reset_outputs"} <= set(names)
    assert all(name.startswith("test_") for name in names)


def test_module_without_cases_fails(tmp_path):
    module = tmp_path / "empty_cases.py"
    module.write_text("import cocotb\n\n\nasync def helper(dut):\n    pass\n")
    with pytest.raises(run.RunError, match="no cocotb cases"):
        run.case_names(module)


def test_sources_put_the_package_first():
    sources = run.sources()
    assert sources[0] == ROOT / "rtl" / "overtia_pkg.sv"
    assert sources[-1] == ROOT / "tb" / "overtia_bench.sv"
    assert ROOT / "rtl" / "overtia_group.sv" in sources


def test_missing_figures_are_reported(tmp_path):
    assert run.read_figures(tmp_path, "test_reset_outputs") is None
    (tmp_path / "test_reset_outputs.figures.json").write_text('{"reset_unknown_outputs": 3}\n')
    assert run.read_figures(tmp_path, "test_reset_outputs") == {"reset_unknown_outputs": 3}
