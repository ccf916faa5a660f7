"""Sweep bench: runs benches/sweep.sp on this run's netlists, then reads S11's windows and the travel and
reversals of G6 - G2.45 over the 32 codes.

The deck is run from here, not as a plain deck bench, so that it gets the model benches' fallback: where
KLU's operating point fails (a singular matrix at an rppd's internal node of the DAC in some mismatch
samples), the same deck runs once more with the default solver."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from jorna import rf  # noqa: E402
from system import KIT, SPICEINIT, STDCELLS, fail, run  # noqa: E402

CODES = 32
DECK = ROOT / "benches/sweep.sp"
# the deck's own includes, which a plain run from the project's root reads
INCLUDES = ".include circuit/jorna.spice\n.include benches/package.spice\n"


def simulate(folder):
    """The sweep deck with this run's corner header, cells and the kit's standard cells."""
    text = DECK.read_text()
    if INCLUDES not in text:
        fail("benches/sweep.sp no longer starts with the includes that this bench replaces", "sweep")
    head = (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/circuit/jorna.spice\n.include {ROOT}/benches/package.spice\n.include {STDCELLS}\n")
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT / "libs.tech/ngspice/osdi"))
    out = run(folder, "sweep", text.replace(INCLUDES, head), 30, "sweep", klu_fallback=True)
    if not re.search(r"sweep_last_code = 31\b", out):
        fail("the sweep deck did not reach code 31", "sweep")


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
    here = Path(os.environ["SIGNOFF_DIR"])
    simulate(here)
    main(here)
