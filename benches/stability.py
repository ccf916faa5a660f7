"""Post step of the stability deck: the least Edwards-Sinsky mu over all 32 codes, 0.1-20 GHz and 1-20 GHz."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from jorna import rf  # noqa: E402

CODES = 32


def main(folder):
    least, where, least_band = [], [], []
    for code in range(CODES):
        runs = []
        for port in (1, 2):
            data = rf.read_wrdata(Path(folder) / f"stab_code{code}_port{port}.txt", 4)
            runs.append((rf.complex_columns(data, 1), rf.complex_columns(data, 3)))
        freq = data[:, 0]
        network = rf.two_port(freq, runs[0], runs[1])
        rf.check_forward(network)
        mu = rf.mu(network)
        least.append(rf.worst(mu, "min"))
        least_band.append(rf.worst(mu[freq >= 1e9], "min"))
        where.append(freq[int(np.argmin(mu))])
    worst_code = int(np.argmin(least))
    print(f"mu_min = {rf.worst(least, 'min'):.4f}")
    print(f"mu_min_code = {worst_code}")
    print(f"mu_min_ghz = {where[worst_code] / 1e9:.3f}")

    # Below 1 GHz both ports reflect almost fully and mu tends to 1/|S22|: the in-band figure is printed apart
    print(f"mu_min_1to20ghz = {rf.worst(least_band, 'min'):.4f}")
    print(f"mu_min_1to20ghz_code = {int(np.argmin(least_band))}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
