"""Kit devices and drawing primitives for the core's layout."""

import hashlib
import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
PCELL_DIR = ROOT / "build/gds/pcells"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

# LAYERS (layer, datatype)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Substrate": (40, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# VIA RULES: cut, space, enclosure by the metal on each side (kit DRC deck, large arrays)
VIA = {
    "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5),
}
VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
               ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1",
               ("TopMetal1", "TopMetal2"): "TopVia2"}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# KIT PCELLS
PCELL_SCRIPT = """
import json, pya
requests = json.load(open({requests!r}))
for key, (name, params) in requests.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(key)
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise SystemExit("PCell " + name + " was not made")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write({folder!r} + "/" + key + ".gds")
"""


def pcell_key(name, params):
    text = json.dumps([name, params], sort_keys=True)
    return f"{name}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


def make_pcells(requests):
    """Draw every (name, params) not yet in build/gds/pcells, one KLayout run for the lot."""
    PCELL_DIR.mkdir(parents=True, exist_ok=True)
    missing = {pcell_key(n, p): (n, p) for n, p in requests if not (PCELL_DIR / f"{pcell_key(n, p)}.gds").is_file()}
    if not missing:
        return
    request_file = PCELL_DIR / f"requests_{os.getpid()}.json"
    request_file.write_text(json.dumps(missing))
    script = PCELL_DIR / f"make_pcells_{os.getpid()}.py"
    script.write_text(PCELL_SCRIPT.format(requests=str(request_file), folder=str(PCELL_DIR)))
    # the kit's PCell library writes its pre-processed modules to the temporary folder: one folder a run, so
    # that runs side by side don't remove each other's files
    with tempfile.TemporaryDirectory(prefix="jorna_pcells_") as scratch:
        env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=scratch)
        result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True)
    for key in missing:
        if result.returncode != 0 or not (PCELL_DIR / f"{key}.gds").is_file():
            raise RuntimeError(f"KLayout did not draw {key}: {result.stdout[-500:]} {result.stderr[-500:]}")


_cache = {}


def pcell(name, prefix, **params):
    """One kit device as a flat gdstk cell named prefix_key (names must be unique in the core)."""
    params = {k: str(v) if isinstance(v, str) else v for k, v in params.items()}
    key = pcell_key(name, params)
    if key not in _cache:
        make_pcells([(name, params)])
        source = gdstk.read_gds(str(PCELL_DIR / f"{key}.gds"))
        cell = next(c for c in source.cells if c.name == key)
        _cache[key] = cell
    cell = _cache[key].copy(f"{prefix}_{key}")
    return cell


# PRIMITIVES
def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def via_array(cell, via, x0, y0, x1, y1):
    """Fill a rectangle with cuts of one via layer; the metals' enclosure is the caller's."""
    size, space, enclosure = VIA[via]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * enclosure + space) // pitch))
    ny = max(1, int((y1 - y0 - 2 * enclosure + space) // pitch))
    if x1 - x0 < size + 2 * enclosure - 1e-9 or y1 - y0 < size + 2 * enclosure - 1e-9:
        raise ValueError(f"{via} does not fit in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    sx = snap(x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2)
    sy = snap(y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, via, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
    return nx * ny


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Metal on every layer from bottom to top over the rectangle, with via arrays between; returns cut counts."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    counts = {}
    for metal in levels:
        rect(cell, metal, x0, y0, x1, y1)
    for lower, upper in zip(levels, levels[1:]):
        via = VIA_BETWEEN[(lower, upper)]
        counts[via] = via_array(cell, via, x0, y0, x1, y1)
    return counts


def label(cell, text, metal, x, y, half=0.3):
    """A port: its text on the metal's text datatype over a pin shape, in the top cell."""
    layer_number, _ = LAYER[metal]
    cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                             layer=layer_number, datatype=2))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=25))


def place(parent, child, x, y, rotation=0.0, x_reflection=False):
    parent.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))
    return child


def shapes(cell, layer):
    """Bounding boxes of a cell's polygons on one layer (its own polygons, not its references')."""
    number, datatype = LAYER[layer]
    return [p.bounding_box() for p in cell.polygons if p.layer == number and p.datatype == datatype]


# SIZES FROM THE SCHEMATIC
def sizes(block_file):
    """Instance name -> (model, {parameter: text}) for every X line of one block's subcircuit file."""
    found = {}
    for line in (ROOT / block_file).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (nodes[-1], params, nodes[:-1])
    return found


def microns(text):
    """'2.5u' -> 2.5"""
    text = text.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def largest(cell, layer):
    """Bounding box of a cell's largest shape on one layer."""
    return max(shapes(cell, layer), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))


def contact_row(cell, x0, x1, yc):
    """Contacts 0.16 on 0.34 pitch centred in x0..x1 at height yc."""
    n = max(1, int((x1 - x0 - 0.14 + 0.18) // 0.34))
    start = (x0 + x1) / 2 - (n * 0.16 + (n - 1) * 0.18) / 2
    for i in range(n):
        rect(cell, "Cont", start + i * 0.34, yc - 0.08, start + i * 0.34 + 0.16, yc + 0.08)


def write_block(cell):
    """One block alone to build/gds/NAME.gds, for its own DRC and LVS; prints its size."""
    library = gdstk.Library(cell.name)
    library.add(cell, *cell.dependencies(True))
    out = ROOT / "build/gds" / f"{cell.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, origin ({x0:.2f}, {y0:.2f})")
    return out
