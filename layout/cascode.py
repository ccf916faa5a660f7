"""Layout of jorna_cascode: one common-centroid row of Mc1 and Mc2 fingers with the vb2 bypass at its end."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

PREFIX = "cas"
NETLIST = "circuit/jorna_cascode.spice"

# TRACKS (um)
STRIP = 0.29        # source and drain strips on Metal1 and Metal2
BUS_GAP = 0.4       # active edge to the first gate bus, and between gate buses
GATE_BUS = 0.6      # gate bus height, Metal1 and Metal3
DRAIN_GAP = 0.6     # last gate bus to the first drain bus
DRAIN_BUS = 2.0     # tank_s and tank_p buses, Metal3 and Metal4
BUS_SPACE = 2.0     # between the two drain buses: 34 fF from tank_p to tank_s extracted at 0.6 um
X_BUS = 3.0         # x bus, Metal2 to Metal5, 5.5 mA
X_GAP = 0.6         # active to x bus
TIE = 0.8           # substrate tie row under the x bus
DUMMY_GAP = 0.42    # active gap from the row to a dummy
EDGE = 1.0          # margin to the block edge


def unit_pattern(n_a, n_b):
    """Units of two fingers, A (Mc1) spread evenly and symmetric about the centre among B (Mc2)."""
    total = n_a + n_b
    places = {round((j + 0.5) * total / n_a - 0.5) for j in range(n_a)}
    pattern = ["A" if i in places else "B" for i in range(total)]
    if pattern != pattern[::-1] or pattern.count("A") != n_a:
        raise ValueError(f"no symmetric pattern for {n_a}:{n_b} units")
    return pattern


def dummy(top, x, wf, l):
    """Two grounded fingers from x; returns the x span of their active."""
    cell = kit.pcell("nmos", PREFIX, w=f"{2 * wf:.3f}u", l=f"{l:.3f}u", ng=2)
    (ax0, ay0), (ax1, _) = kit.largest(cell, "Activ")
    x -= ax0
    kit.place(top, cell, x, 0)
    polys = sorted(kit.shapes(cell, "GatPoly"), key=lambda b: b[0][0])
    # poly bar under the active, Metal1 from the strips down to the ties
    kit.rect(top, "GatPoly", x + polys[0][0][0], ay0 - 0.7, x + polys[-1][1][0], polys[0][0][1])
    kit.contact_row(top, x + polys[0][0][0], x + polys[-1][1][0], ay0 - 0.5)
    return x + ax0, x + ax1


def draw():
    dev = kit.sizes(NETLIST)
    _, p1, n1 = dev["XMc1"]
    _, p2, n2 = dev["XMc2"]
    w1, w2 = kit.microns(p1["w"]), kit.microns(p2["w"])
    ng1, ng2 = int(p1["ng"]), int(p2["ng"])
    l = kit.microns(p1["l"])
    wf = w1 / ng1
    if abs(w2 / ng2 - wf) > 1e-6 or kit.microns(p2["l"]) != l or ng1 % 2 or ng2 % 2:
        raise ValueError("Mc1 and Mc2 need equal fingers, equal L and even finger counts")
    pattern = unit_pattern(ng1 // 2, ng2 // 2)

    top = gdstk.Cell("jorna_cascode")

    # ROW: all fingers in one active, drains between the two fingers of a unit
    row = kit.pcell("nmos", PREFIX, w=f"{wf * (ng1 + ng2):.3f}u", l=f"{l:.3f}u", ng=ng1 + ng2)
    kit.place(top, row, 0, 0)
    (ax0, ay0), (ax1, ay1) = kit.largest(row, "Activ")
    polys = sorted(kit.shapes(row, "GatPoly"), key=lambda b: b[0][0])
    strips = sorted(kit.shapes(row, "Metal1"), key=lambda b: b[0][0])
    centres = [(b[0][0] + b[1][0]) / 2 for b in strips]
    assert len(polys) == ng1 + ng2 and len(centres) == ng1 + ng2 + 1

    # levels
    gb = (ay1 + BUS_GAP, ay1 + BUS_GAP + GATE_BUS)               # vb2 gates (B)
    ga = (gb[1] + BUS_GAP, gb[1] + BUS_GAP + GATE_BUS)            # vdd gates (A)
    ds = (ga[1] + DRAIN_GAP, ga[1] + DRAIN_GAP + DRAIN_BUS)       # tank_s
    dp = (ds[1] + BUS_SPACE, ds[1] + BUS_SPACE + DRAIN_BUS)       # tank_p
    xb = (ay0 - X_GAP - X_BUS, ay0 - X_GAP)                       # x
    tb = (xb[0] - X_GAP - TIE, xb[0] - X_GAP)                     # vss ties

    # DUMMIES at both ends
    d_cell = kit.pcell("nmos", PREFIX, w=f"{2 * wf:.3f}u", l=f"{l:.3f}u", ng=2)
    (d0, _), (d1, _) = kit.largest(d_cell, "Activ")
    left_x0, left_x1 = dummy(top, ax0 - DUMMY_GAP - (d1 - d0), wf, l)
    right_x0, right_x1 = dummy(top, ax1 + DUMMY_GAP, wf, l)
    xl = left_x0 - EDGE
    for x0, x1 in ((left_x0, left_x1), (right_x0, right_x1)):
        kit.rect(top, "Metal1", x0 + 0.07, tb[0], x1 - 0.07, ay0 + 0.2)

    # SOURCE AND DRAIN STRIPS
    # Sources on Metal1 alone, down to the x bus: a Metal2 source strip beside each Metal2 drain strip doubled
    # the side-wall capacitance from x to the tank nodes (105 fF extracted with both on Metal2).
    for i, cx in enumerate(centres):
        kit.rect(top, "Metal1", cx - STRIP / 2, ay0, cx + STRIP / 2, ay1)
        if i % 2 == 0:
            kit.rect(top, "Metal1", cx - STRIP / 2, xb[0], cx + STRIP / 2, ay0)
            kit.via_array(top, "Via1", cx - STRIP / 2, xb[0], cx + STRIP / 2, xb[1])
            continue
        kit.via_array(top, "Via1", cx - STRIP / 2, ay0, cx + STRIP / 2, ay1)
        bus = dp if pattern[i // 2] == "A" else ds
        kit.rect(top, "Metal2", cx - STRIP / 2, ay0, cx + STRIP / 2, bus[1])
        kit.via_array(top, "Via2", cx - STRIP / 2, bus[0], cx + STRIP / 2, bus[1])

    # GATES: poly up to the bus of the unit's device, a bar across the unit's two fingers
    for k, kind in enumerate(pattern):
        bus = ga if kind == "A" else gb
        f0, f1 = polys[2 * k], polys[2 * k + 1]
        for f in (f0, f1):
            kit.rect(top, "GatPoly", f[0][0], f[1][1] - 0.05, f[1][0], bus[1] - 0.1)
        kit.rect(top, "GatPoly", f0[0][0], bus[0] + 0.1, f1[1][0], bus[1] - 0.1)
        kit.contact_row(top, f0[0][0], f1[1][0], (bus[0] + bus[1]) / 2)

    # GATE BUSES: Metal1 with a Metal3 strap, landings on the source columns
    xr = right_x1 + 1.0                      # vb2 island
    tab = (xr + 2.0 + 0.6, xr + 2.0 + 0.6 + 2.0)
    g0, g1 = centres[0] - 0.4, centres[-1] + 0.4
    kit.rect(top, "Metal1", g0, gb[0], g1, gb[1])
    kit.rect(top, "Metal1", g0, ga[0], g1, ga[1])
    kit.rect(top, "Metal3", g0, gb[0], xr + 2.0, gb[1])
    kit.rect(top, "Metal3", g0, ga[0], tab[1], ga[1])
    for i in range(0, len(centres), 2):
        bus = gb if i % 4 == 0 else ga
        cx = centres[i]
        kit.rect(top, "Metal2", cx - STRIP / 2, bus[0], cx + STRIP / 2, bus[1])
        kit.via_array(top, "Via1", cx - STRIP / 2, bus[0], cx + STRIP / 2, bus[1])
        kit.via_array(top, "Via2", cx - STRIP / 2, bus[0], cx + STRIP / 2, bus[1])

    # DRAIN BUSES, Metal3 and Metal4
    kit.via_stack(top, "Metal3", "Metal4", ax0, ds[0], ax1, ds[1])
    kit.via_stack(top, "Metal3", "Metal4", ax0, dp[0], ax1, dp[1])
    ym = dp[1]                               # top edge
    mid = (ax0 + ax1) / 2
    # tank_s up to the top edge on Metal5, beside the centre
    ts = (mid - 12.0, mid - 8.0)
    kit.rect(top, "Metal5", ts[0], ds[0], ts[1], ym)
    kit.via_array(top, "Via4", ts[0], ds[0], ts[1], ds[1])

    # X BUS AND SUBSTRATE TIES
    kit.via_stack(top, "Metal2", "Metal5", xl, xb[0], ax1, xb[1])
    tie = kit.pcell("ptap1", PREFIX, w=f"{right_x1 - left_x0:.2f}u", l=f"{TIE:.2f}u")
    kit.place(top, tie, left_x0, tb[0])
    kit.via_stack(top, "Metal1", "Metal3", xl, tb[0], right_x1, tb[1])

    # BYPASS CAPACITOR at the row's gate end
    _, pc, nc = dev["XCvb2"]
    cap = kit.pcell("cmim", PREFIX, w=pc["w"], l=pc["l"])
    (mx0, my0), (mx1, my1) = kit.largest(cap, "Metal5")
    (tx0, ty0), (tx1, ty1) = kit.largest(cap, "TopMetal1")
    cx0 = tab[1] - 0.6 - mx0                 # plate overlaps the vdd tab
    cy0 = ym - my1                           # plate top on the top edge
    kit.place(top, cap, cx0, cy0)
    # vb2 island up to TopMetal1, and the top plate out to the right edge
    kit.via_stack(top, "Metal3", "TopMetal1", xr, gb[1] - 2.5, xr + 2.0, gb[1])
    xe = cx0 + mx1                           # right edge
    kit.rect(top, "TopMetal1", xr, gb[1] - 2.5, xe, gb[1])
    # vdd tab from the Metal3 strap into the bottom plate
    kit.via_stack(top, "Metal3", "Metal5", tab[0], ga[0], tab[1], ga[1])
    kit.rect(top, "Metal5", tab[0], ga[0], tab[1] + 0.1, ym)

    # PORTS
    kit.label(top, "x", "Metal4", xl + 0.4, (xb[0] + xb[1]) / 2)
    kit.label(top, "tank_p", "Metal4", mid, ym - 0.4)
    kit.label(top, "tank_s", "Metal5", (ts[0] + ts[1]) / 2, ym - 0.4)
    kit.label(top, "vdd", "Metal5", cx0 + (mx0 + mx1) / 2, ym - 0.3)
    kit.label(top, "vb2", "TopMetal1", xe - 0.4, gb[1] - 1.25, half=0.3)
    kit.label(top, "vss", "Metal3", xl + 0.4, (tb[0] + tb[1]) / 2)
    return top


if __name__ == "__main__":
    kit.write_block(draw())
