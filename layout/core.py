"""Layout of jorna_core: the five blocks placed and wired, ports labelled on the edges toward coils and pads.

Floorplan (um, origin at the bottom left):
  left    the input block: rfin, lb, b and e on its left edge, toward the pad and the coils;
  middle  the cascode row, the tank capacitors above it, tank_p and tank_s up to the top edge on TopMetal2;
  right   the bias block at the bottom, the buffer above it: out, vb2, iptat_dac and iptat_det on the right edge;
  bottom  a Metal3-Metal4 ground rail along the whole core;
  top     the decoupling (layout/decap.py): a band of MIM plates over the input and the buffer, the tank
          columns through it, the vdd pin between them where the coils' common end lands; one more array
          over the cascode's vdd tab, between the tank and the vdd lane.
Supply returns: the tank capacitors' bottom plates are vdd, fed from the coils' tap down the channel between the
tank columns; the tap's and the cascode's arrays reach vss over a Metal4 plane under the tank, and the left and
right arrays' sheets (dec_l, dec_r) each through its damping resistor, drawn at the sheet's vss edge.
Each block draws its own devices, substrate ties and wells; this script only places them and draws straps.
Block labels are dropped, so that the top cell's labels name the core's ports alone.
"""

import json
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias  # noqa: E402
import buffer  # noqa: E402
import cascode  # noqa: E402
import decap  # noqa: E402
import input_stage  # noqa: E402
import kit  # noqa: E402
import tank  # noqa: E402

NAME = "jorna_core"
GAP = 6.0          # input to cascode: the ground strap runs in it
RAIL = 4.0         # ground rail under the core, Metal3 and Metal4
STRAP = 4.0        # ground and vdd straps, Metal5
TM2_W = 3.0        # tank_p and tank_s on TopMetal2, as wide as the tank's landings
TANK_GAP = 5.4     # cascode top to the tank's bottom edge
LANE = 12.0        # cascode to bias: the ibias and vdd straps run in it
BIAS_GAP = 3.0     # bias top to buffer bottom
WIDE = 0.8         # Metal4-5 between wide lines of different nets (Mn.f 0.6)
LANDING = 4.0      # vdd landings on Metal5, over the cascode's vdd tab and the buffer's vdd bus
BAND_GAP = 4.2     # buffer top to the band's plates: the buffer's vdd landing and WIDE
BAND_X = 3.8       # tank_p column to the right array's plates
TM1_SPACE = 1.64   # TM1.b
TM2_SPACE = 2.0    # TM2.b; the vdd pin runs beside the tank columns for less than 50 um (TM2.bR)
TAP = 14.0         # the tap's bridge across the tank columns, at the top edge
STRAP_W = 28.4     # straps on Metal4-5: under 30 um, the widest that needs no slit (Slt.c)
DAMP_W = 24.0      # the left array's vss strap beside the input, up to its damping resistor
DAMP_X = 1.0       # the right array's damping resistor to the tank_p stack on its right
CASD_VIAS = 8.0    # the Metal4 plane under the tank into the cascode array's sheet, with Via4 there
END = 3.0          # Via4 rows at each end of a Metal4-5 strap


def port(cell, name):
    """(layer, (x0, y0, x1, y1)) of a block's port: the largest shape on its label's metal under the label."""
    flat = cell.copy(f"{cell.name}_flat").flatten()
    for text in cell.get_labels(depth=0):
        if text.text != name:
            continue
        hits = [p.bounding_box() for p in flat.polygons
                if p.layer == text.layer and p.datatype == 0 and p.contain(text.origin)]
        if hits:
            (x0, y0), (x1, y1) = max(hits, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
            layer = next(metal for metal, (number, _) in kit.LAYER.items() if number == text.layer)
            return layer, (x0, y0, x1, y1)
    raise ValueError(f"{cell.name}: no port {name}")


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def unlabelled(cell):
    """The block as a sub-cell: its texts removed (the core's ports are labelled in the top cell)."""
    cell.remove(*cell.labels)
    return cell


def draw():
    blocks = {"input": input_stage.draw(), "cascode": cascode.draw(), "tank": tank.draw(),
              "buffer": buffer.draw(), "bias": bias.draw()}
    ports = {block: {text.text: port(cell, text.text) for text in cell.get_labels(depth=0)}
             for block, cell in blocks.items()}
    box = {block: cell.bounding_box() for block, cell in blocks.items()}
    top = gdstk.Cell(NAME)
    at = {}

    # PLACEMENT
    # input at the origin
    at["input"] = (0.0, 0.0)
    in_w = box["input"][1][0]
    # cascode: its x bus level with the input's x landing, GAP to the right
    in_x = ports["input"]["x"][1]
    cas_x = ports["cascode"]["x"][1]
    at["cascode"] = (kit.snap(in_w + GAP - box["cascode"][0][0]),
                     kit.snap((in_x[1] + in_x[3]) / 2 - (cas_x[1] + cas_x[3]) / 2))
    cas_box = moved((*box["cascode"][0], *box["cascode"][1]), *at["cascode"])
    # tank above the cascode, its tank_s landing over the cascode's tank_s strap
    cas_s = moved(ports["cascode"]["tank_s"][1], *at["cascode"])
    tank_s = ports["tank"]["tank_s"][1]
    at["tank"] = (kit.snap((cas_s[0] + cas_s[2]) / 2 - (tank_s[0] + tank_s[2]) / 2),
                  kit.snap(cas_box[3] + TANK_GAP - box["tank"][0][1]))
    # bias at the bottom right, LANE to the right of the cascode
    at["bias"] = (kit.snap(cas_box[2] + LANE - box["bias"][0][0]), 0.0)
    # buffer above the bias, its iref_sf strip over the bias's iref_sf port
    bias_i = moved(ports["bias"]["iref_sf"][1], *at["bias"])
    buf_i = ports["buffer"]["iref_sf"][1]
    at["buffer"] = (kit.snap((bias_i[0] + bias_i[2]) / 2 - (buf_i[0] + buf_i[2]) / 2),
                    kit.snap(bias_i[3] + BIAS_GAP - box["buffer"][0][1]))
    for block, cell in blocks.items():
        kit.place(top, unlabelled(cell), *at[block])
    p = {block: {name: (layer, moved(b, *at[block])) for name, (layer, b) in names.items()}
         for block, names in ports.items()}
    width = max(moved((*box[b][0], *box[b][1]), *at[b])[2] for b in blocks)
    height = max(moved((*box[b][0], *box[b][1]), *at[b])[3] for b in blocks)
    # the decoupling band along the top: its plates start above the buffer's vdd landing
    arrays, dampers = decap.draw()
    blocks_top = height
    yb = kit.snap(blocks_top + BAND_GAP)
    yt = yb + arrays["right"][1]["mim"][3]
    height = kit.snap(yt + decap.RING)

    # GROUND: RAIL UNDER THE CORE, STRAP BESIDE THE INPUT, STRAP OVER THE BIAS TO THE BUFFER
    kit.rect(top, "Metal3", 0.0, -RAIL, width, 0.0)
    kit.rect(top, "Metal4", 0.0, -RAIL, width, 0.0)
    kit.via_array(top, "Via3", 0.0, -RAIL, width, 0.0)
    g0 = kit.snap(in_w + 1.0)
    g1 = g0 + STRAP
    tank_box = moved((*box["tank"][0], *box["tank"][1]), *at["tank"])
    tank_g = p["tank"]["vss"][1]
    kit.rect(top, "Metal5", g0, -RAIL, g1, tank_g[3])
    kit.via_array(top, "Via4", g0, -RAIL, g1, 0.0)
    kit.rect(top, "Metal5", g0, tank_g[1], tank_g[0] + 1.0, tank_g[3])  # to the tank's substrate tie row
    cas_g = p["cascode"]["vss"][1]
    kit.rect(top, "Metal3", g0, cas_g[1], cas_g[0] + 1.0, cas_g[3])
    kit.via_stack(top, "Metal3", "Metal5", g0, cas_g[1], g1, cas_g[3])
    buf_g = p["buffer"]["vss"][1]
    b0 = kit.snap(buf_g[0] + 0.5)
    kit.rect(top, "Metal5", b0, -RAIL, b0 + 2 * STRAP, buf_g[1] + 2.0)
    kit.via_array(top, "Via4", b0, -RAIL, b0 + 2 * STRAP, 0.0)

    # X: INPUT COLLECTOR BAND TO THE CASCODE'S X BUS, METAL4 UNDER THE GROUND STRAP
    xb = p["cascode"]["x"][1]
    kit.rect(top, "Metal4", in_x[2] - 1.0, xb[1], xb[0] + 1.0, xb[3])

    # TANK_S AND TANK_P: STACKS ON THE CASCODE'S STRAPS, TOPMETAL2 OVER THE TANK TO THE TOP EDGE
    ts = p["cascode"]["tank_s"][1]
    kit.via_stack(top, "Metal5", "TopMetal2", *ts)
    kit.rect(top, "TopMetal2", ts[0], ts[1], ts[2], height)
    land_s = p["tank"]["tank_s"][1]
    kit.via_array(top, "TopVia2", land_s[0], land_s[1], land_s[2], land_s[3])
    tp_bus = p["cascode"]["tank_p"][1]
    land_p = p["tank"]["tank_p"][1]
    tp = (land_p[0], tp_bus[1], land_p[2], tp_bus[3])
    kit.via_array(top, "Via4", *tp)
    up = (tp[0], tp[1], tp[2], kit.snap(cas_box[3] + 2.5))
    kit.via_stack(top, "Metal5", "TopMetal2", *up)
    kit.rect(top, "TopMetal2", tp[0], tp[1], tp[2], height)
    kit.via_array(top, "TopVia2", land_p[0], land_p[1], land_p[2], land_p[3])

    # TANK_P TO THE BUFFER: TOPMETAL2 ALONG THE TOP, DOWN A STACK LEFT OF THE BUFFER TO ITS METAL3 INPUT
    buf_in = p["buffer"]["tank_p"][1]
    buf_box = moved((*box["buffer"][0], *box["buffer"][1]), *at["buffer"])
    s1 = kit.snap(buf_box[0] - 5.0)
    s0 = s1 - 3.0
    t1 = kit.snap(buf_in[1] - 2.7)
    t0 = t1 - 3.5
    kit.rect(top, "TopMetal2", tp[0], t0, s1, t1)
    kit.via_stack(top, "Metal3", "TopMetal2", s0, t0, s1, t1)
    kit.rect(top, "Metal3", s0, t1, s1, buf_in[3])
    kit.rect(top, "Metal3", s0, buf_in[1], buf_in[0] + 1.0, buf_in[3])

    # VDD: CASCODE BYPASS PLATE, BIAS STRIP AND BUFFER, ON A METAL5 STRAP IN THE LANE
    v0 = kit.snap(cas_box[2] + LANE - 3.0 - STRAP)
    v1 = v0 + STRAP
    cas_v = p["cascode"]["vdd"][1]
    kit.rect(top, "Metal5", cas_v[2] - 1.0, cas_v[1] + 1.0, v1, cas_v[1] + 11.0)
    bias_v = p["bias"]["vdd"][1]
    buf_v = p["buffer"]["vdd"][1]
    kit.rect(top, "Metal5", v0, cas_v[1] + 1.0, v1, buf_v[3])
    kit.rect(top, "Metal3", v0, bias_v[1], bias_v[0] + 1.0, bias_v[3])
    kit.via_stack(top, "Metal3", "Metal5", v0, bias_v[1], v1, bias_v[3])
    kit.rect(top, "Metal4", v0, buf_v[1], buf_v[0] + 1.0, buf_v[3])
    kit.via_array(top, "Via4", v0, buf_v[1], v1, buf_v[3])

    # IBIAS: INPUT MIRROR TO THE BIAS BLOCK, METAL4 UNDER THE CASCODE AND UP THE LANE
    in_i = p["input"]["ibias"][1]
    bias_ib = p["bias"]["ibias"][1]
    i0 = kit.snap(cas_box[2] + 2.0)
    kit.rect(top, "Metal4", in_i[0] + 0.5, in_i[1], i0 + 1.0, in_i[3])
    kit.via_array(top, "Via3", in_i[0] + 0.5, in_i[1], in_i[2], in_i[3])
    ytop = kit.snap(bias_ib[3] + 1.0)
    kit.rect(top, "Metal4", i0, in_i[1], i0 + 1.0, ytop + 1.0)
    kit.rect(top, "Metal4", i0, ytop, bias_ib[2], ytop + 1.0)
    kit.rect(top, "Metal4", bias_ib[0], bias_ib[3] - 1.0, bias_ib[2], ytop + 1.0)

    # IREF_SF: BIAS PORT UP TO THE BUFFER'S SINK STRIP
    buf_i = p["buffer"]["iref_sf"][1]
    bias_i = p["bias"]["iref_sf"][1]
    kit.rect(top, "Metal4", bias_i[0], bias_i[1], bias_i[2], buf_i[1] + 1.5)
    kit.via_array(top, "Via3", buf_i[0], buf_i[1], buf_i[2], buf_i[1] + 1.5)

    # VB2, IPTAT_DAC AND IPTAT_DET TO THE RIGHT EDGE
    vb2 = p["cascode"]["vb2"][1]
    kit.rect(top, "TopMetal1", vb2[2] - 1.0, vb2[1], width, vb2[3])
    for name in ("iptat_dac", "iptat_det"):
        b = p["bias"][name][1]
        kit.rect(top, "Metal4", b[2] - 1.0, b[1], width, b[3])

    # DECOUPLING: THE ARRAYS
    # top plates on vdd (TopMetal1), bottom plates on their sheet's net (Metal5); positions are MIM corners
    def put(name, x, y):
        cell, b = arrays[name]
        kit.place(top, cell, x, y)
        return {key: moved(value, x, y) for key, value in b.items() if key not in ("plates", "net")}

    tank_y = at["tank"][1]                   # top of the tank's Metal5 plates
    in_top_metal5 = box["input"][1][1]       # the input's Cdc plate (lb) along its top
    cas_flat = blocks["cascode"].copy("cascode_flat").flatten()
    cas_vb2_top = at["cascode"][1] + max(b[1][1] for b in kit.shapes(cas_flat, "TopMetal1"))
    cx = (ts[2] + tp[0]) / 2                 # the channel between the tank columns
    left = put("left", decap.RING, yb - arrays["left"][1]["plates"]["XCd1"][1])
    tap = put("tap", cx - arrays["tap"][1]["mim"][2] / 2, yb)
    right = put("right", tp[2] + BAND_X, yb)
    casd = put("cascode", tank_box[2] + 1.8, cas_box[3] + LANDING + WIDE + decap.RING)
    clear = [
        ("left above the input", left["bottom"][1] - in_top_metal5, WIDE),
        ("left to tank_s", ts[0] - left["mim"][2], 3.0),
        ("tap between the columns", min(tap["mim"][0] - ts[2], tp[0] - tap["mim"][2]), 2.5),
        ("right inside the core", width - right["bottom"][2], 0.0),
        ("cascode array to the vdd lane", v0 - casd["bottom"][2], WIDE),
        ("cascode array under tank_p", t0 - casd["bottom"][3], 3.0),
        ("tap under its bridge", yt - TAP - tap["mim"][3], decap.GAP),
    ]
    for what, space, need in clear:
        if space < need - 1e-6:
            raise ValueError(f"decoupling: {what} {space:.2f} um, needs {need:.2f}")

    # B: THE COILS' TAP. A TopMetal1 bridge across the tank columns at the top edge, the tap's plate up into it,
    # the vdd pin on TopMetal2 over the bridge between the columns. No Metal5 across: each sheet keeps its net
    bridge = (left["bottom"][2], kit.snap(yt - TAP), right["bottom"][0], height)
    tm1_top = min(left["top"][3], right["top"][3])
    kit.rect(top, "TopMetal1", left["top"][2] - 1.0, bridge[1], right["top"][0] + 1.0, tm1_top)
    kit.rect(top, "TopMetal1", tap["top"][0], tap["top"][1], tap["top"][2], bridge[1] + 1.0)
    pin = (kit.snap(ts[2] + TM2_SPACE), bridge[1], kit.snap(tp[0] - TM2_SPACE), height)
    kit.rect(top, "TopMetal2", *pin)
    kit.via_array(top, "TopVia2", pin[0], pin[1], pin[2], tm1_top)
    # vdd to the tank's plates: the tap's TopMetal1 down the channel over a Metal5 strap, TopVia1 along it, the
    # strap into the plates' join (the tanks' circulating current closes here, beside the coils' tap)
    tank_v = p["tank"]["vdd"][1]
    foot = (tap["bottom"][0], tank_y - 0.3, tap["bottom"][2], tank_y + 3.6)
    if not (foot[0] < tank_v[0] and tank_v[2] < foot[2] and foot[1] < tank_v[3]):
        raise ValueError("the channel's vdd strap misses the tank plates' join")
    kit.rect(top, "Metal5", *foot)
    strap = (kit.snap(cx - STRAP_W / 2), foot[3], kit.snap(cx + STRAP_W / 2), tap["bottom"][1] - WIDE)
    kit.rect(top, "Metal5", *strap)
    kit.rect(top, "TopMetal1", tap["top"][0], strap[1], tap["top"][2], tap["top"][1] + 1.0)
    kit.via_array(top, "TopVia1", tap["top"][0], strap[1], tap["top"][2], strap[3])
    # vss: the tap's sheet down the channel on Metal4, under the vdd strap, to the plane under the tank
    tap_g = (tap["bottom"][0], tank_y - 1.0, tap["bottom"][2], tap["bottom"][1] + END)
    kit.rect(top, "Metal4", *tap_g)
    kit.via_array(top, "Via4", tap_g[0], tap["bottom"][1], tap_g[2], tap_g[3])

    # VSS UNDER THE TANK: a Metal4 plane from the input's ground strap under the tank's plates (vdd, no via
    # there) and its tie row to the cascode array's sheet
    plane = (g0, tank_g[1], kit.snap(casd["bottom"][0] + CASD_VIAS), tank_y)
    kit.rect(top, "Metal4", *plane)
    kit.via_array(top, "Via4", casd["bottom"][0], plane[1], plane[2], plane[3])

    # D: OVER THE INPUT. dec_l: the damping resistor upright under the sheet's lower edge beside the input, its
    # upper landing into the sheet; vss: a Metal4-5 strap from the plane under the tank up to its lower landing
    def damp(name, x, y):
        cell, b = dampers[name]
        kit.place(top, cell, x, y)
        return {key: moved(value, x, y) for key, value in b.items()}

    dl_w = dampers["left"][1]["sheet"][2]
    dl = damp("left", kit.snap(g0 + (DAMP_W - dl_w) / 2),
              left["bottom"][1] + decap.RING - dampers["left"][1]["sheet"][3])
    ls = (g0, tank_g[1], g0 + DAMP_W, dl["vss"][3])
    kit.rect(top, "Metal5", *ls)
    kit.rect(top, "Metal4", *ls)
    kit.via_array(top, "Via4", ls[0], ls[1], ls[2], ls[1] + END)
    kit.via_array(top, "Via4", ls[0], dl["vss"][1] - 0.3 - END, ls[2], dl["vss"][1] - 0.3)

    # A: THE CASCODE. vdd: a Metal5 landing on the cascode's vdd tab and bypass plate, TopMetal1 down into it
    # from the top plate, and a TopMetal1 tab over the vdd lane; vss: the plane under the tank (above)
    land = (cas_v[0], cas_v[3] - 0.1, cas_v[2], cas_box[3] + LANDING)
    kit.rect(top, "Metal5", *land)
    tm1_low = kit.snap(cas_vb2_top + TM1_SPACE + 0.05)   # above the bypass plate's top plate (vb2)
    kit.rect(top, "TopMetal1", land[0], tm1_low, land[2], casd["top"][1] + 1.0)
    kit.via_array(top, "TopVia1", land[0], tm1_low, land[2], land[3])
    kit.rect(top, "TopMetal1", casd["top"][2] - 1.0, casd["top"][1], v1, casd["top"][3])
    kit.via_array(top, "TopVia1", v0, casd["top"][1], v1, casd["top"][3])

    # C: THE FOLLOWER'S DRAIN. vdd: TopMetal1 down from the plates to a Metal4-5 landing on the buffer's vdd
    # bus; dec_r: the damping resistor upright under the sheet's lower edge left of the buffer, clear of the
    # tank_p stack and WIDE above the vdd line; vss: Metal5 from its lower landing into the buffer's ground
    bl = (buf_v[0], buf_v[1], buf_v[2], right["bottom"][1] - WIDE)
    kit.rect(top, "Metal4", *bl)
    kit.rect(top, "Metal5", *bl)
    kit.via_array(top, "Via4", *bl)
    kit.via_array(top, "TopVia1", *bl)
    kit.rect(top, "TopMetal1", bl[0], bl[1], bl[2], right["top"][1] + 1.0)
    dr_w = dampers["right"][1]["sheet"][2]
    dr = damp("right", kit.snap(s0 - DAMP_X - dr_w), buf_v[3] + WIDE - dampers["right"][1]["sheet"][1])
    kit.rect(top, "Metal5", dr["vss"][0], kit.snap(buf_g[3] - 8.0), buf_g[0] + 1.0, dr["vss"][3])
    reach = [
        ("left resistor into its sheet", dl["sheet"][3] - left["bottom"][1], decap.RING),
        ("right resistor into its sheet", dr["sheet"][3] - right["bottom"][1], 1.0),
        ("right resistor's ground above the buffer's", dr["vss"][3] - buf_g[3], 1.0),
        ("right resistor under the sheet", dr["sheet"][0] - right["bottom"][0], 0.0),
    ]
    for what, space, need in reach:
        if space < need - 1e-6:
            raise ValueError(f"damping: {what} {space:.2f} um, needs {need:.2f}")

    # PORTS, IN THE ORDER OF THE SUBCIRCUIT
    edge = 0.4
    for name in ("rfin", "lb", "b", "e"):
        layer, b = p["input"][name]
        kit.label(top, name, layer, edge if name != "rfin" else b[0] + edge, (b[1] + b[3]) / 2, half=0.2)
    kit.label(top, "tank_p", "TopMetal2", (tp[0] + tp[2]) / 2, height - 0.6)
    kit.label(top, "tank_s", "TopMetal2", (ts[0] + ts[2]) / 2, height - 0.6)
    kit.label(top, "vdd", "TopMetal2", cx, height - 0.6)
    out = p["buffer"]["out"][1]
    kit.label(top, "out", "Metal5", width - edge, (out[1] + out[3]) / 2)
    kit.label(top, "vb2", "TopMetal1", width - edge, (vb2[1] + vb2[3]) / 2)
    for name in ("iptat_dac", "iptat_det"):
        b = p["bias"][name][1]
        kit.label(top, name, "Metal4", width - edge, (b[1] + b[3]) / 2, half=0.2)
    kit.label(top, "vss", "Metal3", width / 2, -RAIL / 2)
    return top


def write():
    top = draw()
    cells = [top, *top.dependencies(True)]
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ValueError("two cells of one name in the core")
    library = gdstk.Library(NAME)
    library.add(*cells)
    out = kit.ROOT / "build/gds" / f"{NAME}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    # Q1's drawn base and emitter wiring, for the resistors of circuit/jorna.spice
    r_b, r_e = input_stage.base_emitter_ohms()
    wiring = {"r_b_ohm": round(r_b, 3), "r_e_ohm": round(r_e, 3)}
    (out.parent / f"{NAME}.wiring.json").write_text(json.dumps(wiring, indent=1) + "\n")
    return out, top, wiring


if __name__ == "__main__":
    path, cell, wiring = write()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    print(f"Q1 wiring: base {wiring['r_b_ohm']:.3f} ohm, emitter {wiring['r_e_ohm']:.3f} ohm")
