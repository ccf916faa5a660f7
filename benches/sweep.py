"""Post step of the sweep deck: S11 windows, and the travel and reversals of G6 - G2.45 over the 32 codes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from jorna import rf  # noqa: E402

CODES = 32


def main(folder):
    s2, s6, rel, g2, g6 = [], [], [], [], []
    for code in range(CODES):
        data = rf.read_wrdata(Path(folder) / f"sweep_code{code}.txt", 4)
        f = data[:, 0]
        vout = rf.complex_columns(data, 1)
        vin = rf.complex_columns(data, 3)
        gain = rf.gain_db(vout)
        s11 = rf.s11_db(vin)
        s2.append(rf.window_worst(f, s11, 2.35e9, 2.55e9, "max"))
        s6.append(rf.window_worst(f, s11, 5.9e9, 6.1e9, "max"))
        g2.append(rf.at(f, gain, 2.45e9))
        g6.append(rf.at(f, gain, 6e9))
        rel.append(g6[-1] - g2[-1])
    with open(Path(folder) / "sweep_gains.csv", "w") as table:
        table.write("code,g2g45_db,g6_db,s11_2g45_db,s11_6g_db\n")
        for code in range(CODES):
            table.write(f"{code},{g2[code]:.3f},{g6[code]:.3f},{s2[code]:.3f},{s6[code]:.3f}\n")
    near = [abs(g6[c + 1] - g6[c]) for c in range(CODES - 2) if min(g6[c], g6[c + 1]) <= 14 and max(g6[c], g6[c + 1]) >= 10]
    print(f"s11_2g45_db = {rf.worst(s2, 'max'):.3f}")
    print(f"s11_6g_db = {rf.worst(s6, 'max'):.3f}")
    print(f"rel_range_db = {abs(rel[0] - rel[-1]):.3f}")
    print(f"rel_reversals = {rf.reversals(rel)}")
    # tap 31 is vdd itself, so the last code alone moves G6 by several dB: the travel without it
    print(f"rel_range_0to30_db = {abs(rel[0] - rel[-2]):.3f}")
    print(f"g6_step_near_target_db = {max(near) if near else float('nan'):.3f}")
    print(f"rel_code0_db = {rel[0]:.3f}")
    print(f"rel_code31_db = {rel[-1]:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
