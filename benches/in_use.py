"""In-use bench: a part trimmed by the tester at 27 C and 1.2 V with the SAR acting, then used at the corner's
temperature and supply at the code that it stored: gain and .noise there, test mode off."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from jorna import rf  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import system  # noqa: E402  (the system bench's decks, trim and small-signal runs)

BENCH = "in_use"
TESTER_C = 27.0
TESTER_VDD = 1.2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the row's shift of the tester's vthr (at = {vthr_shift_mv = ...}): a part whose detector, replica and
    # comparator offsets together move its decision by that much
    if "SIGNOFF_VTHR_SHIFT_MV" not in os.environ:
        system.fail("no vthr_shift_mv: give it as the row does (--at vthr_shift_mv=0)", BENCH)
    shift_mv = float(os.environ["SIGNOFF_VTHR_SHIFT_MV"])
    system.prepare(folder, BENCH)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    # TRIM AT THE TESTER'S CONDITIONS, THE CORNER'S PROCESS AND PASSIVES
    tester = folder / "header_tester.spice"
    tester.write_text(system.condition_header(header, TESTER_C, TESTER_VDD, BENCH))
    vthr = system.vthr_at(TESTER_C) + shift_mv * 1e-3
    code, _, range_err = system.trim(folder, system.common_lines(tester, vthr), TESTER_VDD, BENCH)

    # IN USE: THE STORED CODE AT THE CORNER'S TEMPERATURE AND SUPPLY
    common = system.common_lines(os.environ["SIGNOFF_HEADER"], system.vthr_at(TESTER_C))
    frequency, gain, nf, _ = system.small_signal(folder, common, code, vdd, BENCH)

    print(f"vthr_mv = {vthr * 1e3:.3f}")
    print(f"stored_code = {code}")
    print(f"stored_range_err = {int(range_err)}")
    print(f"gain_2g45_db = {rf.at(frequency, gain, 2.45e9):.3f}")
    print(f"gain_6g_db = {rf.at(frequency, gain, 6e9):.3f}")
    print(f"nf_2g45_db = {nf[0]:.3f}")
    print(f"nf_6g_db = {nf[1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasurementError as error:
        system.fail(str(error), BENCH)
