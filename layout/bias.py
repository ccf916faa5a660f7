"""Layout of jorna_bias: the PTAT reference, with its pair, cascodes, rppd string and PMOS mirror."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

PREFIX = "bias"
SIZES = kit.sizes("circuit/jorna_bias.spice")

# FLOORPLAN (um)
GAP = 0.8                   # active to active in a row
TIE = 0.6                   # tie strip width
TIE_GAP = 1.0               # tie strip to the nearest device
STRAP = 3.0                 # vdd and vss strap width
PORT = 1.0                  # room for the right-edge port stacks
RES_X0 = 2.0
RES_PX, RES_PY = 3.3, 1.7   # pSD and EXTBlock of neighbours overlap
RES_COLS, RES_ROWS = 19, 5  # 95 units, one dummy all round
BAR = (-0.75, -0.35)        # gate Metal1 bar below the active
RISER = 0.6                 # default Metal3 riser width


# DEVICES
def finger(name):
    model, params, _ = SIZES[name]
    return kit.microns(params["w"]) / int(params["ng"])


def split(name, ng):
    """Params of an ng-finger part of a schematic device."""
    model, params, _ = SIZES[name]
    return model, {"w": f"{finger(name) * ng:g}u", "l": params["l"], "ng": ng}


def whole(name):
    model, params, _ = SIZES[name]
    return model, {"w": params["w"], "l": params["l"], "ng": int(params["ng"])}


def nets_of(name):
    d, g, s, _ = SIZES[name][2]
    return (s, g, d)


def device_cell(model, params):
    return kit.pcell("nmos" if "nmos" in model else "pmos", PREFIX, **params)


def active_box(cell):
    return max(kit.shapes(cell, "Activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))


class Device:
    """One placed MOS PCell: straps, active and nets in block coordinates."""

    def __init__(self, top, model, params, x, y, nets, dummy=False):
        self.kind = "nmos" if "nmos" in model else "pmos"
        self.cell = device_cell(model, params)
        kit.place(top, self.cell, x, y)
        (ax0, ay0), (ax1, ay1) = active_box(self.cell)
        self.x0, self.y0, self.x1, self.y1 = x + ax0, y + ay0, x + ax1, y + ay1
        straps = sorted({round(b[0][0], 3) for b in kit.shapes(self.cell, "Metal1")})
        self.straps = [(x + s, x + s + 0.16) for s in straps]
        self.source, self.gate, self.drain = nets
        self.dummy = dummy
        self.bar = None

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2

    def strap_net(self, index):
        return self.source if index % 2 == 0 else self.drain


# PRIMITIVES
def contacts(cell, x0, y0, x1, y1, pitch=0.36):
    nx = max(1, int((x1 - x0 - 0.16) // pitch) + 1)
    ny = max(1, int((y1 - y0 - 0.16) // pitch) + 1)
    sx = x0 + (x1 - x0 - (nx - 1) * pitch - 0.16) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * pitch - 0.16) / 2
    for i in range(nx):
        for j in range(ny):
            kit.rect(cell, "Cont", sx + i * pitch, sy + j * pitch, sx + i * pitch + 0.16, sy + j * pitch + 0.16)


def tie(cell, kind, x0, y0, x1, y1):
    """Substrate (ptap) or well (ntap) tie strip."""
    kit.rect(cell, "Activ", x0, y0, x1, y1)
    if kind == "ptap":
        kit.rect(cell, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    kit.rect(cell, "Metal1", x0, y0, x1, y1)
    contacts(cell, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def nmos_slots(band):
    """Six 0.8 um tracks spread over an NMOS band."""
    pitch = (band - 1.2 - 0.8) / 5
    assert pitch >= 1.1, "NMOS band too short for six tracks"
    return [(0.5 + k * pitch, 1.3 + k * pitch) for k in range(6)]


def pmos_slots(band):
    """vdd and ibias wide, four narrow tracks above them."""
    heights = [1.2, 1.0, 0.6, 0.6, 0.6, 0.6]
    space = (band - 0.6 - sum(heights)) / (len(heights) - 1)
    assert space >= 0.3, "PMOS band too short for six tracks"
    slots, y = [], 0.3
    for h in heights:
        slots.append((y, y + h))
        y += h + space
    return slots


# ROWS
class Row:
    """Devices on one baseline, Metal2 tracks over their band, gate bars below."""

    def __init__(self, top, y, band, slots):
        self.top, self.y, self.band, self.slots = top, y, band, slots
        self.devices = []
        self.spans = {}

    def add(self, model, params, x, nets, dummy=False):
        device = Device(self.top, model, params, x, self.y, nets, dummy)
        self.devices.append(device)
        return device

    def after(self, model, params, nets, dummy=False):
        return self.add(model, params, self.devices[-1].x1 + GAP, nets, dummy)

    def reach(self, net, x0, x1):
        lo, hi = self.spans.get(net, (x0, x1))
        self.spans[net] = (min(lo, x0), max(hi, x1))

    def slot(self, net):
        ya, yb = self.slots[net]
        return self.y + ya, self.y + yb

    def draw(self, risers, ties):
        top = self.top
        by0, by1 = self.y + BAR[0], self.y + BAR[1]
        for device in self.devices:
            bulk = "vss" if device.kind == "nmos" else "vdd"
            # straps to tracks; a dummy's straps also reach down to its bar
            for index, (sx0, sx1) in enumerate(device.straps):
                net = bulk if device.dummy else device.strap_net(index)
                low = by0 if device.dummy else device.y0
                kit.rect(top, "Metal1", sx0, low, sx1, max(device.y1, self.y + self.band))
                ya, yb = self.slot(net)
                xc, yc = (sx0 + sx1) / 2, (ya + yb) / 2
                kit.rect(top, "Metal1", xc - 0.155, yc - 0.2, xc + 0.155, yc + 0.2)
                kit.via_array(top, "Via1", xc - 0.155, yc - 0.2, xc + 0.155, yc + 0.2)
                self.reach(net, sx0, sx1)
            # gate bar
            gx0, gx1 = device.x0, device.x1
            if gx1 - gx0 < 2.0:
                gx0, gx1 = device.centre - 1.0, device.centre + 1.0
            device.bar = (gx0, gx1)
            kit.rect(top, "GatPoly", gx0, by0, gx1, self.y - 0.15)
            kit.rect(top, "Metal1", gx0, by0, gx1, by1)
            contacts(top, gx0 + 0.2, by0 + 0.12, gx1 - 0.2, by1 - 0.12, pitch=0.5)
        # neighbours on one gate net share a bar
        groups = []
        for previous, device in zip([None] + self.devices, self.devices):
            if device.dummy:
                continue
            if groups and groups[-1]["gate"] == device.gate and groups[-1]["last"] is previous:
                kit.rect(top, "GatPoly", previous.bar[1] - 0.1, by0, device.bar[0] + 0.1, self.y - 0.15)
                kit.rect(top, "Metal1", previous.bar[1] - 0.1, by0, device.bar[0] + 0.1, by1)
                groups[-1].update(x1=device.bar[1], last=device)
            else:
                groups.append({"gate": device.gate, "x0": device.bar[0], "x1": device.bar[1], "last": device,
                               "fed": False})
        # risers: bars and tracks of their net
        for net, x, width, y0, y1 in risers:
            for group in groups:
                if group["gate"] == net and group["x0"] + width / 2 <= x <= group["x1"] - width / 2 \
                        and y0 <= by0 + 0.01 and y1 >= by1 - 0.01:
                    kit.via_stack(top, "Metal1", "Metal3", x - width / 2, by0, x + width / 2, by1)
                    group["fed"] = True
            if net in self.spans:
                ya, yb = self.slot(net)
                if y0 <= ya + 0.01 and y1 >= yb - 0.01:
                    self.reach(net, x - width / 2, x + width / 2)
                    kit.via_array(top, "Via2", x - width / 2, ya, x + width / 2, yb)
        unfed = [g["gate"] for g in groups if not g["fed"]]
        assert not unfed, f"gate bars at y={self.y} reach no riser: {unfed}"
        # tracks down to the tie columns of their net
        for net, tx in ties:
            if net in self.spans:
                ya, yb = self.slot(net)
                self.reach(net, tx, tx + TIE)
                kit.via_array(top, "Via1", tx, ya, tx + TIE, yb)
        for net, (x0, x1) in self.spans.items():
            ya, yb = self.slot(net)
            kit.rect(top, "Metal2", x0 - 0.1, ya, x1 + 0.1, yb)


# RESISTOR ARRAY
def resistor_array(top, y0):
    """95 rppd units in series, a serpentine of 19 columns of 5, inside a ring of shorted dummies."""
    _, params, _ = SIZES["XR1"]
    unit = kit.pcell("rppd", PREFIX, w=params["w"], l=params["l"], b=0)
    cols, rows = RES_COLS + 2, RES_ROWS + 2
    for i in range(cols):
        for j in range(rows):
            kit.place(top, unit, RES_X0 + i * RES_PX, y0 + j * RES_PY)
    heads = sorted(kit.shapes(unit, "Metal1"), key=lambda b: b[0][1])
    (hx0, lo0), (hx1, lo1) = heads[0]     # head at the unit's bottom
    (_, hi0), (_, hi1) = heads[-1]        # head at its top

    def ox(i):
        return RES_X0 + i * RES_PX

    def oy(j):
        return y0 + j * RES_PY

    # dummy ring as one Metal1 ring, down to the vss strap
    x_end = ox(cols - 1) + hx1
    kit.rect(top, "Metal1", ox(0) + hx0, oy(0) + lo0, x_end, oy(0) + hi1)
    kit.rect(top, "Metal1", ox(0) + hx0, oy(rows - 1) + lo0, x_end, oy(rows - 1) + hi1)
    kit.rect(top, "Metal1", ox(0) + hx0, oy(0) + lo0, ox(0) + hx1, oy(rows - 1) + hi1)
    kit.rect(top, "Metal1", ox(cols - 1) + hx0, oy(0) + lo0, x_end, oy(rows - 1) + hi1)
    kit.rect(top, "Metal1", ox(0) + hx0, STRAP - 0.1, x_end, oy(0) + lo0)
    # series chain
    for k in range(RES_COLS):
        i = k + 1
        for j in range(1, RES_ROWS):
            kit.rect(top, "Metal1", ox(i) + hx0, oy(j) + hi0, ox(i) + hx1, oy(j + 1) + lo1)
        if k == RES_COLS - 1:
            break
        if k % 2 == 0:
            kit.rect(top, "Metal1", ox(i) + hx0, oy(RES_ROWS) + hi0, ox(i + 1) + hx1, oy(RES_ROWS) + hi1)
        else:
            kit.rect(top, "Metal1", ox(i) + hx0, oy(1) + lo0, ox(i + 1) + hx1, oy(1) + lo1)
    # last unit to vss through the top dummy row
    assert RES_COLS % 2 == 1, "the chain must end at the top"
    kit.rect(top, "Metal1", ox(RES_COLS) + hx0, oy(RES_ROWS) + hi0, ox(RES_COLS) + hx1, oy(rows - 1) + lo0)
    # first unit's free head: vr
    vr = (ox(1) + (hx0 + hx1) / 2, oy(1) + lo0, oy(1) + lo1)
    return vr, oy(rows - 1) + hi1 + 0.18


# BLOCK
def draw():
    top = gdstk.Cell("jorna_bias")
    band_n = max(finger("XMN1"), finger("XMC1"))
    band_s = max(finger("XMS2"), finger("XMS3"))
    band_p = max(finger("XMP1"), finger("XMO1"), finger("XMS1"))
    ns = nmos_slots(band_n)
    ps = pmos_slots(band_p)

    # VERTICAL STACK
    (vr_x, vr_y0, vr_y1), res_top = resistor_array(top, STRAP + 1.0)
    strip = [kit.snap(res_top + 1.6)]
    nrow_y = [strip[0] + TIE + 1.4 + r * (band_n + 2.0) for r in range(3)]
    strip.append(nrow_y[-1] + band_n + 1.0)
    misc_y = strip[1] + TIE + 1.4
    strip.append(misc_y + band_s + 1.0)
    nwell_y0 = strip[2] + TIE + 1.4
    strip_nw = nwell_y0 + 0.5
    prow_y = [strip_nw + TIE + 1.2 + r * (band_p + 2.0) for r in range(3)]
    vdd_y0 = prow_y[-1] + band_p + 1.0
    vdd_y1 = vdd_y0 + STRAP
    x_left = 0.5                          # left tie columns
    x_dev = x_left + TIE + TIE_GAP        # first device of every row

    # NMOS PAIR AND CASCODES: two 3 x 3 arrays, the single device at each centre, dummy columns
    nslots = dict(zip(["vr", "d2", "vp", "vss", "vn", "vc"], ns))
    vss3 = ("vss", "vss", "vss")
    dummy_n = split("XMN1", 2)
    nrows, pair, casc = [], [], []
    for r, y in enumerate(nrow_y):
        row = Row(top, y, band_n, nslots)
        row.add(*dummy_n, x_dev, vss3, dummy=True)
        pair.append([row.after(*whole(n), nets_of(n)) for n in
                     (["XMN2_1", "XMN1", "XMN2_1"] if r == 1 else ["XMN2_1"] * 3)])
        x_mid = row.after(*dummy_n, vss3, dummy=True).x1 + TIE_GAP
        row.add(*dummy_n, x_mid + TIE + TIE_GAP, vss3, dummy=True)
        casc.append([row.after(*whole(n), nets_of(n)) for n in
                     (["XMC2_1", "XMC1", "XMC2_1"] if r == 1 else ["XMC2_1"] * 3)])
        x_right = row.after(*dummy_n, vss3, dummy=True).x1 + TIE_GAP
        nrows.append(row)

    # START-UP ROW: XMS2 under the vn riser, XMS3 beside it
    misc = Row(top, misc_y, band_s, {"su": ns[0], "vp": ns[2], "vss": ns[3], "vc": ns[5]})
    vn_x = pair[0][0].centre
    (ax0, _), (ax1, _) = active_box(device_cell(*whole("XMS2")))
    xms2 = misc.add(*whole("XMS2"), vn_x - (ax1 - ax0) / 2, nets_of("XMS2"))
    xms3 = misc.add(*whole("XMS3"), xms2.x1 + 2.7, nets_of("XMS3"))

    # PMOS ROWS in one NWell: outputs split into parallel parts, mirror pair in the middle row
    pslots = [
        {"vdd": ps[0], "ibias": ps[1], "iref_sf": ps[2], "su": ps[3]},
        {"vdd": ps[0], "ibias": ps[1], "iptat_dac": ps[2], "vc": ps[3], "vp": ps[4], "iptat_det": ps[5]},
        {"vdd": ps[0], "ibias": ps[1], "iref_sf": ps[2]},
    ]
    dummy_p = split("XMP1", 2)
    vdd3 = ("vdd", "vdd", "vdd")
    p1, p2, p3 = prows = [Row(top, y, band_p, s) for y, s in zip(prow_y, pslots)]
    xms1 = p1.add(*whole("XMS1"), x_dev, nets_of("XMS1"))
    p1.after(*dummy_p, vdd3, dummy=True)
    xmo1a = p1.after(*split("XMO1", 20), nets_of("XMO1"))
    xmo2a = p1.after(*split("XMO2", 10), nets_of("XMO2"))
    xmo1b = p1.after(*split("XMO1", 20), nets_of("XMO1"))
    p1.after(*dummy_p, vdd3, dummy=True)
    p2.add(*dummy_p, x_dev, vdd3, dummy=True)
    for name, ng in [("XMO1", 20), ("XMO3", 2), ("XMP1", 0), ("XMP2", 0), ("XMO4", 0), ("XMO3", 2), ("XMO1", 20)]:
        part = p2.after(*(split(name, ng) if ng else whole(name)), nets_of(name))
        if name == "XMP2":
            xmp2 = part
    p2.after(*dummy_p, vdd3, dummy=True)
    p3.add(*dummy_p, x_dev, vdd3, dummy=True)
    p3.after(*split("XMO2", 10), nets_of("XMO2"))
    p3.after(*split("XMO1", 20), nets_of("XMO1"))
    p3.after(*split("XMO1", 20), nets_of("XMO1"))
    p3.after(*dummy_p, vdd3, dummy=True)
    x_nright = max(row.devices[-1].x1 for row in prows) + TIE_GAP
    x_nwell = x_nright + TIE + 0.4
    width = max(x_right + TIE, x_nwell) + PORT

    # SUPPLY STRAPS
    tie(top, "ptap", 0.3, 0.3, width - 0.3, STRAP - 0.3)
    kit.via_stack(top, "Metal1", "Metal3", 0.0, 0.0, width, STRAP)
    kit.rect(top, "NWell", 0.0, nwell_y0, x_nwell, vdd_y1)
    tie(top, "ntap", x_left, vdd_y0 + 0.2, x_nright + TIE, vdd_y1 - 0.3)
    kit.via_stack(top, "Metal1", "Metal3", 0.0, vdd_y0, width, vdd_y1)

    # SUBSTRATE TIES round the arrays and the start-up row, joined to the vss strap
    for x in [x_left, x_right]:
        for ya, yb in zip(strip, strip[1:]):
            tie(top, "ptap", x, ya + TIE, x + TIE, yb)
        kit.rect(top, "Metal1", x, STRAP - 0.1, x + TIE, strip[0])
    tie(top, "ptap", x_mid, strip[0] + TIE, x_mid + TIE, strip[1])
    for y in strip:
        tie(top, "ptap", x_left, y, x_right + TIE, y + TIE)

    # WELL TIES round the PMOS rows, joined to the vdd strap
    for x in [x_left, x_nright]:
        tie(top, "ntap", x, strip_nw + TIE, x + TIE, vdd_y0 + 0.2)
    tie(top, "ntap", x_left, strip_nw, x_nright + TIE, strip_nw + TIE)

    # RISERS on Metal3: net, x, width, y0, y1
    def bar(row):
        return row.y + BAR[0], row.y + BAR[1]

    n0, n2 = nrows[0], nrows[-1]
    risers = [
        ("vr", vr_x, RISER, vr_y0, n2.slot("vr")[1]),
        ("d2", pair[0][1].centre, RISER, n0.slot("d2")[0], n2.slot("d2")[1]),
        ("vn", vn_x, RISER, bar(n0)[0], bar(misc)[1]),
        ("vc", casc[0][1].centre, RISER, bar(n0)[0], p2.slot("vc")[1]),
        ("vp", xmp2.centre, RISER, n0.slot("vp")[0], bar(p3)[1]),
        ("su", xms3.centre, RISER, bar(misc)[0], p1.slot("su")[1]),
        ("vss", xms1.x0 + 2.0, RISER, misc.slot("vss")[0], bar(p1)[1]),
        ("ibias", xms1.x0 + 8.0, 2.0, p1.slot("ibias")[0], vdd_y0 - 0.6),
        ("iref_sf", xmo2a.centre, 1.0, p1.slot("iref_sf")[0], vdd_y0 - 0.6),
        ("vdd", xmo1a.centre, 1.5, p1.slot("vdd")[0], vdd_y1),
        ("vdd", xmo1b.centre, 1.5, p1.slot("vdd")[0], vdd_y1),
    ]
    for i, (net, x, w, y0, y1) in enumerate(risers):
        for other, xo, wo, yo0, yo1 in risers[i + 1:]:
            if y0 < yo1 + 0.5 and yo0 < y1 + 0.5:
                assert abs(x - xo) >= (w + wo) / 2 + 0.4, f"risers {net} and {other} collide"
        kit.rect(top, "Metal3", x - w / 2, y0, x + w / 2, y1)
    kit.via_stack(top, "Metal1", "Metal3", vr_x - RISER / 2, vr_y0, vr_x + RISER / 2, vr_y1)

    # ROUTE ROWS
    ptaps = [("vss", x) for x in (x_left, x_mid, x_right)]
    for row in nrows:
        row.draw(risers, ptaps)
    misc.draw(risers, ptaps[:1])
    for row in prows:
        row.draw(risers, [("vdd", x_left), ("vdd", x_nright)])

    # PORTS: ibias and iref_sf up over the vdd strap on Metal4, the PTAT outputs right on Metal4
    for net, x, w, y0, y1 in risers:
        if net in ("ibias", "iref_sf"):
            kit.rect(top, "Metal4", x - w / 2, y1 - 0.8, x + w / 2, vdd_y1)
            kit.via_array(top, "Via3", x - w / 2, y1 - 0.8, x + w / 2, y1)
            kit.label(top, net, "Metal4", x, vdd_y1 - 0.3)
    for net in ["iptat_dac", "iptat_det"]:
        ya, yb = p2.slot(net)
        kit.rect(top, "Metal2", p2.spans[net][0], ya, width, yb)
        kit.via_stack(top, "Metal2", "Metal4", width - PORT, ya, width, yb)
        kit.label(top, net, "Metal4", width - 0.3, (ya + yb) / 2)
    kit.label(top, "vdd", "Metal3", width / 2, (vdd_y0 + vdd_y1) / 2)
    kit.label(top, "vss", "Metal3", width / 2, STRAP / 2)
    return top


if __name__ == "__main__":
    kit.write_block(draw())
