"""Model bench: fit the Verilog-A model from block runs at this corner and hold it to the transistors."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from jorna import model, rf  # noqa: E402
from system import KIT, REFERENCE_CODE, SPICEINIT, STDCELLS, TRIM_DBM, code_sources, run, vthr_at  # noqa: E402

OSDI = ROOT / "build/model/jorna_lna.osdi"
CODES = range(32)
FIT_AC = "ac lin 16 1.74e9 7.065e9"     # 0.355 GHz steps through 2.45 and 6 GHz
INPUT_CODES = (0, 7, 14, 21, 28, 31)    # the codes whose EMF runs fit the input network
# lin 3 rather than lin 2, which gives ngspice's first point alone: 2.45, 4.225 and 6 GHz
BANDS_AC = "ac lin 3 2.45e9 6e9"
# V peak on tank_p: small signal, and the drive whose compression fits the follower's clipping (0.35 V; the
# trim tone puts 0.22 V there, 142 mV on out)
FOLLOWER_DRIVE = (0.05, 0.35)
DETECTOR_DRIVE = (0.10, 0.142, 0.20)     # V peak on out
SETTLE_NS = (30.0, 40.0)                 # window after the tone starts
P1DB_DBM = np.arange(-40.0, -4.0, 1.0)

# The code's bits from $code inside a control loop, onto the code sources of system.code_sources
SET_CODE = """ let b4 = floor($code / 16)
 let b3 = floor(($code - 16*b4) / 8)
 let b2 = floor(($code - 16*b4 - 8*b3) / 4)
 let b1 = floor(($code - 16*b4 - 8*b3 - 4*b2) / 2)
 let b0 = $code - 16*b4 - 8*b3 - 4*b2 - 2*b1
 alter Vd4 dc = b4 * $vv
 alter Vd3 dc = b3 * $vv
 alter Vd2 dc = b2 * $vv
 alter Vd1 dc = b1 * $vv
 alter Vd0 dc = b0 * $vv"""

# Test mode off, the clocked lines still, the tester's lines at rest
TESTER_IDLE = """Vten ten 0 0
Vrst det_rst vss 0
Vclk clk 0 0
Vvbd vbd_t 0 {vdd-0.1}
Rvbd vbd_t vbd 10k
Vvbr vbr_t 0 {vdd-0.1}
Rvbr vbr_t vbr 10k"""

HEAD = """.include {header}
.include {netlist}
.include {folder}/probe.spice
.include {root}/circuit/jorna.spice
.include {root}/benches/package.spice
.include {stdcells}
"""

# The IP around the probed core, as circuit/jorna.spice wires it, with the supply and the mixer's load on vss
FIXTURE = """Vdd vdd_board 0 {{vdd}}
Xpackage vdd_board vdd vss jorna_package
Xcore rfin lb b_q1 e_core tank_p tank_s out vb2 iptat_dac iptat_det vdd vss x jorna_core_probe
Vie e_core e_q1 0
Xpad_rfin rfin vss jorna_pad
Xdac d0 d1 d2 d3 d4 vb2 iptat_dac vdd vss jorna_dac
Xdetector out det rep vbd vbr ten det_rst iptat_det vdd vss jorna_detector
Xcomparator det rep clk ten cmp vdd vss jorna_comparator
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1
Xwiring b b_q1 e e_q1 jorna_wiring
Rload out vss 500
Cload out vss 100f
{codes}
{tester_idle}
"""

SPLIT = """Jorna model fit: input, split at x, tank node loads and follower, at every code, tank nodes held
{head}
{fixture}
* rshunt: 1 Tohm from every node to ground, so that the operating point converges in every mismatch sample
* KLU: the extracted core's matrix (about 4800 equations) factors in a third of the time (CI times); no .noise here;
* where its operating point fails, the bench runs the deck again with the default solver
.options rshunt=1e12 klu
Vs src 0 dc 0 ac 0
Rs src rfin 50
Xcoils rfin lb b e tank_pc tank_sc vdd vss jorna_coils
Vtp tank_p vdd 0 ac 0
Vts tank_s vdd 0 ac 0
* x is read and fed against vdd, where the cascodes' gates and the held tank nodes sit: against the board's
* ground, the supply's own swing through the package would stand in the cascodes' drive
Ix vdd x dc 0 ac 0
* vss driven against vdd (a current from vdd into vss): the cascodes' bulk and the tank nodes' and x's loads to vss
Ivss vdd vss dc 0 ac 0

.control
set wr_singlescale
save vtp#branch vts#branch vie#branch v(x) v(vdd) v(out) v(vss) v(rfin)
{operating_point}
set vv = {vdd}
foreach code {codes}
{set_code}
 alter ix acmag = 1
 {fit_ac}
 wrdata fit_split_{{$code}}.txt vtp#branch vts#branch v(x,vdd) v(vss,vdd)
 alter ix acmag = 0
 alter vtp acmag = 1
 {fit_ac}
 wrdata fit_primary_{{$code}}.txt vtp#branch vts#branch v(x,vdd) v(out,vss)
 alter vtp acmag = 0
 alter vts acmag = 1
 {fit_ac}
 wrdata fit_secondary_{{$code}}.txt vtp#branch vts#branch v(x,vdd)
 alter vts acmag = 0
 destroy all
end
{input_runs}
.endc
.end
"""

# Q1's bias at the reference code, for the input network's fit
SPLIT_OP = """op
let collector = -i(vtp) - i(vts)
echo "fit_ic = $&collector"
echo "fit_ie = $&i(vie)\""""

# The EMF runs that fit the input network
SPLIT_INPUT = """alter vs acmag = 1
foreach code {input_codes}
{set_code}
 {fit_ac}
 wrdata fit_input_{{$code}}.txt vtp#branch vts#branch v(rfin) v(x,vdd) v(vss,vdd)
 alter vs acmag = 0
 alter ivss acmag = 1
 {fit_ac}
 wrdata fit_ground_{{$code}}.txt vtp#branch vts#branch v(x,vdd) v(vss,vdd)
 alter ivss acmag = 0
 alter vs acmag = 1
 destroy all
end"""

FOLLOWER = """Jorna model fit: follower drive on tank_p
{head}
{fixture}
* rshunt: 1 Tohm from every node to ground, so that the operating point converges in every mismatch sample
* KLU: the extracted core's matrix (about 4800 equations) factors in a third of the time (CI times); no .noise here;
* where its operating point fails, the bench runs the deck again with the default solver
.options rshunt=1e12 klu
Rs rfin 0 50
Xcoils rfin lb b e tank_pc tank_sc vdd vss jorna_coils
Vtp tank_p vdd 0 sin(0 0.1 6e9)
Vts tank_s vdd 0

.control
set wr_singlescale
save v(out) v(vss)
{runs}
.endc
.end
"""

DETECTOR = """Jorna model fit: detector conversion on out
.include {header}
.include {netlist}
.include {stdcells}
Vsup vdd 0 {{vdd}}
Vbias vbias 0 {{vdd}}
Vbd vbd_force 0 {{vdd-0.1}}
Rbd vbd_force vbd 10k
Vbr vbr_force 0 {{vdd-0.1}}
Rbr vbr_force vbr 10k

* PTAT BIAS, SOURCED BY A PMOS MIRROR AS IN THE BIAS BLOCK
Bptat pgate 0 I=10u*(temper+273.15)/300.15
XPd pgate pgate vbias vbias sg13_lv_pmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XPo iptat_det pgate vbias vbias sg13_lv_pmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

Vten ten_drive 0 {{vdd}}
Rten ten_drive ten 100
Rrst det_rst 0 100
* clk high holds the comparator in reset: from clk low its first decision at about 13 ns kicked det and rep
* through the input pair, still 0.1 mV from settled in the 30 to 40 ns window
Vclk clk 0 {{vdd}}
Vout out 0 dc 0 ac 1 sin(0 0 6e9)
X1 out det rep vbd vbr ten det_rst iptat_det vdd 0 jorna_detector
X2 det rep clk ten cmp vdd 0 jorna_comparator
Xload cmp_buf cmp vdd 0 sg13g2_buf_1

.control
set wr_singlescale
ac lin 1 6e9 6e9
let cdin = imag(-vout#branch) / (2 * pi * 6e9)
echo "fit_cdin = $&cdin"
save v(det) v(rep)
{runs}
.endc
.end
"""

CIRCUIT_AC = """Jorna model bench: the transistors at every code
{head}
Vdd vdd_board 0 {{vdd}}
Xpackage vdd_board vdd vss jorna_package
Vs src 0 dc 0 ac 1
Rs src rfin 50
Xjorna rfin out vdd vss d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp jorna
Rload out vss 500
Cload out vss 100f
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1
{codes}
{tester_idle}
* KLU: the extracted core's matrix (about 4800 equations) factors in a third of the time (CI times); no .noise here;
* where its operating point fails, the bench runs the deck again with the default solver
.options klu

.control
set wr_singlescale
save v(out) v(vss)
set vv = {vdd}
foreach code {all_codes}
{set_code}
 {bands_ac}
 wrdata circuit_ac_{{$code}}.txt v(out,vss)
 destroy all
end
.endc
.end
"""

CIRCUIT_TRAN = """Jorna model bench: the transistors under the -25 dBm 6 GHz tone, test mode on
{head}
* KLU: the extracted core's matrix (about 4800 equations) factors in a third of the time (CI times); no .noise here;
* where its operating point fails, the bench runs the deck again with the default solver
.options method=trap reltol=1e-3 klu
Vdd vdd_board 0 {{vdd}}
Xpackage vdd_board vdd vss jorna_package
Bsrc src 0 V = {amplitude}*sin(3.7699112e10*time)
Rs src rfin 50
Xjorna rfin out vdd vss d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp jorna
Rload out vss 500
Cload out vss 100f
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1
{codes}
Vten ten 0 {{vdd}}
Vrst det_rst vss 0
Vclk clk 0 0
Vvbd vbd_t 0 {{vdd-0.1}}
Rvbd vbd_t vbd 10k
Vvbr vbr_t 0 {{vdd-0.1+{vthr}}}
Rvbr vbr_t vbr 10k

.control
set wr_singlescale
save v(out) v(vss) v(xjorna.det) v(xjorna.rep)
tran 10p {stop}n 0 8p
wrdata circuit_tran.txt v(out,vss) v(xjorna.det) v(xjorna.rep)
.endc
.end
"""

MODEL_AC = """Jorna model bench: the model at every code
{cards}
{instances}
.control
set wr_singlescale
{bands_ac}
wrdata model_ac.txt {vectors}
.endc
.end
"""

MODEL_TRAN = """Jorna model bench: the model in transient
{cards}
{instances}
.options method=trap reltol=1e-4
.control
set wr_singlescale
tran 2p {stop}n {start}n 4p
wrdata {name}.txt {vectors}
.endc
.end
"""


def code_card_name(code):
    return f"jorna_code{code}"


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT / "libs.tech/ngspice/osdi")
                                       + f"osdi {OSDI}\n")


def values(stdout, prefix):
    found = {}
    for line in stdout.splitlines():
        if line.startswith(prefix) and "=" in line:
            key, value = line.split("=", 1)
            found[key.strip()] = float(value)
    return found


def level(data, column):
    """Mean of a column over the settling window, on a uniform grid."""
    start, stop = (x * 1e-9 for x in SETTLE_NS)
    if data[0, 0] > start or data[-1, 0] < stop * (1 - 1e-6):
        raise rf.MeasurementError("the run does not cover the settling window")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, data[:, 0], data[:, column])))


def amplitude(data, column, frequency):
    """Peak amplitude of one tone over the whole periods that end the settling window."""
    stop = SETTLE_NS[1] * 1e-9
    periods = round((SETTLE_NS[1] - SETTLE_NS[0]) * 1e-9 * frequency)
    return rf.tone_amplitude(data[:, 0], data[:, column], frequency, stop - periods / frequency, stop)


def fit_decks(folder, env):
    """The head and the fixture of the fit's decks on the whole IP."""
    vdd = float(env["SIGNOFF_VDD"])
    write_spiceinit(folder)
    (folder / "probe.spice").write_text(model.probe_core(Path(env["SIGNOFF_NETLIST"])))
    head = HEAD.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], folder=folder, root=ROOT,
                       stdcells=STDCELLS)
    return head, FIXTURE.format(codes=code_sources(REFERENCE_CODE, vdd), tester_idle=TESTER_IDLE)


def split_runs(folder, env, codes, input_codes, name, bench):
    """The split deck at codes, with EMF runs at input_codes.

    Returns each code's (steering pair and tank loads, follower gain), the frequencies, the EMF runs of
    input_codes (split, drawn, input impedance) in code order, and Q1's collector and emitter currents."""
    head, fixture = fit_decks(folder, env)
    inputs = ""
    if input_codes:
        inputs = SPLIT_INPUT.format(input_codes=" ".join(str(c) for c in input_codes), set_code=SET_CODE,
                                    fit_ac=FIT_AC)
    out = run(folder, name, SPLIT.format(head=head, fixture=fixture, vdd=float(env["SIGNOFF_VDD"]), fit_ac=FIT_AC,
                                         set_code=SET_CODE, operating_point=SPLIT_OP,
                                         codes=" ".join(str(c) for c in codes), input_runs=inputs), 20, bench,
              klu_fallback=True)
    op = values(out, "fit_i")
    if set(op) != {"fit_ic", "fit_ie"}:
        raise rf.MeasurementError("the fit run printed no collector or emitter current")
    measured, grounded = {}, {}
    for code in codes:
        runs_of_code = []
        for part, columns in (("split", 8), ("primary", 8), ("secondary", 6)):
            data = rf.read_wrdata(folder / f"fit_{part}_{code}.txt", columns)
            runs_of_code.append([-rf.complex_columns(data, 1), -rf.complex_columns(data, 3),
                                 rf.complex_columns(data, 5)])
            if part == "split":
                runs_of_code[-1].append(rf.complex_columns(data, 7))
            if part == "primary":
                follower_gain = rf.complex_columns(data, 7)
        measured[code] = (runs_of_code, follower_gain)
        if code in input_codes:
            data = rf.read_wrdata(folder / f"fit_ground_{code}.txt", 8)
            ground = [-rf.complex_columns(data, 1), -rf.complex_columns(data, 3), rf.complex_columns(data, 5),
                      rf.complex_columns(data, 7)]
            grounded[code] = model.ground_response(runs_of_code[0], ground)
    freq = data[:, 0]
    per_code, runs = {}, []
    for code in codes:
        runs_of_code, follower_gain = measured[code]
        parameters = model.fit_cascode(freq, *runs_of_code, grounded=model.between_codes(grounded, code))
        per_code[code] = (parameters, follower_gain)
        if code in input_codes:
            emf = rf.read_wrdata(folder / f"fit_input_{code}.txt", 10)
            drawn = -np.column_stack([rf.complex_columns(emf, 1), rf.complex_columns(emf, 3)])
            vin = rf.complex_columns(emf, 5)
            runs.append((parameters, drawn, vin / ((1 - vin) / 50.0)))
    return per_code, freq, runs, (op["fit_ic"], op["fit_ie"])


def detector_levels(folder, env, drives, bench, name="fit_detector"):
    """det - rep of the detector block over the settling window at each 6 GHz drive on out (V peak), and its
    input capacitance."""
    runs = []
    for number, amplitude in enumerate(drives):
        runs.append(f"alter @vout[sin] = [ 0 {amplitude} 6e9 ]\n"
                    f"tran 10p {SETTLE_NS[1]}n 0 8p\n"
                    f"wrdata fit_detector_{number}.txt v(det) v(rep)")
    out = run(folder, name, DETECTOR.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                            stdcells=STDCELLS, runs="\n".join(runs)), 10, bench)
    cdin = values(out, "fit_cdin").get("fit_cdin")
    if cdin is None:
        raise rf.MeasurementError("the detector run printed no input capacitance")
    levels = []
    for number in range(len(drives)):
        data = rf.read_wrdata(folder / f"fit_detector_{number}.txt", 2)
        levels.append(level(data, 1) - level(data, 2))
    return levels, cdin


def coil_values():
    """The coils of circuit/coils.spice and the package's ground return (benches/package.spice), as the model
    takes them."""
    return dict(model.coils(ROOT / "circuit/coils.spice"), **model.package(ROOT / "benches/package.spice"))


def fit(folder, env, codes, bench="model"):
    """Run the block fixtures at this corner and fit the model: shared parameters and one set a code."""
    head, fixture = fit_decks(folder, env)

    # SPLIT, TANK NODES AND FOLLOWER AT EVERY CODE, INPUT NETWORK FROM SOME
    input_codes = [c for c in codes if c in INPUT_CODES] if len(codes) >= len(INPUT_CODES) else list(codes)
    per_code, freq, runs, currents = split_runs(folder, env, codes, input_codes, "fit_split", bench)

    # FOLLOWER'S CLIPPING FROM ITS OWN DRIVE ON TANK_P
    drives = []
    for number, amplitude in enumerate(FOLLOWER_DRIVE):
        drives.append(f"alter @vtp[sin] = [ 0 {amplitude} 6e9 ]\n"
                      f"tran 5p 6n 0 4p\n"
                      f"wrdata fit_follower_{number}.txt v(out,vss)")
    run(folder, "fit_follower", FOLLOWER.format(head=head, fixture=fixture, runs="\n".join(drives)), 10, bench,
        klu_fallback=True)
    amplitudes = []
    for number in range(len(FOLLOWER_DRIVE)):
        data = rf.read_wrdata(folder / f"fit_follower_{number}.txt", 1)
        amplitudes.append(rf.tone_amplitude(data[:, 0], data[:, 1], 6e9, 4e-9, 6e-9))

    cards, quality = fit_cards(folder, env, codes, per_code, freq, runs, currents, amplitudes, bench)
    quality["follower_compression_db"] = 20 * np.log10(amplitudes[-1] / FOLLOWER_DRIVE[-1]
                                                       / (amplitudes[0] / FOLLOWER_DRIVE[0]))
    return cards, quality


def fit_cards(folder, env, codes, per_code, freq, runs, currents, amplitudes, bench):
    """The model's cards from the fit's transistor runs: the split and tank loads a code (per_code, freq), the
    EMF runs of the input network (runs), Q1's collector and emitter currents, and the follower's output
    amplitudes at FOLLOWER_DRIVE; the detector's conversion is run here. Returns the cards a code and the
    fit's quality."""
    coil = coil_values()
    ic, ie = currents
    beta = ic / (ie - ic)
    start = {"cin": 0.8e-12, "cdc": 6e-12, "rb": 5.0, "re": 1.0, "cpi": 0.3e-12, "cbe": 1.0e-12, "cb": 50e-15, "cmu": 50e-15,
             "cxv": 0.2e-12}
    # Q1's collector side is in the measured x load and in the model's input network: the fit takes it out of
    # the former as it goes, and each code's x load to d is what stays
    nvt = model.thermal_voltage(float(env["SIGNOFF_TEMP"]))
    shared, input_error = model.fit_input(freq, runs, ic, beta, nvt, coil, start)
    shared["nvt"] = nvt
    collector = model.collector_side(freq, dict(shared, ic=ic, beta=beta), coil)
    for parameters, _ in per_code.values():
        model.without_collector(freq, parameters, collector, shared["cxv"])
    shared.update(coil, ic=ic, beta=beta)
    for parameters, _ in per_code.values():
        del parameters["x_load"], parameters["x_vss"]

    # DETECTOR CONVERSION
    levels, cdin = detector_levels(folder, env, (0.0,) + DETECTOR_DRIVE, bench)
    steps = np.array(levels[1:]) - levels[0]
    detector, detector_error = model.fit_detector(np.array(DETECTOR_DRIVE), steps)
    shared.update(detector, cdin=cdin, isk=model.DETECTOR_SINK, ch=model.HOLD_C)

    # FOLLOWER: SMALL SIGNAL AT THE REFERENCE CODE, CLIPPING FROM ITS OWN DRIVE
    reference = REFERENCE_CODE if REFERENCE_CODE in per_code else codes[0]
    follower, follower_error = model.fit_follower(freq, per_code[reference][1], cdin, coil,
                                                  per_code[reference][0]["cpv"])
    follower["idf"] = model.fit_clipping(follower, cdin, np.array(FOLLOWER_DRIVE), np.array(amplitudes))
    shared.update(follower)

    # THE TANK NODES: what the lumped split misses of each code's held runs, with the whole model around them
    cards = {code: dict(shared, **per_code[code][0]) for code in codes}
    for card in cards.values():
        model.close_tank(freq, card)
    quality = {"input": input_error, "follower": follower_error, "detector_mv": detector_error,
               "detector_offset": levels[0], "input_at_bounds": model.at_bounds(shared)}
    return cards, quality


def model_instances(entries):
    """Instances of the model, each behind its own 50 ohm source, with the mixer's load on its vss.

    entries: (label, card name, source line) tuples."""
    lines = []
    for label, card_name, source in entries:
        lines.append(f"V{label} src_{label} 0 {source}\nRs{label} src_{label} rfin_{label} 50\n"
                     f"N{label} rfin_{label} out_{label} vss_{label} det_{label} rep_{label} {card_name}\n"
                     f"Rl{label} out_{label} vss_{label} 500\nCl{label} out_{label} vss_{label} 100f")
    return "\n".join(lines)


def model_gains(folder, cards, codes, bench="model"):
    """The model's gain at 2.45 and 6 GHz at each code, from one AC run."""
    text = "\n".join(model.card(code_card_name(code), cards[code]) for code in codes)
    entries = [(f"c{code}", code_card_name(code), "dc 0 ac 1") for code in codes]
    vectors = " ".join(f"v(out_c{code},vss_c{code})" for code in codes)
    run(folder, "model_ac", MODEL_AC.format(cards=text, instances=model_instances(entries), vectors=vectors,
                                            bands_ac=BANDS_AC), 5, bench)
    data = bands(rf.read_wrdata(folder / "model_ac.txt", 2 * len(codes)))
    return {code: rf.gain_db(rf.complex_columns(data, 2 * number + 1)) for number, code in enumerate(codes)}


def bands(data):
    """The 2.45 and 6 GHz rows of a BANDS_AC run."""
    if data.shape[0] != 3 or not np.allclose(data[[0, 2], 0], [2.45e9, 6e9]):
        raise rf.MeasurementError("the band run is not at 2.45 and 6 GHz")
    return data[[0, 2]]


def model_tone(folder, card, name, tones, stop_ns, bench="model"):
    """Transient of the model under one-tone drives: tones is a list of (label, frequency, EMF peak)."""
    entries = [(label, "jorna_one", f"dc 0 sin(0 {amplitude} {frequency})") for label, frequency, amplitude in tones]
    vectors = " ".join(f"v(out_{label},vss_{label}) v(det_{label}) v(rep_{label})" for label, _, _ in tones)
    run(folder, name, MODEL_TRAN.format(cards=model.card("jorna_one", card), instances=model_instances(entries),
                                        stop=stop_ns, start=0, name=name, vectors=vectors), 10, bench)
    return rf.read_wrdata(folder / f"{name}.txt", 3 * len(tones))


def p1db(folder, card, bench="model"):
    """Input P1dB of the model at 2.45 and 6 GHz from one-tone power steps."""
    result = {}
    for frequency in (2.45e9, 6e9):
        tones = [(f"p{number}", frequency, rf.dbm_to_peak_emf(dbm)) for number, dbm in enumerate(P1DB_DBM)]
        data = model_tone(folder, card, f"model_p1db_{frequency / 1e9:g}", tones, SETTLE_NS[1], bench)
        gains = []
        for number, dbm in enumerate(P1DB_DBM):
            gains.append(rf.gain_db(amplitude(data, 3 * number + 1, frequency), rf.dbm_to_peak_emf(dbm)))
        drop = gains[0] - np.array(gains)
        beyond = np.nonzero(drop >= 1.0)[0]
        if len(beyond) == 0:
            result[frequency] = P1DB_DBM[-1]
            continue
        last = beyond[0]
        result[frequency] = float(np.interp(1.0, drop[last - 1:last + 1], P1DB_DBM[last - 1:last + 1]))
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vthr = vthr_at(float(os.environ["SIGNOFF_TEMP"]))
    if not OSDI.is_file():
        raise rf.MeasurementError(f"{OSDI} is missing: run make model")
    cards, quality = fit(folder, os.environ, list(CODES))
    write_spiceinit(folder)
    head = HEAD.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], folder=folder,
                       root=ROOT, stdcells=STDCELLS)

    # SMALL SIGNAL: TRANSISTORS AND MODEL AT EVERY CODE
    run(folder, "circuit_ac", CIRCUIT_AC.format(head=head, codes=code_sources(0, vdd), vdd=vdd, bands_ac=BANDS_AC,
                                                set_code=SET_CODE, tester_idle=TESTER_IDLE,
                                                all_codes=" ".join(str(c) for c in CODES)), 20, "model",
        klu_fallback=True)
    model_gain = model_gains(folder, cards, list(CODES))
    errors = {2.45e9: [], 6e9: []}
    for code in CODES:
        data = bands(rf.read_wrdata(folder / f"circuit_ac_{code}.txt", 2))
        circuit = rf.gain_db(rf.complex_columns(data, 1))
        for row, frequency in enumerate((2.45e9, 6e9)):
            errors[frequency].append(model_gain[code][row] - circuit[row])
    worst = {f: max(abs(e) for e in errors[f]) for f in errors}

    # LARGE SIGNAL: THE TRIM TONE AT THE REFERENCE CODE
    emf = rf.dbm_to_peak_emf(TRIM_DBM)
    run(folder, "circuit_tran", CIRCUIT_TRAN.format(head=head, codes=code_sources(REFERENCE_CODE, vdd), vthr=vthr,
                                                    amplitude=emf, stop=SETTLE_NS[1]), 20, "model",
        klu_fallback=True)
    data = rf.read_wrdata(folder / "circuit_tran.txt", 3)
    circuit_out = amplitude(data, 1, 6e9)
    circuit_step = level(data, 2) - level(data, 3)
    card = dict(cards[REFERENCE_CODE], vthr=vthr, voff=0.0)
    data = model_tone(folder, card, "model_tran", [("t", 6e9, emf)], SETTLE_NS[1])
    model_out = amplitude(data, 1, 6e9)
    model_step = level(data, 2) - level(data, 3)
    compression = p1db(folder, cards[REFERENCE_CODE])

    print(f"model_fit_input_residual = {quality['input']:.4f}")
    # a value of the input fit on a bound of its physical range: the fit failed to find the circuit's value
    print(f"model_fit_input_at_bounds = {len(quality['input_at_bounds'])}")
    if quality["input_at_bounds"]:
        print("input fit on a bound: " + ", ".join(quality["input_at_bounds"]))
    print(f"model_fit_follower_residual = {quality['follower']:.4f}")
    print(f"model_fit_detector_residual_mv = {quality['detector_mv']:.3f}")
    print(f"model_follower_compression_db = {quality['follower_compression_db']:.3f}")
    print(f"model_replica_offset_mv = {abs(quality['detector_offset']) * 1e3:.3f}")
    print(f"model_error_2g45_db = {worst[2.45e9]:.3f}")
    print(f"model_error_6g_db = {worst[6e9]:.3f}")
    print(f"model_error_db = {max(worst.values()):.3f}")
    print(f"model_worst_code_6g = {int(np.argmax(np.abs(errors[6e9])))}")
    print(f"tran_circuit_out_mv = {circuit_out * 1e3:.2f}")
    print(f"tran_model_out_mv = {model_out * 1e3:.2f}")
    print(f"tran_out_error_db = {abs(20 * np.log10(model_out / circuit_out)):.3f}")
    print(f"tran_circuit_det_rep_mv = {circuit_step * 1e3:.2f}")
    print(f"tran_model_det_rep_mv = {model_step * 1e3:.2f}")
    print(f"tran_det_error_mv = {abs(model_step - circuit_step) * 1e3:.3f}")
    print(f"p1db_2g45_dbm = {compression[2.45e9]:.2f}")
    print(f"p1db_6g_dbm = {compression[6e9]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (rf.MeasurementError, model.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
