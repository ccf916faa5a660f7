"""Layout of jorna_buffer: follower over its sink mirror, the sink gate filter at the left, Cout at the right."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

PREFIX = "buf"
NETLIST = "circuit/jorna_buffer.spice"

# TRACKS (um)
STRIP = 0.29        # source and drain strips on Metal1 and Metal2
GAP = 0.4           # active to gate bus, tie to gate bus
GATE_BUS = 0.6
BUS_GAP = 0.6       # between wide lines
BUS = 2.0           # sfo and vdd buses
TIE = 0.8
X_RF = 1.0          # left column: Rf, then the iref_sf wire
X_IREF = 2.2
X_LEFT = 3.5        # Cf and the transistors
ISLAND = 2.0        # plate islands between Cf and Cout
R_GAP = 2.0         # island to the output resistor
PAD = 2.0           # landing pads at the resistor's ends


def mos(top, params, x, y):
    """One kit nmos with its active's lower left at (x, y); active box, gate polys and strip centres."""
    cell = kit.pcell("nmos", PREFIX, w=params["w"], l=params["l"], ng=int(params["ng"]))
    (ax0, ay0), (ax1, ay1) = kit.largest(cell, "Activ")
    dx, dy = x - ax0, y - ay0
    kit.place(top, cell, dx, dy)
    polys = sorted(((p[0][0] + dx, p[0][1] + dy, p[1][0] + dx, p[1][1] + dy)
                    for p in kit.shapes(cell, "GatPoly")), key=lambda p: p[0])
    centres = sorted((b[0][0] + b[1][0]) / 2 + dx for b in kit.shapes(cell, "Metal1"))
    for cx in centres:
        kit.rect(top, "Metal1", cx - STRIP / 2, y, cx + STRIP / 2, y + ay1 - ay0)
        kit.via_array(top, "Via1", cx - STRIP / 2, y, cx + STRIP / 2, y + ay1 - ay0)
    return (x, y, x + ax1 - ax0, y + ay1 - ay0), polys, centres


def gate_bar(top, polys, edge, bus):
    """Gate polys joined by a contacted bar inside a Metal1 bus above or below the active edge."""
    for p in polys:
        if bus[0] > edge:
            kit.rect(top, "GatPoly", p[0], p[3] - 0.05, p[2], bus[1] - 0.1)
        else:
            kit.rect(top, "GatPoly", p[0], bus[0] + 0.1, p[2], p[1] + 0.05)
    kit.rect(top, "GatPoly", polys[0][0], bus[0] + 0.1, polys[-1][2], bus[1] - 0.1)
    kit.contact_row(top, polys[0][0], polys[-1][2], (bus[0] + bus[1]) / 2)


def strip(top, cx, y0, y1, via2=None):
    kit.rect(top, "Metal2", cx - STRIP / 2, y0, cx + STRIP / 2, y1)
    if via2:
        kit.via_array(top, "Via2", cx - STRIP / 2, via2[0], cx + STRIP / 2, via2[1])


def draw():
    dev = kit.sizes(NETLIST)
    top = gdstk.Cell("jorna_buffer")

    # SINK GATE CAPACITOR at the bottom left
    cf = kit.pcell("cmim", PREFIX, w=dev["XCf"][1]["w"], l=dev["XCf"][1]["l"])
    (fx0, fy0), (fx1, fy1) = kit.largest(cf, "Metal5")
    (fm0, _), (fm1, fm_top) = kit.largest(cf, "TopMetal1")
    kit.place(top, cf, X_LEFT - fx0, -fy0)
    cf_right = X_LEFT + fx1 - fx0
    cf_top = fy1 - fy0

    # levels
    tb = (cf_top + BUS_GAP, cf_top + BUS_GAP + TIE)               # vss ties
    kb = (tb[1] + GAP, tb[1] + GAP + GATE_BUS)                     # sink_g
    ya = kb[1] + GAP                                               # sink row
    xi = (cf_right + BUS_GAP, cf_right + BUS_GAP + ISLAND)          # plate islands

    # SINK MIRROR: diode at the left, drain on its left strip
    skd_box, skd_polys, skd_c = mos(top, dev["XMskd"][1], X_LEFT, ya)
    sk_box, sk_polys, sk_c = mos(top, dev["XMsk"][1], skd_box[2] + 1.0, ya)
    row_top = max(skd_box[3], sk_box[3])
    sb = (row_top + BUS_GAP, row_top + BUS_GAP + BUS)              # sfo
    yf = sb[1] + BUS_GAP
    sf_box, sf_polys, sf_c = mos(top, dev["XMsf"][1], X_LEFT, yf)
    gb = (sf_box[3] + GAP, sf_box[3] + GAP + GATE_BUS)             # tank_p
    vb = (gb[1] + BUS_GAP, gb[1] + BUS_GAP + BUS)                  # vdd
    ym = vb[1]
    x_row = max(sk_box[2], sf_box[2]) + 0.5

    # SINK: sources down to the ties, drains up to sfo, gates down to sink_g
    for i, cx in enumerate(sk_c):
        if i % 2 == 0:
            strip(top, cx, tb[0], sk_box[3])
        else:
            strip(top, cx, sk_box[1], sb[0] + 0.85, (sb[0], sb[0] + 0.85))
    gate_bar(top, sk_polys, sk_box[1], kb)
    kit.rect(top, "Metal1", X_RF + 0.55, kb[0], xi[1], kb[1])

    # DIODE: gate up to a pad tied to the drain strip, source down to the ties
    p = skd_polys[0]
    pc = (p[0] + p[2]) / 2
    pad = (skd_box[3] + 0.25, skd_box[3] + 0.65)
    kit.rect(top, "GatPoly", p[0], p[3] - 0.05, p[2], pad[1])
    kit.rect(top, "GatPoly", pc - 0.2, pad[0], pc + 0.2, pad[1])
    kit.rect(top, "Cont", pc - 0.08, pad[0] + 0.12, pc + 0.08, pad[0] + 0.28)
    kit.rect(top, "Metal1", skd_c[0] - STRIP / 2, skd_box[3] - 0.2, skd_c[0] + STRIP / 2, pad[1] + 0.05)
    kit.rect(top, "Metal1", skd_c[0] - STRIP / 2, pad[0] - 0.05, pc + 0.25, pad[1] + 0.05)
    strip(top, skd_c[1], tb[0], skd_box[3])
    strip(top, skd_c[0], skd_box[1], skd_box[3])
    kit.rect(top, "Metal2", X_IREF, skd_box[1], skd_c[0], skd_box[1] + 0.6)
    kit.via_array(top, "Via2", X_IREF, skd_box[1], X_IREF + 0.6, skd_box[1] + 0.6)
    kit.rect(top, "Metal3", X_IREF, 0, X_IREF + 0.6, skd_box[3])

    # TIES under the sink row, joined to the Cf bottom plate
    tie = kit.pcell("ptap1", PREFIX, w=f"{cf_right - X_LEFT + 0.2:.2f}u", l=f"{TIE:.2f}u")
    kit.place(top, tie, X_LEFT - 0.2, tb[0])
    kit.via_stack(top, "Metal1", "Metal5", X_LEFT - 0.2, tb[0], cf_right, tb[1])
    kit.rect(top, "Metal5", X_LEFT, cf_top - 0.3, cf_right, tb[1])

    # SFO BUS between the rows, out to the output resistor
    kit.via_stack(top, "Metal3", "Metal4", X_LEFT - 0.2, sb[0], x_row, sb[1])
    kit.rect(top, "Metal3", x_row - 0.1, sb[0], xi[1], sb[1])

    # FOLLOWER: sources down to sfo, drains up to vdd, gates up to tank_p
    for i, cx in enumerate(sf_c):
        if i % 2 == 0:
            strip(top, cx, sb[1] - 0.85, sf_box[3], (sb[1] - 0.85, sb[1]))
            kit.rect(top, "Metal2", cx - STRIP / 2, gb[0], cx + STRIP / 2, gb[1])
            kit.via_array(top, "Via1", cx - STRIP / 2, gb[0], cx + STRIP / 2, gb[1])
            kit.via_array(top, "Via2", cx - STRIP / 2, gb[0], cx + STRIP / 2, gb[1])
        else:
            strip(top, cx, sf_box[1], vb[1], vb)
    gate_bar(top, sf_polys, sf_box[3], gb)
    kit.rect(top, "Metal1", sf_c[0] - 0.4, gb[0], sf_c[-1] + 0.4, gb[1])
    kit.rect(top, "Metal3", 0, gb[0], sf_c[-1] + 0.4, gb[1])
    kit.via_stack(top, "Metal3", "Metal4", X_LEFT - 0.5, vb[0], x_row, vb[1])

    # FILTER RESISTOR up the left column: iref_sf at the bottom, sink_g at the top
    _, pr, _ = dev["XRf"]
    rf = kit.pcell("rppd", PREFIX, w=pr["w"], l=pr["l"], b=int(pr["b"]))
    ends = sorted(kit.shapes(rf, "Metal1"), key=lambda b: b[0][1])
    (r0x, r0y), (r1x, r1y) = ends[0]
    ry = -r0y + 0.55
    kit.place(top, rf, X_RF - r0x + 0.02, ry)
    rx0, rx1 = X_RF, X_RF + 0.5
    bot = (r0y + ry, r1y + ry)
    (_, t0y), (_, t1y) = ends[-1]
    tops = (t0y + ry, t1y + ry)
    for y0, y1 in (bot, tops):
        kit.rect(top, "Metal1", rx0, y0 - 0.05, rx1, y1 + 0.05)
        kit.via_array(top, "Via1", rx0, y0 - 0.05, rx1, y1 + 0.05)
    kit.rect(top, "Metal2", rx0, bot[0] - 0.05, X_IREF + 0.6, bot[1] + 0.05)
    kit.via_array(top, "Via2", X_IREF, bot[0] - 0.05, X_IREF + 0.6, bot[1] + 0.05)
    kit.rect(top, "Metal2", rx0, kb[0], rx1, tops[1] + 0.05)
    kit.rect(top, "Metal2", rx0, kb[0], X_RF + 1.0, kb[1])
    kit.via_array(top, "Via1", X_RF + 0.55, kb[0], X_RF + 1.0, kb[1])

    # SINK_G ISLAND: Cf top plate down to the sink gate bus
    kit.via_stack(top, "Metal1", "TopMetal1", xi[0], kb[1] - 2.5, xi[1], kb[1])
    kit.rect(top, "TopMetal1", X_LEFT - fx0 + fm1 - 5.0, fm_top - fy0 - 3.0, xi[1], kb[1])

    # OUTPUT RESISTOR right of the island: sfo at its bottom end, sfr at its top end
    _, pr, _ = dev["XRout"]
    ro = kit.pcell("rppd", PREFIX, w=pr["w"], l=pr["l"], b=int(pr["b"]))
    ends = sorted(kit.shapes(ro, "Metal1"), key=lambda b: b[0][1])
    (e0x0, e0y0), (e0x1, e0y1) = ends[0]
    (e1x0, e1y0), (e1x1, e1y1) = ends[-1]
    rx = xi[1] + R_GAP - e0x0
    ry = sb[1] + PAD - e0y0
    kit.place(top, ro, rx, ry)
    low = (rx + e0x0, sb[0], rx + e0x1, ry + e0y1)
    high = (rx + e1x0, ry + e1y0, rx + e1x1, ry + e1y1 + PAD)
    kit.rect(top, "Metal1", *low)
    kit.via_stack(top, "Metal1", "Metal3", low[0], sb[0], low[2], sb[1])
    kit.rect(top, "Metal3", xi[1] - 0.1, sb[0], low[2], sb[1])
    kit.rect(top, "Metal1", *high)
    kit.via_stack(top, "Metal1", "TopMetal1", high[0], high[3] - PAD, high[2], high[3])

    # OUTPUT CAPACITOR at the right, plate top on the top edge
    co = kit.pcell("cmim", PREFIX, w=dev["XCout"][1]["w"], l=dev["XCout"][1]["l"])
    (ox0, oy0), (ox1, oy1) = kit.largest(co, "Metal5")
    (om0, _), _ = kit.largest(co, "TopMetal1")
    cx0 = high[2] + 1.7 - om0                # 1.64 between top plates
    kit.place(top, co, cx0, ym - oy1)
    kit.rect(top, "TopMetal1", high[0], high[3] - PAD, cx0 + om0 + 1.0, high[3])
    xe = cx0 + ox1

    # PORTS
    kit.label(top, "tank_p", "Metal3", 0.4, (gb[0] + gb[1]) / 2)
    kit.label(top, "out", "Metal5", xe - 0.4, ym - (oy1 - oy0) / 2)
    kit.label(top, "vdd", "Metal4", X_LEFT - 0.1, (vb[0] + vb[1]) / 2)
    kit.label(top, "vss", "Metal5", (X_LEFT + cf_right) / 2, 0.4)
    kit.label(top, "iref_sf", "Metal3", X_IREF + 0.3, 0.4)
    return top


if __name__ == "__main__":
    kit.write_block(draw())
