"""Layout of jorna_input: pad shunt, dc block, the input pair with its Cx, and the bias mirror."""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import wiring  # noqa: E402

BLOCK = "jorna_input"
PREFIX = "in"
SIZES = kit.sizes("circuit/jorna_input.spice")
PAIR = sorted(name for name, (model, _, nodes) in SIZES.items() if model == "npn13G2" and nodes[:3] == ["x", "b", "e"])

WIDE = 0.6     # space beside wide Metal1-5 lines
TM_SPACE = 1.64  # TopMetal1 space (TM1.b)
LAND = 6.0     # b and e landings at the left edge
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

_cells = {}
DRAWN = {}


def device(instance):
    """The kit cell of one schematic device, shared by instances of equal size."""
    model, params, _ = SIZES[instance]
    if model == "npn13G2":
        name, args = "npn13G2", {"Nx": int(params["Nx"])}
    elif model == "cap_cmim":
        name, args = "cmim", {"w": params["w"], "l": params["l"]}
    elif model == "rppd":
        name, args = "rppd", {"w": params["w"], "l": params["l"], "b": 0}
    else:
        raise ValueError(f"{instance}: no layout for {model}")
    key = kit.pcell_key(name, args)
    if key not in _cells:
        _cells[key] = kit.pcell(name, PREFIX, **args)
    return _cells[key]


def boxes(cell, layer):
    return sorted((tuple(map(tuple, b)) for b in kit.shapes(cell, layer)), key=lambda b: (b[0][1], b[0][0]))


def npn_terminals(cell):
    """Collector and base Metal1 strips (top, bottom) and the emitter Metal2 strip, cell coordinates."""
    strips = [b for b in boxes(cell, "Metal1") if b[1][0] - b[0][0] > 2.0 * (b[1][1] - b[0][1])]
    base, collector = strips[0], strips[-1]
    emitter = boxes(cell, "Metal2")[0]
    return collector, base, emitter


def cap_boxes(cell):
    return boxes(cell, "MIM")[0], boxes(cell, "Metal5")[0], boxes(cell, "TopMetal1")[0]


def shift(box, x, y):
    (x0, y0), (x1, y1) = box
    return (x0 + x, y0 + y), (x1 + x, y1 + y)


def turned(box, x, y):
    """A box of a cell placed at (x, y) turned by -90 degrees: (u, v) -> (v, -u)."""
    (x0, y0), (x1, y1) = box
    return (y0 + x, -x1 + y), (y1 + x, -x0 + y)


def ties(cell, x0, x1, y, pitch=2.0):
    """A row of ptap1 cells under a Metal1 strap; returns the strap's top."""
    tap = _cells.setdefault("ptap1", kit.pcell("ptap1", PREFIX))
    (tx0, ty0), (tx1, ty1) = tap.bounding_box()
    n = int((x1 - x0 - (tx1 - tx0)) // pitch) + 1
    for i in range(n):
        kit.place(cell, tap, x0 - tx0 + i * pitch, y - ty0)
    kit.rect(cell, "Metal1", x0, y, x1, y + ty1 - ty0)
    return y + ty1 - ty0


def fill(cell, lower, upper, x0, y0, x1, y1):
    """Via arrays between every pair of metals from lower to upper over one rectangle."""
    levels = kit.METALS[kit.METALS.index(lower):kit.METALS.index(upper) + 1]
    return {kit.VIA_BETWEEN[(a, b)]: kit.via_array(cell, kit.VIA_BETWEEN[(a, b)], x0, y0, x1, y1)
            for a, b in zip(levels, levels[1:])}


def metals(cell, names, x0, y0, x1, y1):
    for name in names:
        kit.rect(cell, name, x0, y0, x1, y1)


def draw():
    """The block's top cell, named as its subcircuit."""
    top = gdstk.Cell(BLOCK)
    q, qb = device(PAIR[0]), device("XQB")
    assert all(device(name) is q for name in PAIR), "input devices of unequal size"
    cx, cdc, c1 = device("XCx"), device("XCdc"), device("XC1")
    rbb, rb = device("XRbb"), device("XRb")
    q_c, q_b, q_e = npn_terminals(q)
    qb_c, qb_b, qb_e = npn_terminals(qb)
    (q_x0, q_y0), (q_x1, q_y1) = q.bounding_box()
    (qb_x0, qb_y0), (qb_x1, qb_y1) = qb.bounding_box()
    cx_mim, cx_m5, cx_tm = cap_boxes(cx)
    cdc_mim, cdc_m5, cdc_tm = cap_boxes(cdc)
    c1_mim, c1_m5, c1_tm = cap_boxes(c1)
    cx_w = cx_m5[1][0] - cx_m5[0][0]
    cdc_w = cdc_m5[1][0] - cdc_m5[0][0]
    c1_w = c1_m5[1][0] - c1_m5[0][0]
    cx_left = LAND + WIDE
    cx_right = cx_left + cx_w
    xa = kit.snap(cx_right + WIDE - q_b[0][0])
    pitch = kit.snap(q_x1 - q_x0 + 0.65)
    xs = [xa + i * pitch for i in range(len(PAIR))]
    dev_x0 = xa + q_b[0][0]
    dev_x1 = xs[-1] + q_b[1][0]
    right = kit.snap(max(cdc_w + WIDE + c1_w, dev_x1 + WIDE + 6.0))

    # GROUND STRAP AT THE BOTTOM
    ties(top, 0.6, right - 0.6, 0.6)
    metals(top, ["Metal1", "Metal2", "Metal3"], 0.0, 0.0, right, 2.0)
    fill(top, "Metal1", "Metal3", 0.0, 0.0, right, 2.0)

    # BIAS MIRROR: QB AT THE RIGHT, RBB ALONG THE ROW
    xq = kit.snap(right - 2.2 - qb_x1)
    yq = kit.snap(2.0 + WIDE - qb_y0)
    kit.place(top, qb, xq, yq)
    c, b, e = (shift(t, xq, yq) for t in (qb_c, qb_b, qb_e))
    kit.rect(top, "Metal2", e[0][0], 0.0, e[1][0], e[1][1])  # emitter to vss
    # rbb turned along x, its centre line on the base strip
    rbb_body = boxes(rbb, "GatPoly")
    rbb_len = rbb_body[-1][1][1] - rbb_body[0][0][1]
    xr = kit.snap(xq + qb_x0 + 0.9 - 1.5 - rbb_len)
    yr = kit.snap((b[0][1] + b[1][1]) / 2 + 0.25)
    kit.place(top, rbb, xr, yr, rotation=-math.pi / 2)
    rbb_ends = sorted((turned(t, xr, yr) for t in boxes(rbb, "Metal1")), key=lambda t: t[0][0])
    left_end, right_end = rbb_ends
    kit.rect(top, "Metal1", right_end[0][0], b[0][1], b[0][0] + 0.3, b[1][1])  # qbb
    rail0 = kit.snap(c[1][1] + 2.0)
    rail1 = rail0 + 0.6
    kit.rect(top, "Metal1", c[0][0], c[0][1], c[1][0], rail1)  # collector to ibias
    kit.rect(top, "Metal1", left_end[0][0], left_end[0][1], left_end[1][0], rail1)

    # IBIAS PORT AT THE RIGHT EDGE
    kit.via_stack(top, "Metal1", "Metal3", right - 3.0, rail0 - 0.2, right - 2.0, rail1 + 0.2)
    kit.rect(top, "Metal3", right - 3.0, rail0 - 0.2, right, rail1 + 0.2)
    kit.label(top, "ibias", "Metal3", right - 0.4, (rail0 + rail1) / 2)

    # RB FROM THE IBIAS RAIL UP TO THE BASE BAND
    rb_ends = boxes(rb, "Metal1")
    x_rb = 40.0
    y_rb = kit.snap(rail1 + 0.5 - rb_ends[0][0][1])
    kit.place(top, rb, x_rb, y_rb)
    low, high = (shift(t, x_rb, y_rb) for t in rb_ends)
    kit.rect(top, "Metal1", low[0][0], rail0, low[1][0], low[1][1])
    kit.rect(top, "Metal1", min(left_end[0][0], low[0][0]), rail0, right - 2.0, rail1)
    band0 = kit.snap(high[1][1] + 0.5)  # bottom of the base band
    kit.rect(top, "Metal1", high[0][0], high[0][1], high[1][0], band0 + 0.3)

    # INPUT PAIR
    cx_h = cx_m5[1][1] - cx_m5[0][1]
    y0 = kit.snap(band0 + cx_h * 0.55)  # device origin row
    for x in xs:
        kit.place(top, q, x, y0)
    e_y0, e_y1 = y0 + q_e[0][1], y0 + q_e[1][1]          # emitter strip
    b_top = y0 + q_b[1][1]                                 # base strip top
    c_bot = y0 + q_c[0][1]                                 # collector strip bottom
    base1 = kit.snap(e_y0 - 1.8)                           # top of the base band on Metal3-5
    emit0 = kit.snap(base1 + WIDE)                         # bottom of the emitter plates
    coll0 = kit.snap(y0 + q_c[1][1] + 2.3)                 # collector band on Metal1-2
    coll1 = kit.snap(coll0 + 6.0)
    emit1 = coll1                                          # the TopMetal1 plate covers the collector band,
    emit_m = kit.snap(coll0 - WIDE)                        # Metal3-5 stop short of it: x-to-e was 66 fF extracted

    # CX AT THE LEFT OF THE PAIR
    ycx = kit.snap(band0 - cx_m5[0][1])
    xcx = kit.snap(cx_left - cx_m5[0][0])
    kit.place(top, cx, xcx, ycx)
    cx_mim_abs = shift(cx_mim, xcx, ycx)
    cx_tm_abs = shift(cx_tm, xcx, ycx)
    cx_top = band0 + cx_h

    # BASE BAND: METAL1-4 FROM THE LEFT EDGE, METAL5 AND TOPMETAL1 BESIDE CX
    band_m14 = (0.0, band0, dev_x1, base1)
    metals(top, ["Metal1", "Metal2", "Metal3", "Metal4"], *band_m14)
    base_vias = fill(top, "Metal1", "Metal4", *band_m14)
    metals(top, ["Metal5"], 0.0, band0, LAND, base1)
    land_b_vias = fill(top, "Metal4", "Metal5", 0.0, band0, LAND, base1)
    tm_b1 = kit.snap(emit0 - TM_SPACE - 0.05)
    land_tm = (0.0, cx_tm_abs[0][1], cx_tm_abs[0][0] + 1.0, tm_b1)
    kit.rect(top, "TopMetal1", *land_tm)
    land_b_vias.update(fill(top, "Metal5", "TopMetal1", 0.0, cx_tm_abs[0][1], LAND, tm_b1))
    dev_b5 = (cx_right + WIDE, band0, dev_x1, base1)
    kit.rect(top, "Metal5", *dev_b5)
    dev_b_vias = fill(top, "Metal4", "Metal5", *dev_b5)
    dev_tm = (cx_tm_abs[1][0] - 1.0, cx_tm_abs[0][1], dev_x1, tm_b1)
    kit.rect(top, "TopMetal1", *dev_tm)
    dev_b_vias.update(fill(top, "Metal5", "TopMetal1", cx_right + WIDE, cx_tm_abs[0][1], dev_x1, tm_b1))
    # Metal1 and Metal2 up to each base strip
    for x in xs:
        kit.rect(top, "Metal1", x + q_b[0][0], base1, x + q_b[1][0], b_top)
        kit.rect(top, "Metal2", x + q_b[0][0], base1, x + q_b[1][0], e_y0 - WIDE)
        kit.via_array(top, "Via1", x + q_b[0][0], base1, x + q_b[1][0], e_y0 - WIDE)
    b_label = 1.0
    kit.label(top, "b", "TopMetal1", b_label, (cx_tm_abs[0][1] + tm_b1) / 2)

    # EMITTER: METAL2-4 UNDER CX, ITS METAL5 PLATE, PLATES OVER THE PAIR
    e_cx = (0.0, emit0, cx_right, cx_top)
    metals(top, ["Metal2", "Metal3", "Metal4"], *e_cx)
    e_cx_vias = fill(top, "Metal2", "Metal4", *e_cx)
    metals(top, ["Metal5"], 0.0, emit0, cx_left, cx_top)
    e_land_vias = fill(top, "Metal4", "Metal5", 0.0, emit0, LAND, cx_top)
    e_land_tm = (0.0, emit0, cx_tm_abs[0][0] - TM_SPACE - 0.05, cx_top)
    kit.rect(top, "TopMetal1", *e_land_tm)
    e_land_vias.update(fill(top, "Metal5", "TopMetal1", *e_land_tm))
    e_dev = (cx_right - 1.0, emit0, dev_x1, emit_m)
    metals(top, ["Metal3", "Metal4", "Metal5"], *e_dev)
    e_dev_vias = fill(top, "Metal3", "Metal5", cx_right, emit0, dev_x1, emit_m)
    e_dev_tm = (cx_mim_abs[1][0] + TM_SPACE, emit0, dev_x1, emit1)
    kit.rect(top, "TopMetal1", *e_dev_tm)
    e_dev_vias.update(fill(top, "Metal5", "TopMetal1", e_dev_tm[0], emit0, dev_x1, emit_m))
    e_strip_vias = [kit.via_array(top, "Via2", x + q_e[0][0], e_y0, x + q_e[1][0], e_y1) for x in xs]
    e_label = 1.0
    kit.label(top, "e", "TopMetal1", e_label, (emit0 + cx_top) / 2)

    # COLLECTOR BAND TO THE RIGHT EDGE
    for x in xs:
        kit.rect(top, "Metal1", x + q_c[0][0], c_bot, x + q_c[1][0], coll1)
        kit.rect(top, "Metal2", x + q_c[0][0], e_y1 + WIDE, x + q_c[1][0], coll1)
        kit.via_array(top, "Via1", x + q_c[0][0], e_y1 + WIDE, x + q_c[1][0], coll0 - 0.2)
    kit.rect(top, "Metal1", dev_x0, coll0, right - 2.0, coll1)
    kit.rect(top, "Metal2", dev_x0, coll0, right, coll1)
    kit.via_array(top, "Via1", dev_x0, coll0, right - 2.0, coll1)
    metals(top, ["Metal3", "Metal4", "Metal5"], dev_x1 + WIDE, coll0, right, coll1)
    fill(top, "Metal2", "Metal5", dev_x1 + WIDE, coll0, right, coll1)
    kit.label(top, "x", "Metal4", right - 0.4, (coll0 + coll1) / 2)

    # TIE ROW ABOVE AND GROUND ON THE RIGHT EDGE
    tie0 = kit.snap(max(coll1, cx_top) + WIDE)
    tie1 = ties(top, 0.6, right - 0.4, tie0)
    kit.rect(top, "Metal1", right - 1.4, 0.0, right - 0.4, tie1)
    kit.label(top, "vss", "Metal3", right / 2, 1.0)

    # DC BLOCK AND PAD SHUNT
    yc = kit.snap(tie1 + WIDE)
    xcdc = kit.snap(-cdc_m5[0][0])
    ycdc = kit.snap(yc - cdc_m5[0][1])
    kit.place(top, cdc, xcdc, ycdc)
    xc1 = kit.snap(cdc_w + WIDE - c1_m5[0][0])
    yc1 = kit.snap(yc - c1_m5[0][1])
    kit.place(top, c1, xc1, yc1)
    cdc_tm_abs = shift(cdc_tm, xcdc, ycdc)
    c1_tm_abs = shift(c1_tm, xc1, yc1)
    c1_m5_abs = shift(c1_m5, xc1, yc1)
    # rfin: both top plates
    kit.rect(top, "TopMetal1", cdc_tm_abs[1][0] - 2.0, c1_tm_abs[0][1] + 2.0,
             c1_tm_abs[0][0] + 2.0, c1_tm_abs[1][1] - 2.0)
    # C1 bottom plate down to the tie row
    tab = (c1_m5_abs[0][0] + 2.0, tie0, c1_m5_abs[1][0] - 2.0, yc)
    kit.rect(top, "Metal5", *tab)
    kit.via_stack(top, "Metal1", "Metal5", tab[0], tie0, tab[2], tie1)
    kit.label(top, "lb", "Metal5", 0.3, yc + cdc_w / 2)
    kit.label(top, "rfin", "TopMetal1", cdc_tm_abs[0][0] + 0.4, yc + cdc_w / 2)

    # RECORD FOR THE RESISTANCE ESTIMATE
    DRAWN.update(
        xs=xs, dev_w=q_b[1][0] - q_b[0][0], band=(band0, base1), emit=(emit0, emit_m, emit1), e_cx=e_cx,
        cx=(cx_left, cx_right), land_tm=land_tm, dev_tm=dev_tm, e_land_tm=e_land_tm, e_dev_tm=e_dev_tm,
        base_vias=base_vias, land_b_vias=land_b_vias, dev_b_vias=dev_b_vias, e_cx_vias=e_cx_vias,
        e_land_vias=e_land_vias, e_dev_vias=e_dev_vias, e_strip_vias=e_strip_vias,
        strip_via1=len(boxes(q, "Via1")), b_top=b_top, dev_x=(dev_x0, dev_x1), q_b=q_b, top=top,
        b_label=b_label, e_label=e_label)
    return top


def cuts(cell, via, x0, y0, x1, y1):
    """Cuts of one via layer drawn in the top cell wholly inside a rectangle."""
    return sum(1 for (a, b) in kit.shapes(cell, via) if a[0] >= x0 - 1e-6 and b[0] <= x1 + 1e-6
               and a[1] >= y0 - 1e-6 and b[1] <= y1 + 1e-6)


def base_emitter_ohms():
    """(r_b, r_e) from the b and e labels to the pair's base and emitter strips, as drawn.

    Lumped and pessimistic: a run along the block is the listed metals in parallel at the narrowest
    drawn width; every via array on the way is in series with the whole current; along a device the
    current is drawn off evenly, a third of its length fed from one end.
    """
    d = DRAWN if DRAWN else (draw(), DRAWN)[1]
    top = d["top"]
    dev_x0 = d["dev_x"][0]
    band0, band1 = d["band"]
    emit0, emit_m, emit1 = d["emit"]
    spans = [(x + d["q_b"][0][0], x + d["q_b"][1][0]) for x in d["xs"]]

    # BASE: TOPMETAL1 OVER CX, DOWN THE STACK AT EACH DEVICE
    tm_h = d["dev_tm"][3] - d["dev_tm"][1]
    common = [("TopMetal1", dev_x0 - d["b_label"], tm_h)]
    branches = []
    for x0, x1 in spans:
        length = x1 - x0
        pieces = [("TopMetal1", x0 - dev_x0 + length / 3, tm_h)]
        pieces += [(via, cuts(top, via, x0, band0, x1, band1)) for via in ("TopVia1", "Via4", "Via3", "Via2", "Via1")]
        pieces.append(("Metal1", d["b_top"] - band1, length))
        branches.append(wiring.path_ohms(pieces))
    r_b = wiring.path_ohms(common) + wiring.parallel(*branches)

    # EMITTER: LANDING, METAL2-5 UNDER CX, PLATES OVER THE PAIR
    land = d["e_land_tm"]
    e_cx = d["e_cx"]
    common = [("TopMetal1", land[2] - d["e_label"], land[3] - land[1]),
              ("TopVia1", cuts(top, "TopVia1", *land)),
              ("Via4", cuts(top, "Via4", 0.0, e_cx[1], LAND, e_cx[3])),
              (["Metal2", "Metal3", "Metal4", "Metal5"], dev_x0 - LAND, e_cx[3] - e_cx[1])]
    branches = []
    for (x0, x1), strip in zip(spans, d["e_strip_vias"]):
        length = x1 - x0
        run = x0 - dev_x0 + length / 3
        plates = wiring.parallel(wiring.strap(["Metal3", "Metal4", "Metal5"], run, emit_m - emit0),
                                 wiring.strap("TopMetal1", run, emit1 - emit0))
        pieces = [("TopVia1", cuts(top, "TopVia1", x0, emit0, x1, emit1))]
        pieces += [(via, cuts(top, via, x0, emit0, x1, emit1)) for via in ("Via4", "Via3")]
        pieces += [("Via2", strip), ("Via1", d["strip_via1"])]
        branches.append(plates + wiring.path_ohms(pieces))
    r_e = wiring.path_ohms(common) + wiring.parallel(*branches)
    return r_b, r_e


def write():
    top = draw()
    library = gdstk.Library(BLOCK)
    library.add(top, *top.dependencies(True))
    out = kit.ROOT / "build/gds" / f"{BLOCK}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return out, top


if __name__ == "__main__":
    path, cell = write()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    r_b, r_e = base_emitter_ohms()
    print(f"r_b = {r_b:.3f} ohm, r_e = {r_e:.3f} ohm")
