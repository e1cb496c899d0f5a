import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench(name, folder="benches"):
    # bench scripts are run as files, so tests load them by path
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))


@pytest.fixture
def ngspice(tmp_path):
    def run(deck, name="deck", osdi=False):
        init = tmp_path / "init"
        init.mkdir(exist_ok=True)
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        if osdi:
            lines.append(f"osdi {PDK_ROOT / 'asap7/models/osdi/bsimcmg.osdi'}")
        (init / ".spiceinit").write_text("\n".join(lines) + "\n")
        (tmp_path / f"{name}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True,
                                text=True, env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
        return result.stdout + result.stderr, result.returncode

    return run
