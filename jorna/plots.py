"""Datasheet plots from a sign-off run folder: gain against code and frequency, the trim transient, S11, noise
figure and the trim error over mismatch.

python3 -m jorna.plots [RUN] writes doc/gain_vs_code.png, doc/gain_vs_frequency.png, doc/trim.png and
doc/s11.png from RUN/spec/{sweep,system}/CORNER, and doc/noise.png and doc/trim_mismatch.png from the rows of
RUN/spec/values.csv (default RUN build/signoff/jorna). Limits are read from signoff/jorna.limits.toml.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from jorna import rf  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLORS = dict(zip(CORNERS, ("k", "b", "r", "g")))
LIMITS = ROOT / "signoff/jorna.limits.toml"
CODES = 32
WINDOWS = ((2.35e9, 2.55e9), (5.9e9, 6.1e9))   # the S11 windows that benches/sweep.py judges
SIZE = (6.6, 4.4)                               # inches at 90 dpi: about 600 x 400 pixels

# One value of a row in values.csv. where is "CORNER[ NAME=VALUE ...][ sample N][, STATISTIC of N samples]";
# sample is 0 at a corner's nominal point, and other holds the conditions and statistic ("" when there are none).
Value = namedtuple("Value", "row corner sample value netlist other")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>\w+)(?P<changes>(?: [^ =]+=[^ ]+)*)(?: sample (?P<sample>[1-9]\d*))?"
                   r"(?P<statistic>, [^,]+ of \d+ samples)?")


def corner_files(run, bench, name):
    """(corner, colour, path) for each corner whose run left the file; a missing one is said, not drawn."""
    for corner, color in COLORS.items():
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
    axis.set(xlabel="DAC code", ylabel="gain, EMF to loaded out (dB)", title=f"sweep bench, {core_netlist(run)}")
    finish(figure, axis, out, "gain_vs_code.png", 6)


def gain_vs_frequency(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, color, path in corner_files(run, "system", "ac_trim.txt"):
        data = rf.read_wrdata(path, 2)
        axis.plot(data[:, 0] / 1e9, rf.gain_db(rf.complex_columns(data, 1)), color=color, label=corner)
    axis.set(xlabel="frequency (GHz)", ylabel="gain (dB)", title=f"system bench, trimmed code, {core_netlist(run)}", ylim=(-10, 25))
    finish(figure, axis, out, "gain_vs_frequency.png", 7)


def trim(run, out, corner="tt"):
    path = run / "spec/system" / corner / "trim_logic.txt"
    data = rf.read_wrdata(path, 10)
    t = data[:, 0] * 1e9
    vdd = data[:, 1:6].max()
    code = sum((data[:, 1 + bit] > vdd / 2) * (1 << bit) for bit in range(5))
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    axes[0].plot(t, data[:, 9], label="det")
    axes[0].plot(t, data[:, 10], label="rep")
    axes[0].plot(t, data[:, 8] - data[:, 8].max() + 0.6, label="vb2 - VDD + 0.6 V")
    axes[0].set(ylabel="V", title=f"system bench, trim at 25 MHz, {corner}, {core_netlist(run)}")
    axes[0].legend(fontsize=7)
    axes[1].step(t, code, where="post")
    axes[1].set(xlabel="time (ns)", ylabel="code")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "trim.png", dpi=90)


# VALUES.CSV OF A SIGN-OFF RUN

def read_values(path):
    """Every value of a sign-off values.csv (row,where,value,unit,netlist) as Values, in file order.

    A garbled file (header, field count, a value that is not a finite
    number, another kind of where) raises MeasurementError.
    """
    values = []
    with open(path, newline="") as stream:
        lines = csv.reader(stream)
        header = next(lines, None)
        if header != VALUES_HEADER:
            raise rf.MeasurementError(f"{path}:1: header {header}, expected {VALUES_HEADER}")
        for number, fields in enumerate(lines, 2):
            if len(fields) != len(VALUES_HEADER):
                raise rf.MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            row, where, text, _, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise rf.MeasurementError(f"{path}:{number}: value {text!r} is not a number") from None
            place = WHERE.fullmatch(where)
            if not row or not netlist or not place or not math.isfinite(value):
                raise rf.MeasurementError(f"{path}:{number}: not a row, a corner (or its sample), a finite value "
                                          f"and a netlist: {','.join(fields)[:80]!r}")
            other = place["changes"] + (place["statistic"] or "")
            values.append(Value(row, place["corner"], int(place["sample"] or 0), value, netlist, other))
    return values


def run_values(run):
    """The values of RUN/spec/values.csv, or None when the run left none (said on stderr)."""
    path = run / "spec" / "values.csv"
    if path.is_file():
        return read_values(path)
    print(f"plots: {path} is missing, the plots of its rows left out", file=sys.stderr)
    return None


def row_values(values, row, samples=None):
    """{corner: [Value]} of one row at plain corners and their samples, nominal points first; a corner without the
    row is said and left out.

    samples=N also says a corner that has other than N mismatch samples of the row.
    """
    if values is None:                  # no values.csv: said once by run_values
        return {}
    found = {}
    for corner in CORNERS:
        found[corner] = sorted((v for v in values if (v.row, v.corner, v.other) == (row, corner, "")),
                               key=lambda v: v.sample)
        drawn = sum(v.sample > 0 for v in found[corner])
        if not found[corner]:
            print(f"plots: no {row} value at {corner} in values.csv, left out of the plot", file=sys.stderr)
        elif samples and drawn != samples:
            print(f"plots: {row} at {corner} has {drawn} mismatch samples, not {samples}", file=sys.stderr)
    return {corner: rows for corner, rows in found.items() if rows}


def core_netlist(run):
    """'extracted core' or 'schematic core', from the line that signoff writes above jorna_core in a run's cells
    file. values.csv says "schematic" for every row of signoff/jorna.toml while the DAC, detector and comparator
    have no drawing, so the title takes the core's netlist from the cells file instead."""
    for path in sorted((run / "spec").glob("*/*/cells.spice")):
        head = path.read_text()[:4000]
        if re.search(r"^\* jorna_core, extracted\b", head, re.M):
            return "extracted core"
        if re.search(r"^\* jorna_core$", head, re.M):
            return "schematic core"
    raise rf.MeasurementError(f"{run}: no cells file names jorna_core's netlist")


def limit(row):
    """(sense, number) of a row of the locked limits, e.g. ("max", -8.0)."""
    with open(LIMITS, "rb") as stream:
        spec = {entry["name"]: entry for entry in tomllib.load(stream)["spec"]}
    for sense in ("max", "min"):
        if sense in spec[row]:
            return sense, spec[row][sense]
    raise KeyError(f"{LIMITS}: row {row} has no limit")


def samples_of(row):
    with open(LIMITS, "rb") as stream:
        return next(entry.get("samples") for entry in tomllib.load(stream)["spec"] if entry["name"] == row)


# S11, NOISE FIGURE, TRIM OVER MISMATCH

def worst_s11(folder):
    """Frequency and the worst (highest) S11 in dB at each frequency over the 32 codes of one sweep folder."""
    freq, worst = None, None
    for code in range(CODES):
        path = folder / f"sweep_code{code}.txt"
        data = rf.read_wrdata(path, 4)
        if freq is None:
            freq, worst = data[:, 0], np.full(len(data), -np.inf)
        elif data.shape[0] != freq.size or not np.allclose(data[:, 0], freq, rtol=1e-9):
            raise rf.MeasurementError(f"{path}: its frequencies differ from those of sweep_code0.txt")
        worst = np.maximum(worst, rf.s11_db(rf.complex_columns(data, 3)))
    return freq, worst


def sweep_folders(run):
    """(corner, colour, folder) of each corner whose sweep left all 32 codes; a missing one is said, not drawn."""
    for corner, color in COLORS.items():
        folder = run / "spec" / "sweep" / corner
        missing = [code for code in range(CODES) if not (folder / f"sweep_code{code}.txt").is_file()]
        if missing:
            codes = f"{missing[:4]}{' ...' * (len(missing) > 4)}"
            print(f"plots: {folder}/sweep_code{{N}}.txt missing for codes {codes}, {corner} left out of the plot",
                  file=sys.stderr)
        else:
            yield corner, color, folder


def s11(run, out, values):
    drawn = [(corner, color, *worst_s11(folder)) for corner, color, folder in sweep_folders(run)]
    if not drawn:
        print("plots: no corner has a whole sweep, s11.png not written", file=sys.stderr)
        return
    bound = limit("s11_2g45")[1]
    figure, axis = plt.subplots(figsize=SIZE)
    for n, (low, high) in enumerate(WINDOWS):
        axis.axvspan(low / 1e9, high / 1e9, color="orange", alpha=0.25, lw=0,
                     label="judged windows" if n == 0 else None)
    for corner, color, freq, worst in drawn:
        axis.plot(freq / 1e9, worst, color=color, label=corner)
    axis.axhline(bound, color="grey", ls="--", lw=1, label=f"limit {bound:g} dB")
    axis.set(xlabel="frequency (GHz)", ylabel="S11, worst of the 32 codes (dB)", xlim=(1, 8),
             title=f"sweep bench, {core_netlist(run)}")
    finish(figure, axis, out, "s11.png", 7)


def nominal(found):
    """x positions and values of one row's nominal point (or its first sample) at each corner that has it."""
    xs = [x for x, corner in enumerate(CORNERS) if corner in found]
    return np.array(xs, dtype=float), np.array([found[CORNERS[x]][0].value for x in xs])


def noise(run, out, values):
    bands = [("nf_2g45", "2.45 GHz", "b", -0.2), ("nf_6g", "6 GHz", "r", 0.2)]
    found = {row: row_values(values, row) for row, *_ in bands}
    if not any(found.values()):
        print("plots: no noise figure in values.csv, noise.png not written", file=sys.stderr)
        return
    figure, axis = plt.subplots(figsize=SIZE)
    for row, band, color, shift in bands:
        xs, nf = nominal(found[row])
        axis.bar(xs + shift, nf, 0.36, color=color, alpha=0.6, label=band)
        for x, value in zip(xs, nf):
            axis.annotate(f"{value:.2f}", (x + shift, value), ha="center", va="bottom", fontsize=7)
        axis.axhline(limit(row)[1], color=color, ls="--", lw=1, label=f"{band} limit {limit(row)[1]:g} dB")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set(ylabel="noise figure (dB)", ylim=(0, None),
             title=f"system bench, .noise at the trimmed code, {core_netlist(run)}")
    finish(figure, axis, out, "noise.png", 7)


def trim_mismatch(run, out, values):
    samples = samples_of("model_trim")
    model = row_values(values, "model_trim", samples)
    transistors = row_values(values, "trim")
    if not model and not transistors:
        print("plots: no trim error in values.csv, trim_mismatch.png not written", file=sys.stderr)
        return
    figure, axis = plt.subplots(figsize=SIZE)
    xs, errors = [], []
    for x, corner in enumerate(CORNERS):
        points = model.get(corner, [])
        xs += list(x - 0.15 + np.linspace(-0.1, 0.1, len(points)) * (len(points) > 1))
        errors += [v.value for v in points]
    if errors:
        axis.plot(xs, errors, "o", color="b", ms=4, alpha=0.7, label=f"model, {samples} mismatch samples")
    xs, nominals = nominal(transistors)
    if nominals.size:
        axis.plot(xs + 0.2, nominals, "D", color="r", ms=6, label="transistors, nominal")
    errors += list(nominals)
    bound = limit("model_trim")[1]
    axis.axhline(bound, color="grey", ls="--", lw=1, label=f"limit {bound:g} dB")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    top = max(2.0, 1.1 * max(errors, default=0), axis.get_ylim()[1])
    axis.set(ylabel="|G6 after trim - 12 dB| (dB)", ylim=(0, top),
             title=f"model_trim (model) and system ({core_netlist(run)}) benches")
    finish(figure, axis, out, "trim_mismatch.png", 7)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/jorna"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    gain_vs_code(run, out)
    gain_vs_frequency(run, out)
    trim(run, out)
    values = run_values(run)
    s11(run, out, values)
    noise(run, out, values)
    trim_mismatch(run, out, values)


if __name__ == "__main__":
    main()
