import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from overtia import channel  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the victim S21 of the interposer bench model")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "channel_loss.png")
    arguments = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="channel_plot_") as folder:
        try:
            freq, s21 = channel.sweep_s21(folder, "plot", channel.model_lines(), 401, 20e9)
        except channel.ChannelCheckError as error:
            print(f"channel plot failed: {error}", file=sys.stderr)
            return 1

    gain = 20 * np.log10(np.abs(s21))
    marker = np.argmin(np.abs(freq - 8e9))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq / 1e9, gain, color="tab:blue")
    axes.plot(freq[marker] / 1e9, gain[marker], "o", color="tab:red")
    axes.annotate(f"{-gain[marker]:.2f} dB loss at 8 GHz", (freq[marker] / 1e9, gain[marker]),
                  xytext=(10, 10), textcoords="offset points")
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Interposer bench model, 3 mm victim, 50 ohm ports")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"loss_8g_db = {-gain[marker]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
