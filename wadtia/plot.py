"""Datasheet plots from bench raw files."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wadtia.rawfile import read_raw  # noqa: E402


def burst(raw_path, png_path):
    plot = read_raw(raw_path)[-1]
    t = np.real(plot["time"]) * 1e6
    out = np.real(plot["v(out)"])

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(t, out, color="tab:blue", linewidth=1)
    axes.set_xlim(1.8, 2.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out (V)")
    axes.set_title("100-cell burst, typical corner, extracted core", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, "made by python3 -m wadtia.plot from bench burst", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m wadtia.plot BURST_RAW PNG")
    burst(sys.argv[1], sys.argv[2])
