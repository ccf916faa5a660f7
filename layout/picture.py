"""doc/layout.png: the drawn core at the size it is shown, 1200 px wide.

Blocks and decoupling groups are named where the GDS places them: the block outlines are the cell instances of
build/gds/jorna_core.gds, the plates of each decoupling group are found in its array's instances in the order
of layout/decap.py (rows from the bottom, plates from the left). Ports are the top cell's labels. The layers
are merged and drawn as tints, devices (Activ, GatPoly) strong, wide metals light, so that devices, straps and
capacitor plates can be told apart. The script fails if two labels overlap.

Run: python3 layout/picture.py (make picture), after make layout.
"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, Polygon, Rectangle  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decap  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/jorna_core.gds"
PNG = ROOT / "doc/layout.png"
CELL = "jorna_core"

WIDTH_PX = 1200
DPI = 100
SCALE_UM = 50.0

# LAYERS, drawn in this order: (name, (layer, datatype), colour, alpha)
LAYERS = [
    ("NWell", (31, 0), "#7fbfa0", 0.25),
    ("Activ", (1, 0), "#2e9e3e", 0.65),
    ("GatPoly", (5, 0), "#d62728", 0.85),
    ("Metal1", (8, 0), "#1f77b4", 0.35),
    ("Metal2", (10, 0), "#6a3d9a", 0.30),
    ("Metal3", (30, 0), "#b15928", 0.30),
    ("Metal4", (50, 0), "#8c9e1a", 0.22),
    ("Metal5", (67, 0), "#c9a227", 0.18),
    ("TopMetal1", (126, 0), "#e0a96d", 0.18),
    ("MIM", (36, 0), "#9467bd", 0.40),
    ("TopMetal2", (134, 0), "#ff7f0e", 0.60),
]

BLOCKS = {"jorna_input": "input", "jorna_cascode": "cascode", "jorna_tank": "tank", "jorna_bias": "bias",
          "jorna_buffer": "buffer"}
GROUP_NAMES = {"a": "over the cascode", "b": "at the coils' tap", "c": "over the follower's drain",
               "d": "over the input"}
PORTS = ["rfin", "out", "vdd", "vss", "tank_p", "tank_s"]

HALO = dict(boxstyle="round,pad=0.2", facecolor="white", edgecolor="none", alpha=0.85)


def merged(cell, layer, datatype):
    """The cell's shapes on one layer, flattened and merged, so that a tint is not doubled where shapes meet."""
    polygons = cell.get_polygons(layer=layer, datatype=datatype)
    return gdstk.boolean(polygons, [], "or", layer=layer, datatype=datatype) if polygons else []


def box(reference):
    (x0, y0), (x1, y1) = reference.bounding_box()
    return x0, y0, x1, y1


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def groups(top):
    """(group, its plates' outline in one array, a point for its name, its pF there), for each array that a group
    has plates in. The outline joins plates that stand side by side; the name goes at the outline's centre, or at
    the centre of its largest plate if the centre is not on the group."""
    pieces = []
    for ref in top.references:
        if not ref.cell.name.startswith("jorna_decap_"):
            continue
        array = ref.cell.name.removeprefix("jorna_decap_")
        plates = sorted(ref.cell.references, key=lambda r: (round(r.origin[1], 3), r.origin[0]))
        names = [name for row in decap.ARRAYS[array] for name in row]
        if len(plates) != len(names):
            raise ValueError(f"{array}: {len(plates)} plates drawn, {len(names)} in layout/decap.py")
        dx, dy = ref.origin
        if ref.rotation or ref.x_reflection or ref.magnification != 1:
            raise ValueError(f"{array}: placed with a rotation or reflection, which this picture does not follow")
        boxes = {}
        for name, plate in zip(names, plates):
            x0, y0, x1, y1 = box(plate)
            boxes[name] = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for group, members in decap.GROUPS.items():
            here = [name for name in members if name in boxes]
            if not here:
                continue
            rects = [gdstk.rectangle(boxes[n][:2], boxes[n][2:]) for n in here]
            join = decap.GAP / 2
            outline = gdstk.offset(gdstk.offset(rects, join, join="miter"), -join, join="miter")
            x0, y0, x1, y1 = union([boxes[n] for n in here])
            at = ((x0 + x1) / 2, (y0 + y1) / 2)
            if not gdstk.any_inside([at], outline):
                b = max((boxes[n] for n in here), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
                at = ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
            pieces.append((group, outline, at, x1 - x0, sum(decap.picofarad(n) for n in here)))
    return pieces


def spread(wanted, width, lo, hi):
    """Label centres along one edge: as near the wanted ones as they can be at `width` apart, inside lo..hi."""
    order = sorted(range(len(wanted)), key=lambda i: wanted[i])
    placed = [wanted[i] for i in order]
    for _ in range(50):
        moved = False
        for k in range(1, len(placed)):
            if placed[k] - placed[k - 1] < width:
                mid = (placed[k] + placed[k - 1]) / 2
                placed[k - 1], placed[k] = mid - width / 2, mid + width / 2
                moved = True
        if not moved:
            break
    shift = max(0.0, lo - placed[0]) - max(0.0, placed[-1] - hi)
    out = [0.0] * len(wanted)
    for k, i in enumerate(order):
        out[i] = placed[k] + shift
    return out


def draw():
    library = gdstk.read_gds(str(GDS))
    top = next(cell for cell in library.top_level() if cell.name == CELL)
    (cx0, cy0), (cx1, cy1) = top.bounding_box()
    width, height = cx1 - cx0, cy1 - cy0

    # the frame around the core: room for the title, the ports, the scale bar and the legend
    left, right, below, above = 30.0, 30.0, 40.0, 38.0
    span_x = width + left + right
    span_y = height + below + above
    fig_w = WIDTH_PX / DPI
    fig_h = fig_w * span_y / span_x
    fig = plt.figure(figsize=(fig_w, fig_h), dpi=DPI)
    ax = fig.add_axes((0, 0, 1, 1))
    ax.set_xlim(cx0 - left, cx1 + right)
    ax.set_ylim(cy0 - below, cy1 + above)
    ax.set_aspect("equal")
    ax.axis("off")
    texts = []

    # LAYERS
    flat = top.copy(f"{CELL}_flat").flatten()
    for name, (layer, datatype), colour, alpha in LAYERS:
        for polygon in merged(flat, layer, datatype):
            ax.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, alpha=alpha, edgecolor="none",
                                 linewidth=0))
    ax.add_patch(Rectangle((cx0, cy0), width, height, fill=False, edgecolor="#444444", linewidth=0.8))

    # BLOCKS: the instances' outlines, the name at the centre
    for ref in top.references:
        label = BLOCKS.get(ref.cell.name)
        if label is None:
            continue
        x0, y0, x1, y1 = box(ref)
        ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor="#222222", linewidth=1.2,
                               linestyle=(0, (4, 2))))
        texts.append(ax.text((x0 + x1) / 2, (y0 + y1) / 2, label, ha="center", va="center", fontsize=13,
                             fontweight="bold", color="#111111", bbox=HALO))

    # DECOUPLING: each group's plates outlined, named where its plates are wide enough for the name
    for group, outline, (x, y), span, pf in groups(top):
        for polygon in outline:
            ax.add_patch(Polygon(polygon.points, closed=True, fill=False, edgecolor="#5b2a86", linewidth=1.5))
        text = f"decap {group}\n{GROUP_NAMES[group]}\n{pf:.1f} pF" if span > 40.0 else group
        texts.append(ax.text(x, y, text, ha="center", va="center", fontsize=10,
                             color="#4a1f70", linespacing=1.15, bbox=HALO))

    # PORTS: the top cell's labels, named in the margin beside the edge they sit on
    ports = {label.text: label.origin for label in top.labels if label.text in PORTS}
    missing = sorted(set(PORTS) - set(ports))
    if missing:
        raise ValueError(f"{CELL}: no label for {', '.join(missing)}")
    topside = [name for name in PORTS if ports[name][1] > cy1 - 2.0]
    xs = spread([ports[n][0] for n in topside], 22.0, cx0, cx1)
    for name, x in zip(topside, xs):
        px, py = ports[name]
        ax.plot([px, px, x], [py, cy1 + 4.0, cy1 + 8.0], color="#333333", linewidth=0.8)
        texts.append(ax.text(x, cy1 + 9.0, name, ha="center", va="bottom", fontsize=11, color="#111111"))
    for name in PORTS:
        if name in topside:
            continue
        px, py = ports[name]
        if px < cx0 + 2.0:
            ax.plot([px, cx0 - 6.0], [py, py], color="#333333", linewidth=0.8)
            texts.append(ax.text(cx0 - 7.0, py, name, ha="right", va="center", fontsize=11, color="#111111"))
        elif px > cx1 - 2.0:
            ax.plot([px, cx1 + 6.0], [py, py], color="#333333", linewidth=0.8)
            texts.append(ax.text(cx1 + 7.0, py, name, ha="left", va="center", fontsize=11, color="#111111"))
        else:
            ax.plot([px, px], [py, cy0 - 6.0], color="#333333", linewidth=0.8)
            texts.append(ax.text(px, cy0 - 7.0, name, ha="center", va="top", fontsize=11, color="#111111"))
    for name, (px, py) in ports.items():
        ax.plot([px], [py], marker="o", markersize=3.5, color="#111111")

    # SCALE BAR, TITLE, LEGEND
    sx, sy = cx0, cy0 - 22.0
    ax.add_patch(Rectangle((sx, sy), SCALE_UM, 2.0, facecolor="#111111", edgecolor="none"))
    texts.append(ax.text(sx + SCALE_UM / 2, sy - 1.5, f"{SCALE_UM:g} um", ha="center", va="top", fontsize=10))
    texts.append(ax.text((cx0 + cx1) / 2, cy1 + above - 4.0,
                         f"{CELL}: {width:.2f} x {height:.2f} um (IHP SG13G2, make layout)",
                         ha="center", va="top", fontsize=14, fontweight="bold"))
    handles = [Patch(facecolor=colour, alpha=min(1.0, alpha + 0.2), label=name)
               for name, _, colour, alpha in LAYERS]
    handles.append(Patch(facecolor="none", edgecolor="#222222", linestyle="--", label="block"))
    handles.append(Patch(facecolor="none", edgecolor="#5b2a86", label="decap group"))
    legend = ax.legend(handles=handles, loc="lower right", ncol=7, fontsize=8.5, frameon=False,
                       bbox_to_anchor=(1.0, 0.0), handlelength=1.4, columnspacing=1.0)

    # NO LABEL ON ANOTHER
    fig.canvas.draw()
    renderer = fig.canvas.get_renderer()
    extents = [(t.get_text().replace("\n", " "), t.get_window_extent(renderer).expanded(1.02, 1.05))
               for t in texts]
    extents.append(("legend", legend.get_window_extent(renderer)))
    clashes = [f"'{a}' and '{b}'" for i, (a, ea) in enumerate(extents) for b, eb in extents[i + 1:]
               if ea.overlaps(eb)]
    if clashes:
        raise SystemExit("labels overlap: " + "; ".join(clashes))
    fig.savefig(PNG, dpi=DPI)
    plt.close(fig)
    print(f"{PNG.relative_to(ROOT)}: {CELL} {width:.2f} x {height:.2f} um, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    draw()
