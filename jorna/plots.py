"""Datasheet plots from a sign-off run folder: gain against code, gain against frequency, the trim transient.

python3 -m jorna.plots [RUN] writes docs/gain_vs_code.png, docs/gain_vs_frequency.png and docs/trim.png
from RUN/spec/{sweep,system}/CORNER (default build/signoff/jorna).
"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from jorna import rf  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def corner_files(run, bench, name):
    """(corner, colour, path) for each corner whose run left the file; a missing one is said, not drawn."""
    for corner, color in zip(CORNERS, ("k", "b", "r", "g")):
        path = run / "spec" / bench / corner / name
        if path.is_file():
            yield corner, color, path
        else:
            print(f"plots: {path} is missing, {corner} left out of the plot", file=sys.stderr)


def finish(figure, axis, out, name, fontsize):
    axis.grid(alpha=0.3)
    axis.legend(fontsize=fontsize, ncol=2 if fontsize < 7 else 1)
    figure.tight_layout()
    figure.savefig(out / name, dpi=90)


def gain_vs_code(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for corner, color, path in corner_files(run, "sweep", "sweep_gains.csv"):
        t = np.genfromtxt(path, delimiter=",", names=True)
        axis.plot(t["code"], t["g6_db"], "-", color=color, label=f"6 GHz, {corner}")
        axis.plot(t["code"], t["g2g45_db"], "--", color=color, label=f"2.45 GHz, {corner}")
    axis.axhline(12.0, color="grey", lw=0.8)
    axis.set(xlabel="DAC code", ylabel="gain, EMF to loaded out (dB)", title="sweep bench, schematic")
    finish(figure, axis, out, "gain_vs_code.png", 6)


def gain_vs_frequency(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, color, path in corner_files(run, "system", "ac_trim.txt"):
        data = rf.read_wrdata(path, 2)
        axis.plot(data[:, 0] / 1e9, rf.gain_db(rf.complex_columns(data, 1)), color=color, label=corner)
    axis.set(xlabel="frequency (GHz)", ylabel="gain (dB)", title="system bench, trimmed code, schematic", ylim=(-10, 25))
    finish(figure, axis, out, "gain_vs_frequency.png", 7)


def trim(run, out, corner="tt"):
    path = run / "spec/system" / corner / "trim_logic.txt"
    data = rf.read_wrdata(path, 11)
    t = data[:, 0] * 1e9
    vdd = data[:, 1:6].max()
    code = sum((data[:, 1 + bit] > vdd / 2) * (1 << bit) for bit in range(5))
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    axes[0].plot(t, data[:, 9], label="det")
    axes[0].plot(t, data[:, 10], label="rep")
    axes[0].plot(t, data[:, 8] - data[:, 8].max() + 0.6, label="vb2 - VDD + 0.6 V")
    axes[0].set(ylabel="V", title=f"system bench, trim at 25 MHz, {corner}, schematic")
    axes[0].legend(fontsize=7)
    axes[1].step(t, code, where="post")
    axes[1].set(xlabel="time (ns)", ylabel="code")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "trim.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/jorna"))
    parser.add_argument("--out", default=str(ROOT / "docs"))
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    gain_vs_code(run, out)
    gain_vs_frequency(run, out)
    trim(run, out)


if __name__ == "__main__":
    main()
