import shutil
import subprocess

import pytest

from conftest import ROOT

RTL = ROOT / "rtl"
TOP = "overtia_group"


def sources():
    package = RTL / "overtia_pkg.sv"
    return [str(package)] + sorted(str(path) for path in RTL.glob("*.sv") if path != package)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the logic cannot be checked")
    return path


def test_verilator_lint_is_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *sources()],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr


def test_yosys_reads_it_with_no_latch():
    script = f"read_slang --top {TOP} {' '.join(sources())}; proc; select -assert-none t:$dlatch t:$adlatch t:$dlatchsr"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_latch_is_found(tmp_path):
    latch = tmp_path / "latch.sv"
    latch.write_text("module latch (input logic d_i, input logic en_i, output logic q_o);\n"
                     "  always_latch if (en_i) q_o = d_i;\nendmodule\n")
    script = f"read_slang --top latch {latch}; proc; select -assert-none t:$dlatch t:$adlatch t:$dlatchsr"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode != 0
