"""Model trim bench: the SAR's search on the model of this sample, with its detector and comparator offsets.

The SAR's decision at a code is static (det - rep of the model under the trim tone at that code), so the search
runs as the SAR does, one code at a time: the fit takes the codes of its input network, then each code that the
search tries, and the code it ends on, are fitted and simulated alone."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from jorna import model, rf  # noqa: E402
from model import (INPUT_CODES, OSDI, SETTLE_NS, code_card_name, fit, fit_codes, level, model_gains,  # noqa: E402
                   model_instances, run)
from system import REFERENCE_CODE, STDCELLS, TARGET_DB, TRIM_DBM, vthr_at  # noqa: E402

# Slow ramp of det - rep through the comparator's trip point, 0.25 mV a clock at 25 MHz
COMPARATOR = """Jorna model trim: comparator offset at the detector's levels
.include {header}
.include {netlist}
.include {stdcells}
.options rshunt=1e12
Vsup vdd 0 {{vdd}}
Vbias vbias 0 {{vdd}}

* PTAT BIAS, SOURCED BY A PMOS MIRROR AS IN THE BIAS BLOCK
Bptat pgate 0 I=10u*(temper+273.15)/300.15
XPd pgate pgate vbias vbias sg13_lv_pmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XPo iptat_det pgate vbias vbias sg13_lv_pmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* TESTER LINES: vbd ramps through vbr
Vbr vbr_force 0 {{vdd-0.1}}
Rbr vbr_force vbr 10k
Vbd vbd_mid 0 {{vdd-0.1}}
Vramp vbd_force vbd_mid pwl(0 -8m 100n -8m 2660n 8m)
Rbd vbd_force vbd 10k

Vten ten_drive 0 {{vdd}}
Rten ten_drive ten 100
Rrst det_rst 0 100
Vclk clk_drive 0 pulse({{vdd}} 0 20n 0.3n 0.3n 19.7n 40n)
Rclk clk_drive clk 100
Rsf sfo 0 40
Cout sfo out 2p
Rmix out 0 500
Cmix out 0 100f
X1 out det rep vbd vbr ten det_rst iptat_det vdd 0 jorna_detector
X2 det rep clk ten cmp vdd 0 jorna_comparator
Xload cmp_buf cmp vdd 0 sg13g2_buf_1

.control
set wr_singlescale
save v(det) v(rep) v(cmp)
tran 20p 2700n 0 1n
wrdata comparator.txt v(det) v(rep) v(cmp)
.endc
.end
"""

CLOCK_FALL_NS = 20.15   # the comparator decides on clk falling (its evaluate phase)
CLOCK_NS = 40.0


def comparator_offset(data, vdd):
    """det - rep just before the first deciding edge after which cmp is high."""
    time, det, rep, cmp = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    high = np.nonzero(cmp > vdd / 2)[0]
    rising = [row for row in high if row > 0 and cmp[row - 1] <= vdd / 2 and time[row] > 150e-9]
    if not rising:
        raise rf.MeasurementError("the comparator never decided det > rep on the ramp")
    when = time[rising[0]]
    edge = CLOCK_FALL_NS * 1e-9 + np.floor((when - CLOCK_FALL_NS * 1e-9) / (CLOCK_NS * 1e-9)) * CLOCK_NS * 1e-9
    sample = edge - 0.5e-9
    if when - edge > 10e-9:
        raise rf.MeasurementError(f"cmp rose {1e9 * (when - edge):.1f} ns after its clock edge")
    return float(np.interp(sample, time, det) - np.interp(sample, time, rep))


def search(decide):
    """The SAR's search (rtl/jorna_sar.sv): MSB first, keep a bit when cmp = 1; the code and range_err.

    decide(code) is the comparator's decision with the trial code applied."""
    code = 0b10000
    for bit in range(4, -1, -1):
        trial = 1 << bit
        cmp = decide(code)
        decided = code if cmp else code & ~trial
        code = decided | (trial >> 1) if bit else decided
    return code, (code == 31 and cmp) or (code == 0 and not cmp)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vthr = vthr_at(float(os.environ["SIGNOFF_TEMP"]))
    if not OSDI.is_file():
        raise rf.MeasurementError(f"{OSDI} is missing: run make model")
    # the codes of the input network's fit, and 16, where every search starts
    cards, quality = fit(folder, os.environ, sorted(set(INPUT_CODES) | {16}), "model_trim")

    # OFFSETS OF THIS SAMPLE: replica against detector (from the fit's detector run), comparator on its ramp
    run(folder, "comparator", COMPARATOR.format(header=os.environ["SIGNOFF_HEADER"],
                                                netlist=os.environ["SIGNOFF_NETLIST"], stdcells=STDCELLS),
        10, "model_trim")
    cmp_offset = comparator_offset(rf.read_wrdata(folder / "comparator.txt", 3), vdd)
    detector_offset = quality["detector_offset"]
    voff = cmp_offset - detector_offset

    # THE SAR'S SEARCH UNDER THE TRIM TONE, ONE TRIAL CODE AT A TIME
    emf = rf.dbm_to_peak_emf(TRIM_DBM)

    def decide(code):
        if code not in cards:
            fit_codes(folder, os.environ, cards, [code], f"fit_split_{code}", "model_trim")
        name = f"model_trim_{code}"
        run(folder, name, TRIM.format(card=model.card(code_card_name(code), dict(cards[code], vthr=vthr, voff=voff)),
                                      instances=model_instances([("t", code_card_name(code),
                                                                  f"dc 0 sin(0 {emf} 6e9)")]),
                                      stop=SETTLE_NS[1], name=name), 10, "model_trim")
        data = rf.read_wrdata(folder / f"{name}.txt", 2)
        return level(data, 1) > level(data, 2)

    code, range_err = search(decide)
    if code not in cards:
        fit_codes(folder, os.environ, cards, [code], f"fit_split_{code}", "model_trim")
    gains = model_gains(folder, cards, sorted({code, REFERENCE_CODE}), "model_trim")
    g6 = gains[code][1]

    print(f"model_trim_code = {code}")
    print(f"model_trim_range_err = {int(range_err)}")
    print(f"model_trim_detector_offset_mv = {detector_offset * 1e3:.3f}")
    print(f"model_trim_comparator_offset_mv = {cmp_offset * 1e3:.3f}")
    print(f"model_trim_g6_db = {g6:.3f}")
    print(f"trim_error_db = {abs(g6 - TARGET_DB):.3f}")
    print(f"g6_untrimmed_db = {gains[REFERENCE_CODE][1]:.3f}")


TRIM = """Jorna model trim: the -25 dBm 6 GHz tone at one code
{card}
{instances}
.options method=trap reltol=1e-4
.control
set wr_singlescale
save v(det_t) v(rep_t)
tran 2p {stop}n 0 4p
wrdata {name}.txt v(det_t) v(rep_t)
.endc
.end
"""


if __name__ == "__main__":
    try:
        main()
    except (rf.MeasurementError, model.FitError) as error:
        print(f"model_trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
