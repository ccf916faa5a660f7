"""Model trim bench: the SAR's search on the model of this sample, with its detector and comparator offsets.

The SAR's decision at a code is static (det - rep of the model under the trim tone at that code), so the search
runs as the SAR does, one code at a time: the fit takes the codes of its input network, then each code that the
search tries, and the code it ends on, are fitted and simulated alone.

The fit is the model bench's (benches/model.py, fit) but for two things. Each code's split, tank-node loads,
follower gain and input runs come from one S-parameter analysis with five ports (rfin, x, tank_p, tank_s, out)
instead of four AC sweeps: a code costs one operating point, not three or four, and the sweep's points next to
nothing; the post step turns the ports' admittances into the AC runs' currents and voltages. A sixth port on vss
gives the run with vss driven against vdd at every code, at no further operating point. The follower's two
transients run 4 ns and are read from 2 to 4 ns (the model bench: 6 ns, 4 to 6 ns)."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from jorna import model, rf  # noqa: E402
from model import (FOLLOWER, FOLLOWER_DRIVE, INPUT_CODES, OSDI, SET_CODE, SETTLE_NS,  # noqa: E402
                   code_card_name, coil_values, fit_cards, fit_decks, level, model_gains, model_instances, run,
                   values)
from system import REFERENCE_CODE, STDCELLS, TARGET_DB, TRIM_DBM, vthr_at  # noqa: E402

# THE SPLIT BY S-PARAMETERS
# The AC deck of the model bench (benches/model.py, SPLIT) runs three or four sweeps a code, each with its own
# operating point, which is nearly all of its time: at ss_hot an operating point took 0.5 to 1 s and a sweep's 16
# points about 0.02 s. One .sp analysis a code takes all five ports from one operating point and one factorisation a
# frequency, and ngspice gives their Y. Port 1 is the source: its 50 ohm reference stands where the AC deck's Rs and
# Vs stand, in DC as well. Ports 3 and 4 hold tank_p and tank_s at vdd as Vtp and Vts do: each port's 1 ohm reference
# is cancelled by a -1 ohm CCVS in series (Htp, Hts), so the tank nodes sit at vdd to 1e-12 V. Ports 2 and 5 reach x
# and out through 1 uF, so that their 50 ohm loads no operating point; x's port is taken against vdd and out's
# against vss, as the model bench reads them (v(x, vdd), v(out, vss)). The post step takes the capacitors and the
# CCVS out again. KLU's operating point failed at every code of some samples with the tank nodes held through a coil
# and a capacitor, and at some codes with ports of 1 or 10 mohm and no CCVS; with 1 ohm and the CCVS it converged.
# Port 6 reaches vss through 1 uF against vdd: the model bench's run with a current into vss (Ivss), which
# fits the cascodes' body and the loads of x and the tank nodes to vss.
FIT_SP = "sp lin 16 1.74e9 7.065e9"     # the points of the model bench's FIT_AC
PORTS = ("rfin", "x", "tank_p", "tank_s", "out", "vss")
COUPLING_C = 1e-6
TANK_Z0 = 1.0

SPLIT_SP = """Jorna model trim: input, split at x, tank node loads and follower, one S-parameter analysis a code
{head}
{fixture}
* rshunt and KLU as in the model bench's split deck; where KLU's operating point fails, the deck runs again with
* the default solver
.options rshunt=1e12 klu
Xcoils rfin lb b e tank_pc tank_sc vdd vss jorna_coils
Vs rfin 0 dc 0 ac 1 portnum 1 z0 50
Cpx x port_x {coupling}
Vpx port_x vdd dc 0 ac 1 portnum 2 z0 50
Htp tank_p port_p Vtp -{tank_z0}
Vtp port_p vdd dc 0 ac 1 portnum 3 z0 {tank_z0}
Hts tank_s port_s Vts -{tank_z0}
Vts port_s vdd dc 0 ac 1 portnum 4 z0 {tank_z0}
Cpo out port_o {coupling}
Vpo port_o vss dc 0 ac 1 portnum 5 z0 50
Cpv vss port_v {coupling}
Vpv port_v vdd dc 0 ac 1 portnum 6 z0 50

.control
set wr_singlescale
set vv = {vdd}
foreach code {codes}
{set_code}
 {fit_sp}
 wrdata fit_sp_{{$code}}.txt {y_vectors}
 destroy all
end
.endc
.end
"""
Y_VECTORS = " ".join(f"Y_{i}_{j}" for i in range(1, len(PORTS) + 1) for j in range(1, len(PORTS) + 1))


def port_admittance(data):
    """Y of the six ports from a wrdata file of Y_1_1 to Y_6_6, the coupling capacitors of x, out and vss and the
    CCVS of tank_p and tank_s taken out: the frequencies and Y, one 6 x 6 matrix a frequency."""
    freq = data[:, 0]
    size = len(PORTS)
    y = np.empty((len(freq), size, size), complex)
    for row in range(size):
        for column in range(size):
            y[:, row, column] = rf.complex_columns(data, 1 + 2 * (size * row + column))
    z = np.linalg.inv(y)
    for port in (PORTS.index("x"), PORTS.index("out"), PORTS.index("vss")):
        z[:, port, port] -= 1 / (2j * np.pi * freq * COUPLING_C)
    for port in (PORTS.index("tank_p"), PORTS.index("tank_s")):
        z[:, port, port] += TANK_Z0
    return freq, np.linalg.inv(z)


def ac_runs(y):
    """The AC deck's runs from the ports' Y: rfin in 50 ohm, out open, x or vss fed by a current (1 A or none),
    tank_p and tank_s held (0 or 1 V), or the EMF of 1 V behind 50 ohm. Each run as the AC deck writes it: the
    branch currents of Vtp and Vts, then v(x), v(out), v(rfin) and v(vss), each against its port's reference."""
    free, held = [0, 1, 4, 5], [2, 3]
    a = y[:, free][:, :, free].copy()
    a[:, 0, 0] += 1 / 50.0
    runs = {}
    for name, source, hold in (("split", (0, 1, 0, 0), (0, 0)), ("primary", (0, 0, 0, 0), (1, 0)),
                               ("secondary", (0, 0, 0, 0), (0, 1)), ("input", (1 / 50.0, 0, 0, 0), (0, 0)),
                               ("ground", (0, 0, 0, 1), (0, 0))):
        hold = np.array(hold, complex)
        rhs = np.array(source, complex)[None, :] - y[:, free][:, :, held] @ hold
        v = np.linalg.solve(a, rhs[..., None])[..., 0]
        current = np.einsum("fij,fj->fi", y[:, held][:, :, free], v) + y[:, held][:, :, held] @ hold
        runs[name] = {"vtp": -current[:, 0], "vts": -current[:, 1], "x": v[:, 1], "out": v[:, 2], "rfin": v[:, 0],
                      "vss": v[:, 3]}
    return runs


def split_sp(folder, env, codes, input_codes, name):
    """The split deck by S-parameters at codes: as benches/model.py's split_runs but for Q1's currents, which the
    fit takes from the follower deck. Returns each code's (steering pair and tank loads, follower gain), the
    frequencies and the EMF runs of input_codes (split, drawn, input impedance) in code order."""
    head, fixture = fit_decks(folder, env)
    run(folder, name, SPLIT_SP.format(head=head, fixture=fixture, vdd=float(env["SIGNOFF_VDD"]),
                                      coupling=COUPLING_C, tank_z0=TANK_Z0, fit_sp=FIT_SP, set_code=SET_CODE,
                                      codes=" ".join(str(c) for c in codes), y_vectors=Y_VECTORS),
        20, "model_trim", klu_fallback=True)
    per_code, runs = {}, []
    for code in codes:
        try:
            freq, y = port_admittance(rf.read_wrdata(folder / f"fit_sp_{code}.txt", 2 * len(PORTS) ** 2))
            ac = ac_runs(y)
        except np.linalg.LinAlgError as error:
            raise rf.MeasurementError(f"{name}: the ports' admittances at code {code} are singular ({error})")
        runs_of_code = [[-ac[part]["vtp"], -ac[part]["vts"], ac[part]["x"], ac[part]["vss"]]
                        for part in ("split", "primary", "secondary", "ground")]
        parameters = model.fit_cascode(freq, *runs_of_code[:3],
                                       grounded=model.ground_response(runs_of_code[0], runs_of_code[3]))
        per_code[code] = (parameters, ac["primary"]["out"])
        if code in input_codes:
            drawn = -np.column_stack([ac["input"]["vtp"], ac["input"]["vts"]])
            vin = ac["input"]["rfin"]
            runs.append((parameters, drawn, vin / ((1 - vin) / 50.0)))
    return per_code, freq, runs


# The follower's drives run 4 ns and are read over the last 2 ns: the clipping fit reads their ratio, -0.2479 dB
# against -0.2497 dB for the 6 ns runs read from 4 to 6 ns (benches/model.py) at tt sample 1; against 8 ns runs
# every printed figure of this bench stayed the same (CI times, section The 2-core sign-off).
FOLLOWER_STOP_NS = 4.0


def fit(folder, env, codes):
    """The model bench's fit (benches/model.py) at codes, with the split by S-parameters and the follower's
    shorter drives: shared parameters and one set a code, and the fit's quality."""
    head, fixture = fit_decks(folder, env)

    # FOLLOWER DRIVES, AND Q1'S CURRENTS: the follower deck's DC circuit is the split deck's (rfin to ground
    # through 50 ohm, the tank nodes held at vdd, x open, the reference code), and a transient's first point is
    # its operating point, so the split deck needs no operating point of its own
    drives = ["save vtp#branch vts#branch vie#branch"]
    for number, amplitude in enumerate(FOLLOWER_DRIVE):
        drives.append(f"alter @vtp[sin] = [ 0 {amplitude} 6e9 ]\n"
                      f"tran 5p {FOLLOWER_STOP_NS}n 0 4p\n"
                      f"wrdata fit_follower_{number}.txt v(out,vss)")
        if number == 0:
            drives.append("let collector = -vtp#branch[0] - vts#branch[0]\n"
                          "let emitter = vie#branch[0]\n"
                          "echo \"fit_ic = $&collector\"\n"
                          "echo \"fit_ie = $&emitter\"")
    out = run(folder, "fit_follower", FOLLOWER.format(head=head, fixture=fixture, runs="\n".join(drives)), 10,
              "model_trim", klu_fallback=True)
    op = values(out, "fit_i")
    if set(op) != {"fit_ic", "fit_ie"} or not all(np.isfinite(list(op.values()))):
        raise rf.MeasurementError("the follower run printed no collector or emitter current")
    ic, ie = op["fit_ic"], op["fit_ie"]
    amplitudes = []
    for number in range(len(FOLLOWER_DRIVE)):
        data = rf.read_wrdata(folder / f"fit_follower_{number}.txt", 1)
        amplitudes.append(rf.tone_amplitude(data[:, 0], data[:, 1], 6e9, (FOLLOWER_STOP_NS - 2) * 1e-9,
                                            FOLLOWER_STOP_NS * 1e-9))

    # SPLIT, TANK NODES AND FOLLOWER AT EVERY CODE, INPUT NETWORK FROM SOME
    input_codes = [c for c in codes if c in INPUT_CODES] if len(codes) >= len(INPUT_CODES) else list(codes)
    per_code, freq, runs = split_sp(folder, env, codes, input_codes, "fit_split")
    return fit_cards(folder, env, codes, per_code, freq, runs, (ic, ie), amplitudes, "model_trim")


def fit_codes(folder, env, cards, codes, name):
    """Add codes to a fit: the split deck at those codes, each x load less what the model's own Q1 and input
    network put there. The shared values do not change."""
    per_code, freq, _ = split_sp(folder, env, codes, [], name)
    card = next(iter(cards.values()))
    collector = model.collector_side(freq, card, coil_values())
    for code, (parameters, _) in per_code.items():
        model.without_collector(freq, parameters, collector, card["cxv"])
        del parameters["x_load"], parameters["x_vss"]
        cards[code] = dict(card, **parameters)
        model.close_tank(freq, cards[code])
    return cards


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
Vramp vbd_force vbd_mid pwl(0 -{ramp}m {begin}n -{ramp}m {end}n {ramp}m)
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
tran 20p {stop}n 0 1n
wrdata {name}.txt v(det) v(rep) v(cmp)
.endc
.end
"""

CLOCK_FALL_NS = 20.15   # the comparator decides on clk falling (its evaluate phase)
CLOCK_NS = 40.0
# The ramp starts at 100 ns and climbs 0.25 mV a clock. It spans +-3 mV (1100 ns), and where the trip lies outside
# that, +-8 mV (2700 ns): the clocks sample det - rep at the same values on both ramps (each is the other shifted by
# whole clocks), so both read the same offset, and the short ramp takes 40 % of the time. The trips of the samples
# run lay between -0.73 and +1.78 mV of the ramp (samples 1 to 3 at tt, 1 and 2 at the other corners).
RAMP_BEGIN_NS = 100.0
RAMP_STEP_MV = 0.25
RAMPS_MV = (3.0, 8.0)


class NoDecision(rf.MeasurementError):
    pass


def comparator_offset(data, vdd):
    """det - rep just before the first deciding edge after which cmp is high."""
    time, det, rep, cmp = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    high = np.nonzero(cmp > vdd / 2)[0]
    rising = [row for row in high if row > 0 and cmp[row - 1] <= vdd / 2 and time[row] > 150e-9]
    if not rising:
        raise NoDecision("the comparator never decided det > rep on the ramp")
    when = time[rising[0]]
    edge = CLOCK_FALL_NS * 1e-9 + np.floor((when - CLOCK_FALL_NS * 1e-9) / (CLOCK_NS * 1e-9)) * CLOCK_NS * 1e-9
    sample = edge - 0.5e-9
    if when - edge > 10e-9:
        raise rf.MeasurementError(f"cmp rose {1e9 * (when - edge):.1f} ns after its clock edge")
    return float(np.interp(sample, time, det) - np.interp(sample, time, rep))


def comparator_ramp(folder, env, vdd):
    """The comparator's offset on the short ramp, or on the long one where the short ramp does not cross it."""
    for ramp in RAMPS_MV:
        name = "comparator" if ramp == RAMPS_MV[0] else f"comparator_{ramp:g}mv"
        end = RAMP_BEGIN_NS + 2 * ramp / RAMP_STEP_MV * CLOCK_NS
        run(folder, name, COMPARATOR.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                            stdcells=STDCELLS, ramp=ramp, begin=RAMP_BEGIN_NS, end=end,
                                            stop=end + CLOCK_NS, name=name), 10, "model_trim")
        data = rf.read_wrdata(folder / f"{name}.txt", 3)
        try:
            return comparator_offset(data, vdd)
        except NoDecision:
            if ramp == RAMPS_MV[-1]:
                raise
            print(f"{name}: no decision on the +-{ramp:g} mV ramp; the longer ramp runs", file=sys.stderr)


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
    # the codes of the input network's fit, 16, where every search starts, and 8, which it tries next unless G6 is
    # over the target at 16 (at every corner G6 at 16 lies well under it: det - rep -9 to -32 mV in the samples
    # run); a code in the fit's deck costs its operating point, a deck of its own the netlist's parse as well
    cards, quality = fit(folder, os.environ, sorted(set(INPUT_CODES) | {8, 16}))

    # OFFSETS OF THIS SAMPLE: replica against detector (from the fit's detector run), comparator on its ramp
    cmp_offset = comparator_ramp(folder, os.environ, vdd)
    detector_offset = quality["detector_offset"]
    voff = cmp_offset - detector_offset

    # THE SAR'S SEARCH UNDER THE TRIM TONE, ONE TRIAL CODE AT A TIME
    emf = rf.dbm_to_peak_emf(TRIM_DBM)

    def decide(code):
        if code not in cards:
            fit_codes(folder, os.environ, cards, [code], f"fit_split_{code}")
        name = f"model_trim_{code}"
        run(folder, name, TRIM.format(card=model.card(code_card_name(code), dict(cards[code], vthr=vthr, voff=voff)),
                                      instances=model_instances([("t", code_card_name(code),
                                                                  f"dc 0 sin(0 {emf} 6e9)")]),
                                      stop=SETTLE_NS[1], name=name), 10, "model_trim")
        data = rf.read_wrdata(folder / f"{name}.txt", 2)
        return level(data, 1) > level(data, 2)

    code, range_err = search(decide)
    if code not in cards:
        fit_codes(folder, os.environ, cards, [code], f"fit_split_{code}")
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
