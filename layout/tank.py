"""Layout of jorna_tank: the two tank capacitors side by side, top plates out on the top edge.

Both bottom plates are on vdd, joined across the gap between them; layout/core.py feeds them from the coils' tap
down the channel between the tank columns, so that each tank's circulating current closes beside the coils. The
substrate tie row under the plates is vss alone.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

PREFIX = "tank"
NETLIST = "circuit/jorna_tank.spice"

PLATE_GAP = 1.0     # between the plates' Metal5, filled: both bottom plates are vdd
TAB = 3.0           # top plate tab width
TAB_RISE = 3.0      # tab length above the plate
TIE = 0.8           # substrate tie row under the plates
TIE_GAP = 0.8       # tie row (vss) to the plates (vdd) on Metal5: M5.f 0.6 beside a plate over 10 um wide


def draw():
    dev = kit.sizes(NETLIST)
    top = gdstk.Cell("jorna_tank")

    # CAPACITORS, secondary left, primary right, plate tops on one line
    x = 0.0
    ports, bottoms = [], []
    for name in ("XC22", "XC11"):
        _, p, nodes = dev[name]
        cap = kit.pcell("cmim", PREFIX, w=p["w"], l=p["l"])
        (mx0, my0), (mx1, my1) = kit.largest(cap, "Metal5")
        (tx0, ty0), (tx1, ty1) = kit.largest(cap, "TopMetal1")
        kit.place(top, cap, x - mx0, -my1)
        ports.append((nodes[0], x - mx0 + (tx0 + tx1) / 2, ty1 - my1))
        bottoms.append((x, x + mx1 - mx0, my0 - my1))
        x += mx1 - mx0 + PLATE_GAP
    xr = x - PLATE_GAP
    ym = TAB_RISE

    # TOP PLATES: TopMetal1 tab to the top edge, a stack down to Metal3 there
    for net, xc, tm_top in ports:
        kit.rect(top, "TopMetal1", xc - TAB / 2, tm_top - 2.0, xc + TAB / 2, ym)
        kit.via_stack(top, "Metal3", "TopMetal1", xc - TAB / 2, 0.6, xc + TAB / 2, ym)
        kit.label(top, net, "TopMetal1", xc, ym - 0.8)

    # VDD: the bottom plates joined across their gap, as high as the shorter plate; the label at the top edge,
    # where the channel between the tank columns lands
    (_, x1, _), (x0, _, y0) = bottoms
    kit.rect(top, "Metal5", x1 - 0.3, y0, x0 + 0.3, 0.0)
    kit.label(top, "vdd", "Metal5", (x0 + x1) / 2, -0.6)

    # GND: a substrate tie row under the plates, its own Metal1-Metal5 stack, TIE_GAP below the plates
    yb = min(b[2] for b in bottoms)
    tb = (yb - TIE_GAP - TIE, yb - TIE_GAP)
    tie = kit.pcell("ptap1", PREFIX, w=f"{xr:.2f}u", l=f"{TIE:.2f}u")
    kit.place(top, tie, 0, tb[0])
    kit.via_stack(top, "Metal1", "Metal5", 0, tb[0], xr, tb[1])
    kit.label(top, "vss", "Metal5", xr / 2, (tb[0] + tb[1]) / 2)
    return top


if __name__ == "__main__":
    kit.write_block(draw())
