"""System bench: the on-chip trim with the SAR acting, both tones at the trimmed code, then AC and .noise there."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from jorna import rf  # noqa: E402

# TESTER PROCEDURE
CLOCK_NS = 40.0            # 25 MHz, the fastest tester clock of the procedure
# The tester's threshold follows its test temperature: the detector's step at 142 mV peak on out falls with
# temperature (86.07 mV at 27 C; 93.30 to 93.83 mV at -40 C and 79.92 to 80.27 mV at 85 C over the process and
# passive corners; detector_step bench, schematic). A fixed 27 C threshold put G6 0.45 dB high at 85 C and
# 0.55 dB low at -40 C. The law below runs through the mean step at -40, 27 and 85 C.
VTHR_27 = 0.08607         # V at 27 C
VTHR_SLOPE = -1.0697e-4   # V/K
VTHR_CURVE = 6.97e-8      # V/K^2


def vthr_at(celsius):
    """The tester procedure's vthr at its test temperature."""
    dt = celsius - 27.0
    return VTHR_27 + VTHR_SLOPE * dt + VTHR_CURVE * dt * dt


TRIM_DBM = -25.0           # 6 GHz tone during the trim
WINDOW_DBM = -35.0         # each tone of the two-tone window
TARGET_DB = 12.0           # G6 target of the trim
REFERENCE_CODE = 14        # the SAR's reset code; the trim finds 13 at tt on the package (CI, system bench)
# The clock rises at 20 + 40 k ns. Start is high from 12.5 to 52 ns, so the edge at 20 ns samples it (edge 0). A bit
# takes three clocks (det_rst with the new code, settle, strobe): strobes at edges 3, 6, 9, 12 and 15, each reading
# the comparator's decision from the falling edge before it; done rises with edge 15, at 620 ns.
START_NS = 12.0
READ_NS = 625.0            # the code, done and range_err are read here, after done rose
STOP_NS = 626.0            # the trim transient ends here
# The truncation error of the 6 GHz tone holds the step near 10 ps: a 12 ps limit rejected a third of the points,
# took longer and read G6 0.05 dB higher (system bench, tt, extracted). At 8 ps the trim tone still reads about
# 0.1 dB higher than at 4 ps (det - rep 1.2 to 1.5 mV at each strobe), which shifts the decisions by that much:
# left as it is, recorded in CI times.
MAX_STEP_PS = 8.0
# Both tones then run in their own transient from the operating point at the trimmed code with the test mode off
# (design review, R34: no bias step from a switch inside the window), at a 2 ps step limit: trap's phase error
# reads the 6 GHz tone 0.16 dB high at 8 ps, 0.05 at 4 ps, 0.012 at 2 ps against 1 ps; the window from 20 to 40 ns
# reads within 0.002 dB of one from 40 to 60 ns (CI times, section System bench).
TONES_WINDOW_NS = (20.0, 40.0)  # 49 periods at 2.45 GHz, 120 at 6 GHz
TONES_STEP_PS = 2.0

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""

COMMON = """.include {header}
.include {netlist}
.include {root}/circuit/jorna.spice
.include {root}/benches/package.spice
.include {stdcells}

* SUPPLY THROUGH THE PACKAGE; THE MIXER'S LOAD ON vss, ITS RETURN ON THE DIE
Vdd vdd_board 0 {{vdd}}
Xpackage vdd_board vdd vss jorna_package
Xjorna rfin out vdd vss d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp jorna
Rload out vss 500
Cload out vss 100f

* TESTER LINES
Vvbd vbd_t 0 {{vdd-0.1}}
Rvbd vbd_t vbd 10k
Vvbr vbr_t 0 {{vdd-0.1+{vthr}}}
Rvbr vbr_t vbr 10k
"""

TRIM = """Jorna system: trim with the SAR acting
{common}
.include {folder}/jorna_sar.spice

* The trim transient runs with trap at reltol 1e-3: gear at 1e-4 took six times as long for the same 6 GHz run.
* rshunt: 1 Tohm from every node to ground, so that the operating point converges in every mismatch sample
* (one ff_cold sample stopped there without it, with Q1 the device in trouble).
* KLU factors and solves this matrix in half the time of the default solver (the device evaluations take three
* quarters of the run either way). The AC and noise deck keeps the default solver: ngspice 45 runs no .noise
* with KLU.
.options method=trap reltol=1e-3 rshunt=1e12 klu

* RF SOURCE THROUGH 50 OHM: the trim tone
Vsrc src 0 sin(0 {a6} 6e9)
Rs src rfin 50

* CLOCK, MODE AND CONTROL FROM THE TESTER
Vclk clk_t 0 PULSE(0 {{vdd}} 20n 0.3n 0.3n {high}n {period}n)
Rclk clk_t clk 100
Vten ten_t 0 {{vdd}}
Rten ten_t ten 100
Vrst rst_t 0 PWL(0 0 10n 0 10.5n {{vdd}})
Rrst rst_t rst_n 100
Vstart start_t 0 PWL(0 0 {start}n 0 {start1}n {{vdd}} {stop}n {{vdd}} {stop1}n 0)
Rstart start_t start 100
Vload load 0 0
Vci ci 0 0
Xsar clk rst_n start cmp load ci ci ci ci ci d0 d1 d2 d3 d4 done range_err det_rst vdd vss jorna_sar_logic

.control
set wr_singlescale
* saved: what the bench reads (the code, done, range_err) and what the trim plot draws (vb2, det, rep)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(done) v(range_err) v(xjorna.vb2) v(xjorna.det) v(xjorna.rep)
tran 10p {stopall}n 0 {maxstep}p
rusage all
wrdata trim_logic.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(done) v(range_err) v(xjorna.vb2) v(xjorna.det) v(xjorna.rep)
.endc
.end
"""

# The trimmed code held on the DAC's bits by sources, the test mode off, the comparator loaded by its buffer;
# the opening of the control block (shared by the tones and the AC and noise decks).
HELD = """{codes}
Vten ten 0 0
Vrst det_rst vss 0
Vclk clk 0 0
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1

.control
set wr_singlescale
"""

TONES = """Jorna system: both tones at the trimmed code, test mode off
{common}
* The trimmed code held on the DAC's bits, the test mode off: the operating point that the part keeps after its
* trim. Both tones start at 0 from that operating point, so no bias settles from a switch inside the window.
* Trap at reltol 1e-3 as in the trim; the step limit is the bench's TONES_STEP_PS. KLU: no .noise in this deck.
.options method=trap reltol=1e-3 rshunt=1e12 klu
Vsrc src 0 sin(0 {aw} 6e9)
Vsrc2 src2 src sin(0 {aw} 2.45e9)
Rs src2 rfin 50
""" + HELD + """save v(out) v(vss)
tran 10p {stop}n 0 {maxstep}p
rusage all
wrdata tones_out.txt v(out,vss)
.endc
.end
"""

SMALL = """Jorna system: AC and noise at the trimmed and reference codes
{common}
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
""" + HELD + """op
ac lin 281 1e9 8e9
wrdata ac_trim.txt v(out,vss)
noise v(out,vss) Vs lin 2 2.45e9 6e9
setplot noise1
wrdata noise_trim.txt inoise_spectrum
{alter}
ac lin 281 1e9 8e9
wrdata ac_reference.txt v(out,vss)
.endc
.end
"""


def fail(message, bench="system"):
    print(f"{bench} bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def ngspice(folder, name, text, minutes, bench):
    """One ngspice run of a deck; its log, its CPU time in cpu_seconds.txt, and the error lines it printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        fail(f"{name} ran past {minutes} minutes", bench)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(folder / "cpu_seconds.txt", "a") as record:   # each deck's ngspice CPU time, for the CI times
        record.write(f"{name} {cpu:.1f}\n")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|fatal|timestep too small", line, re.I)]
    return result, errors


KLU_OPTION = re.compile(r"^(\.options\b.*?)\s+klu\b", re.M)


def run(folder, name, text, minutes, bench="system", klu_fallback=False):
    """Run one deck in folder with ngspice; any error, fatal line or time-out fails the bench.

    klu_fallback: where KLU's operating point fails (its gmin and source stepping meet a singular matrix at
    some codes of the slow corners, where the default solver's stepping goes through), the same deck runs
    again once with the default solver, which gives the same figures (CI times); the KLU run's log is kept
    as NAME.klu.log. Any other failure, or a failure of the second run, fails the bench."""
    result, errors = ngspice(folder, name, text, minutes, bench)
    failed = result.returncode != 0 or errors
    if failed and klu_fallback and KLU_OPTION.search(text) and any(
            "operating point could not be simulated" in line for line in errors):
        (folder / f"{name}.log").rename(folder / f"{name}.klu.log")
        print(f"{name}: KLU's operating point failed; the deck runs again with the default solver", file=sys.stderr)
        result, errors = ngspice(folder, name, KLU_OPTION.sub(r"\1", text), minutes, bench)
        failed = result.returncode != 0 or errors
    if failed:
        fail(f"{name}: ngspice exit {result.returncode}; {'; '.join(errors[:3])}", bench)
    return result.stdout


def code_sources(code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"Vd{bit} d{bit}_s vss {level}\nRd{bit} d{bit}_s d{bit} 100")
    return "\n".join(lines)


def code_alters(code, vdd):
    return "\n".join(f"alter Vd{bit} dc = {vdd if (code >> bit) & 1 else 0.0}" for bit in range(5))


def prepare(folder, bench="system"):
    """The run folder's .spiceinit and the SAR's netlist with the project's path."""
    sar_module = ROOT / "build/rtl/jorna_sar_cosim.vvp"
    if not sar_module.is_file():
        fail(f"{sar_module} is missing: run make -C rtl", bench)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT / "libs.tech/ngspice/osdi"))
    (folder / "jorna_sar.spice").write_text((ROOT / "circuit/jorna_sar.spice").read_text().replace("$ROOT", str(ROOT)))


def common_lines(header, vthr):
    """The decks' head: the run's header and netlist, the IP on the package and the tester's lines."""
    return COMMON.format(header=header, netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, stdcells=STDCELLS, vthr=vthr)


def condition_header(text, celsius, vdd, bench="system"):
    """A run's header with its temperature and supply replaced; process and passive corners are kept."""
    lines = {r"^\.temp\s+\S+\s*$": f".temp {celsius}", r"^\.param\s+vdd\s*=\s*\S+\s*$": f".param vdd={vdd}"}
    for pattern, line in lines.items():
        text, count = re.subn(pattern, line, text, flags=re.M | re.I)
        if count != 1:
            fail(f"the header holds {count} lines matching {pattern!r}, expected 1", bench)
    return text


def trim(folder, common, vdd, bench="system"):
    """The SAR's search under the trim tone; the code, done and range_err that it leaves (done must rise)."""
    # klu_fallback on the trim, as on the model benches: KLU's operating point of the trim deck has stopped at a
    # singular matrix at an rppd's internal node of the DAC (ss_cold, a mismatch sample of the former string,
    # and the nominal part on a first cut of the present one) where the default solver's goes on.
    run(folder, "trim", TRIM.format(common=common, folder=folder, a6=rf.dbm_to_peak_emf(TRIM_DBM), period=CLOCK_NS,
                                    high=CLOCK_NS / 2 - 0.3, start=START_NS, start1=START_NS + 0.5,
                                    stop=START_NS + CLOCK_NS, stop1=START_NS + CLOCK_NS + 0.5, stopall=STOP_NS,
                                    maxstep=MAX_STEP_PS), minutes=80, bench=bench, klu_fallback=True)
    logic = rf.read_wrdata(folder / "trim_logic.txt", 10)
    row = np.searchsorted(logic[:, 0], READ_NS * 1e-9)
    bits = [logic[row, 1 + bit] > vdd / 2 for bit in range(5)]
    code = sum(1 << bit for bit, high in enumerate(bits) if high)
    done = logic[row, 6] > vdd / 2
    range_err = logic[row, 7] > vdd / 2
    if not done:
        fail(f"done did not rise by {READ_NS} ns", bench)
    return code, done, range_err


def small_signal(folder, common, code, vdd, bench="system"):
    """AC and .noise with the code held and the test mode off, and AC at the reference code: gain (dB) against
    frequency at the code, the noise figures at 2.45 and 6 GHz, G6 at the reference code."""
    run(folder, "small", SMALL.format(common=common, codes=code_sources(code, vdd),
                                      alter=code_alters(REFERENCE_CODE, vdd)), minutes=10, bench=bench)
    ac = rf.read_wrdata(folder / "ac_trim.txt", 2)
    noise = rf.read_wrdata(folder / "noise_trim.txt", 1)
    reference = rf.read_wrdata(folder / "ac_reference.txt", 2)
    g6_reference = rf.at(reference[:, 0], rf.gain_db(rf.complex_columns(reference, 1)), 6e9)
    return ac[:, 0], rf.gain_db(rf.complex_columns(ac, 1)), rf.noise_figure_db(noise[:, 1]), g6_reference


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    prepare(folder)
    common = common_lines(os.environ["SIGNOFF_HEADER"], vthr_at(float(os.environ["SIGNOFF_TEMP"])))

    # TRIM
    code, done, range_err = trim(folder, common, vdd)

    # BOTH TONES AT THE TRIMMED CODE
    aw = rf.dbm_to_peak_emf(WINDOW_DBM)
    run(folder, "tones", TONES.format(common=common, aw=aw, codes=code_sources(code, vdd),
                                      stop=TONES_WINDOW_NS[1] + 0.5, maxstep=TONES_STEP_PS), minutes=20,
        klu_fallback=True)
    out = rf.read_wrdata(folder / "tones_out.txt", 1)
    start, stop = (x * 1e-9 for x in TONES_WINDOW_NS)
    tone = {f: rf.tone_amplitude(out[:, 0], out[:, 1], f, start, stop, cubic=True) for f in (2.45e9, 6e9)}
    concurrent = {f: rf.gain_db(tone[f], aw) for f in tone}

    # AC AND NOISE AT THE TRIMMED CODE, AC AT THE REFERENCE CODE
    frequency, gain, nf, g6_reference = small_signal(folder, common, code, vdd)
    g6 = rf.at(frequency, gain, 6e9)

    print(f"trim_code = {code}")
    print(f"trim_done = {int(done)}")
    print(f"trim_range_err = {int(range_err)}")
    print(f"concurrent_2g45_db = {concurrent[2.45e9]:.3f}")
    print(f"concurrent_6g_db = {concurrent[6e9]:.3f}")
    print(f"concurrent_gain_db = {min(concurrent.values()):.3f}")
    print(f"gain_2g45_db = {rf.at(frequency, gain, 2.45e9):.3f}")
    print(f"gain_6g_db = {g6:.3f}")
    print(f"nf_2g45_db = {nf[0]:.3f}")
    print(f"nf_6g_db = {nf[1]:.3f}")
    print(f"trim_error_db = {abs(g6 - TARGET_DB):.3f}")
    print(f"g6_untrimmed_db = {g6_reference:.3f}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasurementError as error:
        fail(str(error))
