"""Layout of jorna_decap: the core's supply decoupling, kit MIM plates in arrays that layout/core.py places.

Each array is one sandwich: a TopMetal1 sheet (vdd) over the plates' top plates and a Metal5 sheet under their
bottom plates, so that the plates of an array act as one capacitor with no strap between them. The plates of an
array stand 2.2 um apart (MIM to MIM), in rows of equal height and columns of equal width. The Metal5 sheet is
vss, or for a damped array its own net (dec_l, dec_r), which reaches vss through the array's rsil resistor: a
cell of its own that layout/core.py places beside the sheet's vss edge.
"""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

PREFIX = "dec"
NETLIST = "circuit/jorna_decap.spice"
SIZES = kit.sizes(NETLIST)

GAP = 2.2           # MIM to MIM: the Metal5 rings joined, TopMetal1 across the gap
RING = 0.6          # Metal5 bottom plate beyond the MIM (the PCell's, MIM.c)

# ARRAYS, rows from the bottom, plates from the left
ARRAYS = {
    "cascode": [["XCa1"]],
    "tap": [["XCb1"]],
    "left": [["XCd3", "XCd4", "XCd5"], ["XCd1", "XCd2", "XCb2"]],
    "right": [["XCb3", "XCc1", "XCc2"]],
}

# DAMPED ARRAYS: array -> its resistor from the sheet's net to vss
DAMPING = {"left": "XRdl", "right": "XRdr"}
HEAD = 4.0          # each rsil landing: Metal1 beyond the head under a Metal1-Metal5 stack, 0.2 ohm of cuts an end

# GROUPS, by the point that each holds at RF ground
GROUPS = {
    "a": ["XCa1"],
    "b": ["XCb1", "XCb2", "XCb3"],
    "c": ["XCc1", "XCc2"],
    "d": ["XCd1", "XCd2", "XCd3", "XCd4", "XCd5"],
}

_cells = {}


def plate(instance):
    """The kit cell of one plate, shared by plates of equal size."""
    model, params, nodes = SIZES[instance]
    if model != "cap_cmim" or nodes[0] != "vdd":
        raise ValueError(f"{instance}: not a cap_cmim with its top plate on vdd")
    key = (params["w"], params["l"])
    if key not in _cells:
        _cells[key] = kit.pcell("cmim", PREFIX, w=params["w"], l=params["l"])
    return _cells[key], kit.microns(params["w"]), kit.microns(params["l"])


def picofarad(instance):
    """Nominal capacitance of one plate: 1.5 fF/um2 and 0.04 fF/um of edge (the kit's cmim_core)."""
    _, params, _ = SIZES[instance]
    w, l = kit.microns(params["w"]), kit.microns(params["l"])
    return 1.5e-3 * w * l + 0.04e-3 * 2 * (w + l)


def sheet_net(name):
    """The net of an array's Metal5 sheet: its plates' bottom plates, one net an array; vss unless damped."""
    nets = {SIZES[instance][2][1] for row in ARRAYS[name] for instance in row}
    if len(nets) != 1:
        raise ValueError(f"{name}: bottom plates on {sorted(nets)}, one net an array")
    net = nets.pop()
    resistor = DAMPING.get(name)
    if resistor is None and net != "vss":
        raise ValueError(f"{name}: bottom plates on {net} with no damping resistor")
    if resistor is not None:
        model, _, nodes = SIZES[resistor]
        if model != "rsil" or nodes != [net, "vss", "vss"]:
            raise ValueError(f"{resistor}: not an rsil from {net} to vss")
    return net


def draw_array(name):
    """One array as a cell with the lower left of its MIM at the origin.

    Returns the cell and its boxes (x0, y0, x1, y1): mim (all plates), top (the TopMetal1 sheet), bottom (the
    Metal5 sheet), and plates: instance -> its MIM box; and net: the sheet's net."""
    rows = ARRAYS[name]
    cell = gdstk.Cell(f"jorna_decap_{name}")
    widths = None
    y = 0.0
    plates, tops = {}, []
    for row in rows:
        drawn = [plate(instance) for instance in row]
        row_w = [w for _, w, _ in drawn]
        heights = {l for _, _, l in drawn}
        if len(heights) != 1:
            raise ValueError(f"{name}: plates of one row differ in height")
        if widths is not None and row_w != widths:
            raise ValueError(f"{name}: columns differ in width from row to row")
        widths = row_w
        x = 0.0
        for instance, (cap, w, l) in zip(row, drawn):
            (mx0, my0), _ = kit.largest(cap, "MIM")
            kit.place(cell, cap, x - mx0, y - my0)
            (tx0, ty0), (tx1, ty1) = kit.largest(cap, "TopMetal1")
            tops.append((x - mx0 + tx0, y - my0 + ty0, x - mx0 + tx1, y - my0 + ty1))
            plates[instance] = (x, y, x + w, y + l)
            x += w + GAP
        y += heights.pop() + GAP
    mim = (0.0, 0.0, x - GAP, y - GAP)
    top = (min(b[0] for b in tops), min(b[1] for b in tops), max(b[2] for b in tops), max(b[3] for b in tops))
    bottom = (-RING, -RING, mim[2] + RING, mim[3] + RING)
    # THE SHEETS: TopMetal1 across the gaps between top plates, Metal5 across the rings
    kit.rect(cell, "TopMetal1", *top)
    kit.rect(cell, "Metal5", *bottom)
    return cell, {"mim": mim, "top": top, "bottom": bottom, "plates": plates, "net": sheet_net(name)}


def draw_damping(name):
    """An array's damping resistor as a cell, its body upright with the lower left of its body at the origin: the
    kit's rsil, and on each head Metal1 out HEAD beyond it under a Metal1-Metal5 stack as wide as the body.

    Returns the cell and its boxes (x0, y0, x1, y1): sheet (the upper landing, into the array's sheet), vss (the
    lower landing)."""
    _, params, _ = SIZES[DAMPING[name]]
    res = kit.pcell("rsil", PREFIX, w=params["w"], l=params["l"], b=int(params["b"]))
    heads = sorted(kit.shapes(res, "Metal1"), key=lambda b: b[0][1])
    w = kit.microns(params["w"])
    cell = gdstk.Cell(f"jorna_damping_{name}")
    kit.place(cell, res, 0.0, 0.0)          # the PCell's body starts at its origin
    (l0, l1), (h0, h1) = heads[0], heads[-1]
    low = (0.0, l0[1] - HEAD, w, l1[1])
    high = (0.0, h0[1], w, h1[1] + HEAD)
    for x0, y0, x1, y1 in (low, high):
        kit.rect(cell, "Metal1", x0, y0, x1, y1)
    stack_low = (0.0, low[1], w, low[1] + HEAD)
    stack_high = (0.0, high[3] - HEAD, w, high[3])
    kit.via_stack(cell, "Metal1", "Metal5", *stack_low)
    kit.via_stack(cell, "Metal1", "Metal5", *stack_high)
    return cell, {"sheet": stack_high, "vss": stack_low}


def draw():
    """Every array: name -> (cell, boxes), and the damped arrays' resistors: name -> (cell, boxes)."""
    found = [instance for rows in ARRAYS.values() for row in rows for instance in row]
    plates = [name for name, (model, _, _) in SIZES.items() if model == "cap_cmim"]
    if sorted(found) != sorted(plates) or sorted(found) != sorted(sum(GROUPS.values(), [])):
        raise ValueError("the arrays and groups must hold every plate of circuit/jorna_decap.spice once")
    resistors = [name for name, (model, _, _) in SIZES.items() if model != "cap_cmim"]
    if sorted(resistors) != sorted(DAMPING.values()):
        raise ValueError("every resistor of circuit/jorna_decap.spice must damp one array")
    return {name: draw_array(name) for name in ARRAYS}, {name: draw_damping(name) for name in DAMPING}


# SERIES IMPEDANCE OF A GROUP
MU0 = 4e-7 * math.pi        # H/m
MODEL_OHM = 0.055           # the kit's cap_cmim: R1 = 55 mohm in series with each plate


def spreading(sheet, length, width):
    """A plate fed along one whole edge of width `width`: a third of its squares, an RC line (ohm)."""
    return sheet * length / width / 3.0


def pair_ph(height, length, width):
    """A vdd strap over its vss return, both `width` wide, `height` apart: mu0 h l / w (pH)."""
    return MU0 * height * length / width * 1e12 * 1e-6


if __name__ == "__main__":
    for group, names in GROUPS.items():
        print(f"group {group}: {sum(picofarad(n) for n in names):.2f} pF in {len(names)} plates")
    print(f"all: {sum(picofarad(n) for n, (model, _, _) in SIZES.items() if model == 'cap_cmim'):.2f} pF")
