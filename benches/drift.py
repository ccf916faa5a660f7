"""Drift bench: G6 over temperature and supply at the code trimmed at 27 C and reloaded through load/code_in.

The SAR's reset code is 14, so the reload test loads 17 first (every bit the other way) and then 14.
"""

import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from jorna import rf  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import system  # noqa: E402  (the system bench's deck head, runner, code sources and tester figures)

STORED_CODE = system.REFERENCE_CODE    # the code that the trim found at tt, 27 C, before the package (13 on it)
OTHER_CODE = STORED_CODE ^ 0b11111     # loaded first, so that every bit must change for the stored code
TEMPS_C = (-40, 27, 85)
VDDS_V = (1.08, 1.2, 1.32)
TESTER_C = 27.0

# RELOAD TRANSIENT: clock rising edges at 20 + 40 k ns (25 MHz); each load is high over one rising edge
FIRST_LOAD_NS = (45.0, 75.0)       # edge at 60 ns takes OTHER_CODE
CODE_IN_SWITCH_NS = 165.0          # code_in turns to STORED_CODE
SECOND_LOAD_NS = (205.0, 235.0)    # edge at 220 ns takes STORED_CODE
OTHER_SAMPLE_NS = 200.0            # bits and vb2 at OTHER_CODE, 140 ns after its load
STOP_NS = 380.0                    # 160 ns (four clocks) after the second load
STORED_SAMPLE_NS = 375.0
VB2_TOLERANCE = 0.01               # vb2 within 1% of a mean code step of its static value (the DAC's own figure)

RELOAD = """Jorna drift: the stored code reloaded through load/code_in after reset, test mode off
{common}
.include {folder}/jorna_sar.spice

* RF INPUT AT REST
Rs rfin 0 50

* CLOCK, RESET AND RELOAD FROM THE SYSTEM AT POWER-UP
Vclk clk_t 0 PULSE(0 {{vdd}} 20n 0.3n 0.3n {high}n {period}n)
Rclk clk_t clk 100
Vten ten 0 0
Vrst rst_t 0 PWL(0 0 10n 0 10.5n {{vdd}})
Rrst rst_t rst_n 100
Vstart start 0 0
Vld load_t 0 PWL(0 0 {l1}n 0 {l1r}n {{vdd}} {l2}n {{vdd}} {l2r}n 0 {l3}n 0 {l3r}n {{vdd}} {l4}n {{vdd}} {l4r}n 0)
Rld load_t load 100
{code_in}
Xsar clk rst_n start cmp load ci0 ci1 ci2 ci3 ci4 d0 d1 d2 d3 d4 done range_err det_rst vdd vss jorna_sar_logic

.control
set wr_singlescale
save v(d0) v(d1) v(d2) v(d3) v(d4) v(done) v(range_err) v(xjorna.vb2)
tran 0.1n {stop}n
wrdata reload.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(done) v(range_err) v(xjorna.vb2)
.endc
.end
"""

SMALL = """Jorna drift: G6 at code {code}, {celsius} C, {vdd} V
{common}
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
{codes}
Vten ten 0 0
Vrst det_rst 0 0
Vclk clk 0 0
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1

.control
set wr_singlescale
op
let vb2_static = v(xjorna.vb2)
echo "vb2_static = $&vb2_static"
ac lin 21 5.9e9 6.1e9
wrdata ac_{tag}.txt v(out,vss)
.endc
.end
"""


def tag(celsius, vdd):
    """m40c_1p08v: the condition as it stands in a figure's name."""
    return f"{'m' if celsius < 0 else ''}{abs(celsius)}c_{vdd:.2f}v".replace(".", "p")


def code_in_sources(vdd):
    """code_in: OTHER_CODE, then STORED_CODE from CODE_IN_SWITCH_NS."""
    lines = []
    for bit in range(5):
        first = vdd if (OTHER_CODE >> bit) & 1 else 0.0
        second = vdd if (STORED_CODE >> bit) & 1 else 0.0
        lines.append(f"Vci{bit} ci{bit} 0 PWL(0 {first} {CODE_IN_SWITCH_NS}n {first} "
                     f"{CODE_IN_SWITCH_NS + 0.5}n {second})")
    return "\n".join(lines)


def sample(logic, time_ns, vdd):
    """Code, done, range_err and vb2 of the reload transient at one time."""
    row = min(int(np.searchsorted(logic[:, 0], time_ns * 1e-9)), len(logic) - 1)
    code = sum(1 << bit for bit in range(5) if logic[row, 1 + bit] > vdd / 2)
    return code, logic[row, 6] > vdd / 2, logic[row, 7] > vdd / 2, logic[row, 8]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    system.prepare(folder, "drift")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    def common(header_path):
        # test mode is off in every run, so vthr is the tester's at 27 C and reaches nothing
        return system.common_lines(header_path, system.vthr_at(TESTER_C))

    # G6 AT THE STORED CODE, BITS HELD BY STATIC SOURCES
    g6, vb2_static = {}, {}
    for celsius, vdd in itertools.product(TEMPS_C, VDDS_V):
        name = tag(celsius, vdd)
        path = folder / f"header_{name}.spice"
        path.write_text(system.condition_header(header, celsius, vdd, "drift"))
        log = system.run(folder, f"ac_{name}",
                         SMALL.format(code=STORED_CODE, celsius=celsius, vdd=vdd, common=common(path),
                                      codes=system.code_sources(STORED_CODE, vdd), tag=name),
                         minutes=10, bench="drift")
        found = re.search(r"^vb2_static = (\S+)", log, re.M)
        if not found:
            system.fail(f"ac_{name}: no vb2 from the operating point", "drift")
        vb2_static[celsius, vdd] = float(found.group(1))
        ac = rf.read_wrdata(folder / f"ac_{name}.txt", 2)
        g6[celsius, vdd] = rf.at(ac[:, 0], rf.gain_db(rf.complex_columns(ac, 1)), 6e9)

    # RELOAD WITH THE SAR AT THE RUN'S CORNER
    corner = next(((t, v) for t, v in vb2_static if t == corner_temp and abs(v - corner_vdd) < 1e-6), None)
    if corner is None:
        system.fail(f"the run's corner ({corner_temp:g} C, {corner_vdd:g} V) is not on the grid", "drift")
    system.run(folder, "reload",
               RELOAD.format(common=common(os.environ["SIGNOFF_HEADER"]), folder=folder,
                             period=system.CLOCK_NS, high=system.CLOCK_NS / 2 - 0.3,
                             l1=FIRST_LOAD_NS[0], l1r=FIRST_LOAD_NS[0] + 0.5, l2=FIRST_LOAD_NS[1],
                             l2r=FIRST_LOAD_NS[1] + 0.5, l3=SECOND_LOAD_NS[0], l3r=SECOND_LOAD_NS[0] + 0.5,
                             l4=SECOND_LOAD_NS[1], l4r=SECOND_LOAD_NS[1] + 0.5,
                             code_in=code_in_sources(corner_vdd), stop=STOP_NS),
               minutes=20, bench="drift")
    logic = rf.read_wrdata(folder / "reload.txt", 8)
    if logic[-1, 0] < STOP_NS * 1e-9 * 0.999:
        system.fail(f"the reload transient stopped at {logic[-1, 0] * 1e9:.1f} ns", "drift")
    other, _, _, vb2_other = sample(logic, OTHER_SAMPLE_NS, corner_vdd)
    code, done, range_err, vb2_reloaded = sample(logic, STORED_SAMPLE_NS, corner_vdd)
    if other != OTHER_CODE:
        system.fail(f"after the first load d0..d4 carry {other}, not {OTHER_CODE}", "drift")
    if code != STORED_CODE or done or range_err:
        system.fail(f"after the reload d0..d4 carry {code} (done {int(done)}, range_err {int(range_err)}), "
                    f"not {STORED_CODE}", "drift")
    step = abs(vb2_other - vb2_reloaded) / abs(OTHER_CODE - STORED_CODE)
    vb2_error = abs(vb2_reloaded - vb2_static[corner])
    if vb2_error > VB2_TOLERANCE * step:
        system.fail(f"vb2 after the reload is {vb2_error * 1e3:.3f} mV from its static value, more than 1% of a "
                    f"code step ({step * 1e3:.2f} mV)", "drift")

    # TABLE
    print(f"drift_reload_code = {code}")
    print(f"drift_reload_vb2_error_mv = {vb2_error * 1e3:.3f}")
    for celsius, vdd in itertools.product(TEMPS_C, VDDS_V):
        print(f"drift_g6_{tag(celsius, vdd)}_db = {g6[celsius, vdd]:.3f}")
    deviation = {key: abs(value - system.TARGET_DB) for key, value in g6.items()}
    worst = max(deviation, key=deviation.get)
    print(f"drift_worst_dev_db = {deviation[worst]:.3f}")
    print(f"drift_worst_dev_temp_c = {worst[0]}")
    print(f"drift_worst_dev_vdd_v = {worst[1]}")
    print(f"drift_span_db = {max(g6.values()) - min(g6.values()):.3f}")
    # the drift proper, apart from the code step of the trim: from G6 at the tester's 27 C and the nominal supply
    print(f"drift_worst_change_db = {max(abs(value - g6[corner]) for value in g6.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasurementError as error:
        system.fail(str(error), "drift")
