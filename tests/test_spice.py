import pytest

from overtia import spice
from overtia.spice import GEAR, SimulationError, deskew_levels, deskew_nodes, with_max_step

DECK = "title\nr1 a 0 1k\n.control\nset filetype=binary\ntran 2p 8.35e-09\nwrite run.raw\n.endc\n.end\n"


@pytest.mark.parametrize("line, limited", [
    ("tran 2p 8.35e-09", "tran 2p 8.35e-09 0 1p"),
    ("tran 2p 1e-9 uic", "tran 2p 1e-9 0 1p uic"),
    ("tran 1p 3e-9 1e-9", "tran 1p 3e-9 1e-9 1p"),
    ("tran 1p 3e-9 0 5p", "tran 1p 3e-9 0 1p"),
])
def test_max_step_is_set_on_the_transient_line(line, limited):
    assert with_max_step(f"optran 1 1 1 1p 2n 0\n{line}\n") == f"optran 1 1 1 1p 2n 0\n{limited}\n"


def test_max_step_refuses_a_deck_without_a_transient():
    with pytest.raises(SimulationError, match="no transient"):
        with_max_step("op\n")
    with pytest.raises(SimulationError, match="stop time"):
        with_max_step("tran 2p\n")


class FakeSetup(spice.Setup):
    def __init__(self, failures, max_step=None):
        self.failures = list(failures)
        self.decks = []
        self.retried = []
        self.max_step = max_step

    def _run(self, name, text, folder=None, transient=True):
        self.decks.append(text)
        failure = self.failures.pop(0)
        if failure:
            raise SimulationError(f"{name}.sp: ngspice log: {failure}")
        return "done"


def test_a_stalled_transient_is_run_again_with_a_max_step():
    setup = FakeSetup(["time step too small", None])
    assert setup.run("delay", DECK) == "done"
    assert "tran 2p 8.35e-09 0 1p" in setup.decks[1] and GEAR not in setup.decks[1]
    assert setup.retried == ["delay (max step)"]


def test_gear_is_the_last_retry_and_the_stall_is_raised():
    setup = FakeSetup(["time step too small"] * 3)
    with pytest.raises(SimulationError, match="time step too small"):
        setup.run("delay", DECK)
    assert GEAR in setup.decks[2] and "0 1p" in setup.decks[2]
    assert setup.retried == ["delay (max step)", "delay (max step and gear)"]


@pytest.mark.parametrize("transient, failure", [(True, "error reported"), (False, "time step too small")])
def test_other_failures_are_not_retried(transient, failure):
    setup = FakeSetup([failure])
    with pytest.raises(SimulationError):
        setup.run("delay", DECK, transient=transient)
    assert len(setup.decks) == 1 and not setup.retried


def test_the_fast_process_takes_the_max_step_from_the_start():
    setup = FakeSetup([None], max_step=spice.MAX_STEP)
    assert setup.run("delay", DECK) == "done"
    assert "tran 2p 8.35e-09 0 1p" in setup.decks[0] and not setup.retried


@pytest.mark.parametrize("process, limited", [("FF", True), ("TT", False), ("SS", False)])
def test_only_the_fast_process_is_limited(tmp_path, monkeypatch, process, limited):
    for name, value in {"SIGNOFF_HEADER": tmp_path / "h.sp", "SIGNOFF_NETLIST": tmp_path / "n.sp",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "x",
                        "SIGNOFF_PROCESS": process}.items():
        monkeypatch.setenv(name, str(value))
    setup = spice.Setup(root=spice.Path(__file__).resolve().parents[1])
    assert (setup.max_step == spice.MAX_STEP) is limited


def test_a_transient_operating_point_is_recorded(tmp_path):
    setup = FakeSetup([])
    setup.fell_back = []
    log = "No. of Data Rows : 42\n"
    fallback = "Note: Transient op started\nNote: Transient op finished successfully\n"
    for name, note in (("settle", ""), ("delay_low", fallback)):
        (tmp_path / f"{name}.log").write_text(log)
        (tmp_path / f"{name}.err").write_text("Note: Starting dynamic gmin stepping\n" + note)
        setup._check(name, tmp_path, 0, True)
    assert setup.fell_back == ["delay_low"]


OP_FAILED = "time step too small: Error: Transient op failed, timestep too small"


def test_an_operating_point_failed_under_klu_is_run_again_without_it():
    setup = FakeSetup([OP_FAILED, None])
    setup.klu = True
    assert setup.run("drift_supply", DECK) == "done"
    assert ".options klu" in setup.decks[0] and ".options klu" not in setup.decks[1]
    assert "tran 2p 8.35e-09\n" in setup.decks[1] and GEAR not in setup.decks[1]
    assert setup.retried == ["drift_supply (without KLU)"]


def test_without_klu_the_retries_go_on_with_a_max_step_and_gear():
    setup = FakeSetup([OP_FAILED, "time step too small", "time step too small", None])
    setup.klu = True
    assert setup.run("drift_supply", DECK) == "done"
    assert not any(".options klu" in deck for deck in setup.decks[1:])
    assert GEAR in setup.decks[3] and "0 1p" in setup.decks[3]
    assert setup.retried == ["drift_supply (without KLU)", "drift_supply (max step)",
                             "drift_supply (max step and gear)"]


@pytest.mark.parametrize("klu, failure", [(False, OP_FAILED), (True, "time step too small")])
def test_klu_is_kept_unless_it_was_used_and_the_operating_point_failed(klu, failure):
    setup = FakeSetup([failure, None])
    setup.klu = klu
    assert setup.run("delay", DECK) == "done"
    assert (".options klu" in setup.decks[1]) is klu
    assert setup.retried == ["delay (max step)"]


def test_a_deck_that_names_klu_itself_runs_again_without_it():
    setup = FakeSetup([OP_FAILED, None])
    deck = DECK.replace(".control\n", ".options klu\n.option rshunt=1e9\n.control\n")
    assert setup.run("sweep2", deck) == "done"
    assert ".options klu" not in setup.decks[1] and ".option rshunt=1e9" in setup.decks[1]
    assert setup.retried == ["sweep2 (without KLU)"]


@pytest.mark.parametrize("code, high", [(0, []), (7, ["code2", "code1", "code0"]), (8, ["t1"]),
                                        (64, [f"t{group}" for group in range(1, 9)]),
                                        (125, [f"t{group}" for group in range(1, 16)] + ["code2", "code0"])])
def test_deskew_lines_follow_the_code(code, high):
    levels = dict(zip(deskew_nodes(""), deskew_levels(code)))
    assert len(levels) == 36
    on = sorted(node[1:] for node, level in levels.items() if level and not node.endswith("b"))
    assert on == sorted(high)
    for node, level in levels.items():
        if not node.endswith("b"):
            assert levels[node + "b"] == 1 - level


@pytest.mark.parametrize("code", [-1, 128])
def test_a_deskew_code_out_of_range_is_refused(code):
    with pytest.raises(SimulationError):
        deskew_levels(code)
