import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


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
