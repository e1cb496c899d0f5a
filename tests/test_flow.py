from pathlib import Path

import pytest

from overtia import MeasurementError
from overtia import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reorder_paths(text):
    lines = text.splitlines()
    start, end = lines.index("begin slack") + 1, lines.index("end slack")
    return "\n".join(lines[:start] + lines[start:end][::-1] + lines[end:]) + "\n"


def test_worst_slack_at_each_corner():
    slow = flow.read_corner(case("slow.txt"), "slow")
    fast = flow.read_corner(case("fast.txt"), "fast")
    assert slow.setup_ns == pytest.approx(0.031577)
    assert slow.hold_ns == pytest.approx(0.008314)
    assert fast.setup_ns == pytest.approx(0.197420)
    assert fast.hold_ns == pytest.approx(0.002451)


@pytest.mark.parametrize("name", ["slow.txt", "fast.txt"])
def test_worst_slack_in_either_order(name):
    corner = name.split(".")[0]
    forward = flow.read_corner(case(name), corner)
    backward = flow.read_corner(reorder_paths(case(name)), corner)
    assert (backward.setup_ns, backward.hold_ns) == (forward.setup_ns, forward.hold_ns)


def test_figures_keep_each_corner_apart():
    slow = flow.read_corner(case("slow.txt"), "slow")
    fast = flow.read_corner(case("fast.txt"), "fast")
    figures = flow.figures(slow, fast, 0)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.031577)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.008314)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.197420)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.002451)
    assert figures["route_violations"] == 0


def test_worst_line_must_agree_with_paths():
    text = case("slow.txt").replace("worst setup 0.031577", "worst setup 0.084210")
    with pytest.raises(MeasurementError, match="disagrees"):
        flow.read_corner(text, "slow")


def test_derate_read_back():
    slow = flow.read_corner(case("slow.txt"), "slow")
    assert slow.late_derate == pytest.approx(1.05, abs=1e-5)
    assert slow.early_derate == pytest.approx(0.95, abs=1e-5)
    assert slow.derate_pct == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("late, early", [("1.050600 1.030000", "0.078223 0.082340"),
                                         ("1.183380 1.127028", "0.080693 0.082340")])
def test_derate_takes_the_smaller_side(late, early):
    text = case("slow.txt").replace("1.183380 1.127028", late).replace("0.078223 0.082340", early)
    assert flow.read_corner(text, "slow").derate_pct == pytest.approx(2.0, abs=1e-3)


def test_derate_takes_the_smaller_corner():
    slow = flow.read_corner(case("slow.txt"), "slow")
    fast = flow.read_corner(case("fast.txt").replace("0.610050 0.581000", "0.592620 0.581000"), "fast")
    assert flow.figures(slow, fast, 0)["derate_pct"] == pytest.approx(2.0, abs=1e-3)
    assert flow.figures(fast, slow, 0)["derate_pct"] == pytest.approx(2.0, abs=1e-3)


def test_derate_twice_as_large_is_seen():
    text = case("slow.txt").replace("1.183380 1.127028", "1.239731 1.127028").replace(
        "0.078223 0.082340", "0.074106 0.082340")
    assert flow.read_corner(text, "slow").derate_pct == pytest.approx(10.0, abs=1e-3)


def test_derate_path_that_moved_fails():
    text = case("slow.txt").replace("begin derate", "begin derate\nerror late path moved from a to b")
    with pytest.raises(MeasurementError, match="moved"):
        flow.read_corner(text, "slow")


@pytest.mark.parametrize("section", flow.SECTIONS)
def test_missing_section_fails(section):
    lines = case("slow.txt").splitlines()
    start, end = lines.index(f"begin {section}"), lines.index(f"end {section}")
    text = "\n".join(lines[:start] + lines[end + 1:])
    with pytest.raises(MeasurementError, match=f"no section {section}"):
        flow.read_corner(text, "slow")


def test_unparsed_report_is_no_constraint_miss():
    with pytest.raises(MeasurementError) as raised:
        flow.read_corner(case("slow.txt").replace("clock clk_2g 0.500000 clk_2g_i", "clock clk_2g"), "slow")
    assert not isinstance(raised.value, flow.ConstraintError)


def test_figures_cover_the_flow_rows():
    slow = flow.read_corner(case("slow.txt"), "slow")
    assert tuple(flow.figures(slow, slow, 0)) == flow.FIGURES


def test_unclosed_section_fails():
    with pytest.raises(MeasurementError, match="never closed"):
        flow.read_corner(case("slow.txt").replace("end derate\n", ""), "slow")


@pytest.mark.parametrize("old, new", [("path hold 0.008314", "path hold 0.0O8314"),
                                      ("worst setup 0.031577", "worst setup"),
                                      ("late 1.183380 1.127028", "late 1.183380 nan"),
                                      ("clock clk_2g 0.500000 clk_2g_i", "clock clk_2g 0.5ns clk_2g_i"),
                                      ("begin checks\n", "begin checks\nError: check_setup aborted\n"),
                                      ("library asap7sc7p5t_AO_SLVT_SS_nldm_211120 $FLOW_HOME", "library $FLOW_HOME")])
def test_garbled_line_fails(old, new):
    text = case("slow.txt")
    assert old in text
    with pytest.raises(MeasurementError):
        flow.read_corner(text.replace(old, new), "slow")


def test_no_constrained_path_fails():
    text = case("slow.txt").replace("path setup 0.031577", "path setup 1e+30").replace(
        "path setup 0.084210", "path setup 1e+30").replace("path setup 0.412006", "path setup 1e+30").replace(
        "worst setup 0.031577", "worst setup 1e+30")
    with pytest.raises(MeasurementError, match="no constrained path"):
        flow.read_corner(text, "slow")


def test_clock_missing_fails():
    text = case("slow.txt").replace("clock rx_word_clk_15 1.000000 rx_word_clk_i[15]\n", "")
    with pytest.raises(flow.ConstraintError, match="rx_word_clk_15 on rx_word_clk_i\\[15\\] is missing"):
        flow.read_corner(text, "slow")
    with pytest.raises(flow.ConstraintError, match="missing"):
        flow.read_early(text, "slow")


@pytest.mark.parametrize("old, new, message", [
    ("clock rx_word_clk_7 1.000000 rx_word_clk_i[7]", "clock rx_word_clk_7 1.000000 rx_word_clk_i[8]", "not rx_word"),
    ("clock clk_2g 0.500000 clk_2g_i", "clock clk_2g 0.050000 clk_2g_i", "period"),
    ("clock clk_word 1.000000 clk_i", "clock clk_word 1.000000 clk_i\nclock clk_8g 0.125000 clk_i", "not a clock"),
    ("clock clk_word 1.000000 clk_i", "clock clk_word 1.000000 clk_i,clk_2g_i", "not clk_i"),
])
def test_wrong_clock_fails(old, new, message):
    with pytest.raises(flow.ConstraintError, match=message):
        flow.read_corner(case("slow.txt").replace(old, new), "slow")


def test_every_architecture_clock_is_expected():
    clocks = flow.architecture_clocks()
    assert len(clocks) == 18
    assert clocks["rx_word_clk_15"] == ("rx_word_clk_i[15]", 1.0)
    assert clocks["clk_2g"] == ("clk_2g_i", 0.5)


UNCONSTRAINED = """begin checks
Warning: There is 1 unconstrained endpoint.
  tx_bits_o[0]
end checks"""

UNCLOCKED = """begin checks
Warning: There are 85 unclocked register/latch pins.
  g_lane[15].u_rx_align.fifo_q[0]$_DFFE_PN0P_/CLK
  g_lane[15].u_rx_align.fifo_q[10]$_DFFE_PN0P_/CLK
Warning: There are 86 unconstrained endpoints.
  g_lane[15].u_rx_align.fifo_q[0]$_DFFE_PN0P_/D
end checks"""


@pytest.mark.parametrize("checks, message", [(UNCONSTRAINED, "1 unconstrained endpoint"),
                                             (UNCLOCKED, "85 unclocked register/latch pins")])
def test_unconstrained_or_unclocked_fails(checks, message):
    text = case("slow.txt").replace("begin checks\nend checks", checks)
    with pytest.raises(flow.ConstraintError, match=message):
        flow.read_corner(text, "slow")
    with pytest.raises(flow.ConstraintError, match=message):
        flow.read_early(text, "slow")


def test_early_report_needs_no_slack():
    lines = case("slow.txt").splitlines()
    flow.read_early("\n".join(lines[:lines.index("begin slack")]), "slow")


def test_route_violations_counted():
    assert flow.read_route_violations(case("route_drc.rpt")) == 3
    assert flow.read_route_violations("") == 0


def test_route_report_garbled_fails():
    with pytest.raises(MeasurementError, match="unparsed"):
        flow.read_route_violations(case("route_drc.rpt").replace("violation type:", "violation:", 1))


def test_router_log_takes_the_last_count():
    log = "[INFO DRT-0199]   Number of violations = 1042.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.read_router_log(log) == 0
    with pytest.raises(MeasurementError, match="no violation count"):
        flow.read_router_log("[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("name, corner", [("early_slow.txt", "slow"), ("early_fast.txt", "fast")])
def test_synthesised_netlist_passes_at_its_corner(name, corner):
    flow.read_early(case(name), corner)


def test_dropped_input_delay_fails():
    text = case("early_reg_we_dropped.txt")
    with pytest.raises(flow.ConstraintError, match="1 input port missing set_input_delay"):
        flow.read_early(text, "slow")
    checks = text[text.index("begin checks"):text.index("end checks") + len("end checks")]
    with pytest.raises(flow.ConstraintError, match="1 input port missing set_input_delay"):
        flow.read_corner(case("slow.txt").replace("begin checks\nend checks", checks), "slow")


def test_dropped_output_delay_fails():
    checks = "begin checks\nWarning: There is 1 output port missing set_output_delay.\n  stby_o\nend checks"
    with pytest.raises(flow.ConstraintError, match="1 output port missing set_output_delay"):
        flow.read_early(case("early_slow.txt").replace("begin checks\nend checks", checks), "slow")


@pytest.mark.parametrize("early, routed, corner", [("early_fast.txt", "fast.txt", "slow"),
                                                   ("early_slow.txt", "slow.txt", "fast")])
def test_swapped_libraries_fail(early, routed, corner):
    with pytest.raises(flow.ConstraintError, match=f"libraries of the {corner} corner"):
        flow.read_early(case(early), corner)
    with pytest.raises(flow.ConstraintError, match=f"libraries of the {corner} corner"):
        flow.read_corner(case(routed), corner)


def test_one_library_of_the_other_corner_fails():
    text = case("early_slow.txt").replace("SEQ_SLVT_SS_nldm_220123.lib\n", "SEQ_SLVT_FF_nldm_220123.lib\n")
    with pytest.raises(flow.ConstraintError, match="SEQ_SLVT_SS_nldm_220123 is the FF library, not SS"):
        flow.read_early(text, "slow")


@pytest.mark.parametrize("old, new, message", [
    ("library asap7sc7p5t_OA_SLVT_SS_nldm_211120 $FLOW_HOME/platforms/asap7/lib/NLDM/"
     "asap7sc7p5t_OA_SLVT_SS_nldm_211120.lib.gz\n", "", "0 libraries of the OA cells"),
    ("/asap7sc7p5t_AO_SLVT_SS_nldm_211120.lib.gz", "/nokit_AO_SS.lib", "no Liberty file of the kit"),
])
def test_missing_or_foreign_library_fails(old, new, message):
    text = case("early_slow.txt")
    assert old in text
    with pytest.raises(flow.ConstraintError, match=message):
        flow.read_early(text.replace(old, new), "slow")


def test_unknown_corner_is_no_constraint_miss():
    with pytest.raises(MeasurementError) as raised:
        flow.read_early(case("early_slow.txt"), "typical")
    assert not isinstance(raised.value, flow.ConstraintError)


def test_early_report_without_libraries_fails():
    lines = case("early_slow.txt").splitlines()
    start, end = lines.index("begin libraries"), lines.index("end libraries")
    with pytest.raises(MeasurementError, match="no section libraries"):
        flow.read_early("\n".join(lines[:start] + lines[end + 1:]), "slow")


def test_instances_counted():
    assert flow.read_instances("OpenROAD 26Q2\ninstances 21034\nfill 9120\n") == (21034, 9120)
    with pytest.raises(MeasurementError, match="no fill line"):
        flow.read_instances("instances 21034\n")
    with pytest.raises(MeasurementError, match="no count"):
        flow.read_instances("instances 2.1e4\nfill 0\n")


@pytest.mark.parametrize("old, new, message", [
    ("partially_unannotated 0", "partially_unannotated 160", "160 drivers reach some loads"),
    ("unannotated 276\n", "unannotated 292\n", "292 drivers without parasitics against 276"),
    ("dangling 276\n", "", "no dangling line"),
    ("dangling 276", "dangling many", "no count"),
])
def test_missing_parasitics_fail(old, new, message):
    text = case("slow.txt")
    assert old in text
    with pytest.raises(MeasurementError, match=message) as raised:
        flow.read_corner(text.replace(old, new, 1), "slow")
    assert not isinstance(raised.value, flow.ConstraintError)


def test_derate_of_a_short_reset_path():
    # the routed lean logic's worst paths at the fast corner, reset pins of about 15 ps, in ps to six places
    text = case("fast.txt").replace("late 0.610050 0.581000", "late 15.541809 14.801720").replace(
        "early 0.038000 0.040000", "early 12.903061 13.582169")
    assert "late 15.541809" in text and "early 12.903061" in text
    timing = flow.read_corner(text, "fast")
    assert timing.late_derate == pytest.approx(1.05, abs=1e-6)
    assert timing.early_derate == pytest.approx(0.95, abs=1e-6)
    assert timing.derate_pct == pytest.approx(5.0, abs=1e-9)


def test_routed_lean_logic_at_both_corners():
    slow = flow.read_corner(case("routed_slow.txt"), "slow")
    fast = flow.read_corner(case("routed_fast.txt"), "fast")
    figures = flow.figures(slow, fast, 0)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.047225)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.012019)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.172670)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.007441)
    assert figures["derate_pct"] == pytest.approx(5.0, abs=1e-9)


def test_routed_report_of_the_other_corner_fails():
    with pytest.raises(flow.ConstraintError, match="libraries of the fast corner"):
        flow.read_corner(case("routed_slow.txt"), "fast")
