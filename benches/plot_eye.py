import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the slicer-input eye folded by the lane bench")
    parser.add_argument("--eye", type=Path, default=ROOT / "build" / "signoff" / "overtia.sim.lane" / "spec" / "lane" / "tt" / "eye.npz")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "eye_tt.png")
    arguments = parser.parse_args(argv)

    if not arguments.eye.is_file():
        print(f"eye plot failed: {arguments.eye} not found, run benches/lane.py first", file=sys.stderr)
        return 1
    data = np.load(arguments.eye)
    traces = data["traces"]
    if traces.ndim != 2 or not len(traces):
        print(f"eye plot failed: {arguments.eye} holds no traces", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(data["trace_time"] * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.4)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"Schematic transistor simulation at {data['corner']}, mismatch seed 1, "
                   f"{int(data['bits'])} bits", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    # an adaptive palette keeps the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("P", palette=Image.ADAPTIVE, colors=32).save(arguments.output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
