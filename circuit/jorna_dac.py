#!/usr/bin/env python3
"""Types out circuit/jorna_dac.spice, the 5-bit rppd string DAC that sets vb2 of the second cascode."""

from pathlib import Path

# K TABLE: vdd - vb2 = K[code] * UT * ln 8, codes 0..31 (0 is the off tap, 31 is vdd itself)
# Centred on the drops of the string of 536 w=3u units (4 in parallel a step, 3 steps an LSB) that this one
# replaces: its k at tt, so that the trim finds the same codes. That string's short LSB (codes 11-12, 2/3 of
# the others) is kept as one wider rppd: with whole units there, codes 1-11 lay a third of an LSB deeper
# (3.3 mV at ss_hot) and the trims at ss_cold and ss_hot (codes 6 and 3) ended 0.05 to 0.07 dB further off.
K = [
    11.003,                                                 # 0 off
    6.732, 6.582, 6.431, 6.280, 6.130, 5.979, 5.828, 5.677,  # 1-8
    5.527, 5.376, 5.225, 5.125, 4.974, 4.823, 4.673, 4.522,  # 9-16
    4.371, 4.220, 4.070, 3.919, 3.768, 3.617, 3.467, 3.316,  # 17-24
    3.165, 3.015, 2.864, 2.713, 2.562, 2.412,                # 25-30
    0.0,                                                    # 31 vdd
]

# STRING UNIT
# One rppd a step and one step an LSB: 45 from vdd to tap 1 and 6 off pieces, 51 instances in place of 542
# (R46). The unit has the length of the reference's unit in jorna_bias (the heads' share of an rppd's
# resistance depends on its length alone, so k tracks over rppd corners and temperature) and a width that
# gives it one LSB. Its mismatch, 1.02 % a unit (1.22 % for the 3u unit; 150 draws of each at res_typ), is
# 0.01 of an LSB step at one sigma: no threat to monotonicity.
# k per step = (string current / reference branch current) * n_ref * R(unit) / (units in the reference * R(ref unit)).
UNIT_W = 4.0             # um: one LSB, 3/4 of a 3u unit; an op run of the two units alone (40 and 160 uA,
                         # 2026-12-25) gave 0.75046 to 0.75051 of the 3u unit at res_typ/wcs/bcs, -40 to 85 C
UNIT_L = 0.5             # um: the reference's length
REF_W = 3.0              # um: the reference's unit in jorna_bias (95 in series, l=0.5u), drawn in the core
REF_UNITS = 95           # units in series in jorna_bias
SINK_COPIES = 8          # 20 uA iptat_dac -> 160 uA string: half the tap resistance of 80 uA, for settling
CURRENT_RATIO = 16.36    # string over reference branch: 16 by sizes, 16.36 at tt
N_REF = 1.167            # V(R)/(UT ln 8) of the reference at tt (bias_op n_ref)

# Off segment: no ratio needed, only >= 0.4 V below vdd at -40 C, so a few long pieces, the 3u width of the
# pieces before, so that the heads' share and the off tap's drop stay as they were.
OFF_PIECES = 6
OFF_W = 3.0              # um

# SWITCHES AND INVERTERS
TG_N = (4.0, 0.13, 2)    # w um, l um, ng: the tree, not the string, sets the settling into the 1.3 pF load
TG_P = (16.0, 0.13, 4)
INV_N = (2.0, 0.13, 1)
INV_P = (4.0, 0.13, 2)
SINK = (3.0, 2.0, 1)     # lower device of the iptat_dac diode; the sink is SINK_COPIES more
SINK_TOP = (8.0, 0.5, 2)  # its upper device, gate shared: a self-cascode. 8 um, not 32: the gate node
                          # recovers from the string's kicks through Cgd in 1/4 the time (settling at ss_hot)

RSH = 260.0              # rppd sheet, ohm/sq (typical)
R_END = 35.0             # rppd head, ohm um (typical)

OUT = Path(__file__).with_name("jorna_dac.spice")


def junctions(w, ng, z1=0.34, z2=0.38):
    """as/ad/ps/pd by the kit's own formulas for a multi-finger device."""
    wf = w / ng
    if ng % 2:
        a = wf * (z1 + (ng - 1) / 2 * z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return a, a, p, p
    return (wf * (2 * z1 + max(0, (ng - 2) / 2) * z2), wf * z2 / 2 * ng,
            2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2), (wf + z2) * ng)


def mos(name, kind, d, g, s, size):
    w, l, ng = size
    bulk = "vss" if kind == "nmos" else "vdd"
    a, b, c, e = junctions(w, ng)
    return (f"{name} {d} {g} {s} {bulk} sg13_lv_{kind} w={w:g}u l={l:g}u ng={ng} "
            f"as={a:.4g}p ad={b:.4g}p ps={c:.4g}u pd={e:.4g}u")


def rppd_ohms(w, length):
    """Typical resistance of an rppd by the kit's formula: the body over w + 6 nm, a head at each end."""
    return RSH * length / (w + 0.006) + 2 * R_END / w


K_UNIT = CURRENT_RATIO * N_REF * rppd_ohms(UNIT_W, UNIT_L) / (REF_UNITS * rppd_ohms(REF_W, UNIT_L))


def taps():
    """The string from vdd down: the width of each rppd, the node of each code 1..30, and the off segment's
    worth in units. The top segment is whole units; below tap 30 each LSB step is one rppd of l = UNIT_L whose
    width (on a 0.5 um grid) gives the step of the table, UNIT_W for a whole LSB."""
    if len(K) != 32:
        raise SystemExit("the table needs 32 values")
    if K[31] != 0.0:
        raise SystemExit("tap 31 must be vdd (k = 0)")
    top = round(K[30] / K_UNIT)
    if top < 1:
        raise SystemExit("a tap below one unit would short to vdd")
    widths = [UNIT_W] * top
    node = {30: top}
    for code in range(29, 0, -1):
        share = (K[code] - K[code + 1]) / K_UNIT
        if not 0.5 <= share <= 1.5:
            raise SystemExit(f"step {code + 1} to {code}: {share:.2f} of a unit, outside 0.5 to 1.5")
        widths.append(round(UNIT_W / share * 2) / 2)
        node[code] = node[code + 1] + 1
    depth = sum(rppd_ohms(w, UNIT_L) for w in widths) / rppd_ohms(UNIT_W, UNIT_L)
    return widths, node, depth, K[0] / K_UNIT


def netlist():
    widths, units, depth, off_units = taps()
    deepest = len(widths)
    if off_units <= depth + OFF_PIECES:
        raise SystemExit("the off tap must lie well below the deepest tap")
    ohms = [rppd_ohms(w, UNIT_L) / rppd_ohms(UNIT_W, UNIT_L) for w in widths]
    k_at = {code: sum(ohms[:units[code]]) * K_UNIT for code in range(1, 31)}
    lines = [
        f"* jorna_dac: 5-bit rppd string hung from vdd, sunk by {SINK_COPIES}x iptat_dac, transmission-gate tree to vb2.",
        "* vdd - vb2 = k(code) UT ln 8, k from the table in circuit/jorna_dac.py; tap 31 is vdd, tap 0 the off tap.",
        "* Drives: the gate of Mc2 and the vb2 bypass in jorna_cascode.",
        "* Generated by circuit/jorna_dac.py: edit the table there and rerun it, not this file.",
        "*",
        f"* one step = one rppd l={UNIT_L:g}u, w={UNIT_W:g}u for a whole LSB, k per unit {K_UNIT:.5f}; "
        f"{deepest + OFF_PIECES} rppd in the string",
        "* code  node  k",
        f"*  0   off  {off_units * K_UNIT:.3f}  off",
    ]
    lines += [f"* {code:2d}  {units[code]:4d}  {k_at[code]:.3f}" for code in range(1, 31)]
    lines += ["* 31     0  0.000  vdd", ""]
    lines.append(".subckt jorna_dac d0 d1 d2 d3 d4 vb2 iptat_dac vdd vss")

    lines += ["", "* PTAT SINK",
              f"* Self-cascode 1:{SINK_COPIES}: the lower devices all sit at the same VDS (~0.2 V), so the ratio holds from",
              "* 0.35 V (off tap at ss_hot) to 0.8 V (ff_cold); a plain mirror moved 15% over that range.",
              "* Lower devices 3/2 um: long, for the 1:8 ratio against mismatch. Upper devices 8/0.5 um, not 32:",
              "* each code change kicks the string's bottom, and through their gate-drain overlap the shared gate;",
              "* a quarter of the width lets the 20 uA diode recover it in time (settling 69 ns at ss_hot, not 96).",
              mos("XMDT", "nmos", "iptat_dac", "iptat_dac", "ka", SINK_TOP),
              mos("XMDB", "nmos", "ka", "iptat_dac", "vss", SINK) + "   ; 20 uA diode",
              *[mos(f"XMKT{i + 1}", "nmos", "off", "iptat_dac", "kb", SINK_TOP) for i in range(SINK_COPIES)],
              *[mos(f"XMKB{i + 1}", "nmos", "kb", "iptat_dac", "vss", SINK) for i in range(SINK_COPIES)]]
    lines[-1] += f"   ; {20 * SINK_COPIES} uA string current"

    lines += ["", "* STRING"]
    nodes = ["vdd"] + [f"s{i}" for i in range(1, deepest + 1)]
    top = units[30]
    for i, w in enumerate(widths):
        note = ""
        if i == 0:
            note = f"   ; top segment to tap 30: {top} of the string's unit, not a long piece, so that k tracks"
        elif i == top:
            note = "   ; w=4u: one LSB, 0.7505 of the reference's 3u unit; l=0.5u, the reference's, so k tracks"
        elif w != UNIT_W:
            note = (f"   ; w={w:g}u: {UNIT_W / w:.2f} LSB, the short step of the table, so that the taps below keep"
                    " their drops")
        lines.append(f"XR{i + 1} {nodes[i]} {nodes[i + 1]} vss rppd w={w:g}u l={UNIT_L:g}u" + note)
    piece = (off_units - depth) * rppd_ohms(UNIT_W, UNIT_L) / OFF_PIECES
    length = round((piece - 2 * R_END / OFF_W) * (OFF_W + 0.006) / RSH / 0.005) * 0.005   # 5 nm grid
    chain = [nodes[-1]] + [f"o{i}" for i in range(1, OFF_PIECES)] + ["off"]
    for i in range(OFF_PIECES):
        lines.append(f"XRO{i + 1} {chain[i]} {chain[i + 1]} vss rppd w={OFF_W:g}u l={length:.3f}u"
                     + ("   ; off segment: >= 0.4 V below vdd at -40 C, long pieces, no ratio needed" if i == 0 else ""))

    lines += ["", "* BIT COMPLEMENTS",
              "* Small inverters: each drives one gate of every transmission gate of its level (32 at bit 0)."]
    for bit in range(5):
        lines.append(mos(f"XMIP{bit}", "pmos", f"d{bit}b", f"d{bit}", "vdd", INV_P))
        lines.append(mos(f"XMIN{bit}", "nmos", f"d{bit}b", f"d{bit}", "vss", INV_N))

    lines += ["", "* TREE",
              f"* Transmission gates NMOS {TG_N[0]:g}/{TG_N[1]:g} um, PMOS {TG_P[0]:g}/{TG_P[1]:g} um: the taps lie 0 to 0.7 V",
              "* below vdd, where the PMOS conducts best, so it is 4x the NMOS; five in series set the settling into",
              "* the 1.3 pF of vb2 (Mc2's gate and its bypass), twice the first cut's width (104 -> 96 ns at ss_hot)."]
    level = {code: ("off" if code == 0 else "vdd" if code == 31 else nodes[units[code]]) for code in range(32)}
    for bit in range(5):
        upper = {}
        for pair in range(len(level) // 2):
            out = "vb2" if bit == 4 else f"m{bit + 1}_{pair}"
            for side, source in ((0, level[2 * pair]), (1, level[2 * pair + 1])):
                on, off_ = (f"d{bit}", f"d{bit}b") if side else (f"d{bit}b", f"d{bit}")
                tag = f"{bit + 1}_{2 * pair + side}"
                lines.append(mos(f"XTN{tag}", "nmos", out, on, source, TG_N))
                lines.append(mos(f"XTP{tag}", "pmos", out, off_, source, TG_P))
            upper[pair] = out
        level = upper

    lines += ["", "* WIRE LOADS"]
    for bit in range(5):
        lines.append(f"Cw_d{bit}b d{bit}b vss 10f")
    for bit in range(1, 5):
        for pair in range(2 ** (5 - bit)):
            lines.append(f"Cw_m{bit}_{pair} m{bit}_{pair} vss 3f")
    # A tap: the metal strap across the 4 um heads of two units, its via, and ~10 um of metal2 to its leaf of
    # the tree (45 units at ~4.5 um pitch stand beside the 32 leaves, so the runs are short): ~1.5 fF.
    taps_at = sorted(units.values())
    for node in taps_at:
        lines.append(f"Cw_s{node} s{node} vss 1.5f" + ("   ; strap, via and ~10 um to the tree" if node == taps_at[0] else ""))
    # A node inside the top or off segment: the strap alone, ~0.5 fF.
    for node in [n for n in range(1, deepest) if n not in taps_at] + [f"o{i}" for i in range(1, OFF_PIECES)]:
        node = f"s{node}" if isinstance(node, int) else node
        lines.append(f"Cw_{node} {node} vss 0.5f" + ("   ; the strap between two heads alone" if node == "s1" else ""))
    lines.append("Cw_off off vss 5f")
    lines.append("Cw_ka ka vss 2f")
    lines.append("Cw_kb kb vss 2f")
    lines.append(".ends jorna_dac")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUT.write_text(netlist())
    print(f"wrote {OUT}")
