import json
import os
import threading

import pytest

from overtia import spice
from overtia.spice import SimulationError, Store, with_klu

HEADER = "* tt\n.temp 25\n.option seed=1\n.param vdd=0.7 rscale=1.0\n"
CELL = ".subckt load a vss\nr1 a vss {1k*rscale}\nc1 a vss 10f\n.ends\n"


def deck(folder, project, title="rc step"):
    return (f"{title}\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n"
            f".include {project / 'source.sp'}\n"
            "xload a 0 load\n.control\nset filetype=binary\ntran 1p 200p\nwrite rc.raw\n.endc\n.end\n")


class Runner(spice.Setup):
    # a bench's run folder with the files signoff writes there, and nothing else of Setup
    def __init__(self, folder, project, store, bench="model"):
        self.folder = folder
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(HEADER)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.include {project / 'load.sp'}\n")
        init = project / "init"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text("set num_threads=1\n")
        self.environment = {**os.environ, "SPICE_USERINIT_DIR": str(init)}
        self.cpu_seconds, self.wall_seconds, self.stored, self.retried, self.fell_back = {}, {}, {}, [], []
        self.max_step = None
        self.store = store

    def ask(self, text=None):
        return self.run("rc", text or deck(self.folder, self.folder.parent), self.folder / "rc", shared=True)


@pytest.fixture
def project(tmp_path):
    (tmp_path / "load.sp").write_text(CELL)
    (tmp_path / "source.sp").write_text("vstep a_src 0 pwl(0 0 50p 0 60p 0.7)\nrsource a_src a 50\n")
    return tmp_path


def key(runner, text=None, name="rc"):
    folder = runner.folder / "rc"
    folder.mkdir(exist_ok=True)
    return runner.store.key(name, text or deck(runner.folder, runner.folder.parent), folder, runner.folder,
                            runner.environment)


def test_the_same_deck_in_two_run_folders_has_one_key(project):
    store = Store(project / "store")
    model = Runner(project / "model", project, store, "model")
    lane = Runner(project / "lane", project, store, "lane")
    assert key(model) == key(lane)
    assert key(model) != key(model, name="other")


@pytest.mark.parametrize("file, old, new", [
    ("load.sp", "10f", "20f"),
    ("model/cells.spice", "load.sp", "load2.sp"),
    ("model/header.spice", ".temp 25", ".temp 26"),
    ("model/header.spice", "seed=1", "seed=2"),
    ("init/.spiceinit", "num_threads=1", "num_threads=1\nset ng_nomodcheck"),
])
def test_a_changed_cell_header_line_or_seed_gives_another_key(project, file, old, new):
    runner = Runner(project / "model", project, Store(project / "store"))
    (project / "load2.sp").write_text(CELL.replace("10f", "20f"))
    before = key(runner)
    path = project / file
    path.write_text(path.read_text().replace(old, new))
    runner.store = Store(project / "store")
    assert key(runner) != before


def test_the_deck_text_and_klu_are_in_the_key(project):
    runner = Runner(project / "model", project, Store(project / "store"))
    text = deck(runner.folder, project)
    assert key(runner, text.replace("tran 1p 200p", "tran 1p 201p")) != key(runner, text)
    assert key(runner, with_klu(text)) != key(runner, text)


def test_a_second_bench_takes_the_run_from_the_store(project):
    store = Store(project / "store")
    model = Runner(project / "model", project, store, "model")
    lane = Runner(project / "lane", project, store, "lane")
    first = model.ask()
    second = lane.ask()
    assert first == second and "No. of Data Rows" in second
    assert list(model.cpu_seconds) == ["rc"] and not model.stored
    assert not lane.cpu_seconds and list(lane.stored) == ["rc"]
    assert (lane.folder / "rc" / "rc.raw").read_bytes() == (model.folder / "rc" / "rc.raw").read_bytes()
    assert str(lane.folder) in (lane.folder / "rc" / "rc.sp").read_text()


def test_two_threads_asking_at_once_run_the_deck_once(project):
    store = Store(project / "store")
    runners = [Runner(project / name, project, store, name) for name in ("model", "lane")]
    start = threading.Barrier(2)

    def ask(runner):
        start.wait()
        runner.ask()

    threads = [threading.Thread(target=ask, args=(runner,)) for runner in runners]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert sorted(len(runner.cpu_seconds) for runner in runners) == [0, 1]
    assert sorted(len(runner.stored) for runner in runners) == [0, 1]


def test_a_failed_run_leaves_no_entry(project):
    store = Store(project / "store")
    runner = Runner(project / "model", project, store)
    broken = deck(runner.folder, project).replace("xload a 0 load", "xload a 0 nosuchcell")
    with pytest.raises(SimulationError):
        runner.ask(broken)
    assert not [path for path in store.folder.iterdir() if not path.name.endswith(".lock")]
    with pytest.raises(SimulationError):
        Runner(project / "lane", project, store, "lane").ask(broken)


@pytest.mark.parametrize("damage", ["log", "manifest", "missing"])
def test_a_damaged_entry_is_run_again(project, damage, capsys):
    store = Store(project / "store")
    Runner(project / "model", project, store, "model").ask()
    entry = next(path for path in store.folder.iterdir() if path.is_dir())
    if damage == "log":
        log = entry / "rc.log"
        log.write_text(log.read_text().replace("No. of Data Rows", "No. of Data Rowz"))
    elif damage == "manifest":
        (entry / "manifest.json").write_text("{")
    else:
        (entry / "rc.raw").unlink()
    lane = Runner(project / "lane", project, store, "lane")
    text = lane.ask()
    assert "No. of Data Rows" in text
    assert list(lane.cpu_seconds) == ["rc"] and not lane.stored
    assert "damaged" in capsys.readouterr().err
    manifest = json.loads((entry / "manifest.json").read_text())
    assert set(manifest["files"]) == {"rc.log", "rc.err", "rc.raw"}


def test_a_stored_log_is_checked_like_a_fresh_one(project):
    store = Store(project / "store")
    Runner(project / "model", project, store, "model").ask()
    entry = next(path for path in store.folder.iterdir() if path.is_dir())
    manifest = json.loads((entry / "manifest.json").read_text())
    log = entry / "rc.log"
    log.write_text(log.read_text() + "Error: planted after the run\n")
    manifest["files"]["rc.log"] = spice._sha256(log)
    (entry / "manifest.json").write_text(json.dumps(manifest))
    with pytest.raises(SimulationError, match="error reported"):
        Runner(project / "lane", project, store, "lane").ask()


def test_klu_goes_before_the_control_block_and_stays_out_of_noise_decks():
    text = "title\nr1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"
    assert with_klu(text) == "title\nr1 a 0 1k\n.options klu\n.control\ntran 1p 1n\n.endc\n.end\n"
    assert with_klu("title\nr1 a 0 1k\n.end\n") == "title\nr1 a 0 1k\n.options klu\n.end\n"
    noise = "title\nr1 a 0 1k\n.control\nnoise v(a) v1 dec 10 1k 1g\n.endc\n.end\n"
    assert with_klu(noise) == noise
    assert with_klu(with_klu(text)) == with_klu(text)
    with pytest.raises(SimulationError):
        with_klu("title\nr1 a 0 1k\n")
