"""Post step of the stability decks: the least Edwards-Sinsky mu over the codes that the deck ran, from 0.1 to
20 GHz and from 1 to 20 GHz, with the code, frequency and S12 at each worst point."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from jorna import rf  # noqa: E402


def codes_run(folder):
    """The codes whose two port files the deck wrote; the deck prints the count it ran."""
    found = sorted(int(m.group(1)) for p in Path(folder).glob("stab_code*_port1.txt")
                   if (m := re.fullmatch(r"stab_code(\d+)_port1\.txt", p.name)))
    if not found:
        raise rf.MeasurementError(f"{folder}: no stab_code*_port1.txt (the deck wrote no data)")
    return found


def main(folder, expected):
    codes = codes_run(folder)
    if len(codes) != expected:
        raise rf.MeasurementError(f"{len(codes)} codes written, {expected} expected")
    worst = {"all": None, "band": None}
    for code in codes:
        runs = []
        for port in (1, 2):
            data = rf.read_wrdata(Path(folder) / f"stab_code{code}_port{port}.txt", 4)
            runs.append((rf.complex_columns(data, 1), rf.complex_columns(data, 3)))
        freq = data[:, 0]
        network = rf.two_port(freq, runs[0], runs[1])
        rf.check_forward(network)
        mu = rf.mu(network)
        s12 = 20 * np.log10(np.abs(network.s[:, 0, 1]))
        for key, inside in (("all", freq > 0), ("band", freq >= 1e9)):
            i = int(np.argmin(np.where(inside, mu, np.inf)))
            least = rf.worst(mu[inside], "min")
            if worst[key] is None or least < worst[key][0]:
                worst[key] = (least, code, freq[i], s12[i])
    for key, name in (("all", "mu_min"), ("band", "mu_min_1to20ghz")):
        least, code, freq, s12 = worst[key]
        print(f"{name} = {least:.4f}")
        print(f"{name}_code = {code}")
        print(f"{name}_ghz = {freq / 1e9:.3f}")
        # the reverse path at that point: S12 rose with the down-bond while the load returned through it
        print(f"{name}_s12_db = {s12:.2f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), int(sys.argv[1]) if len(sys.argv) > 1 else 32)
