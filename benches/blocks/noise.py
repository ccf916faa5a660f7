"""Noise figure and the share of each device group in the output noise, from the noise bench's files."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from jorna import rf  # noqa: E402

FREQUENCIES = (2.45e9, 6e9)
GROUPS = [  # first match wins; Q1's own generators are split, every other device counts as a whole
    ("q1_base_resistance", r"xq1[abcd]\.qnpn13g2_(rb|rbi|rbp)$"),
    ("q1_emitter_resistance", r"xq1[abcd]\.qnpn13g2_re$"),
    ("q1_collector_shot", r"xq1[abcd]\.qnpn13g2_(ic|iccp)$"),
    ("q1_base_shot", r"xq1[abcd]\.qnpn13g2_(ib|ibep)$"),
    ("q1_other", r"xq1[abcd]\."),
    ("input_passives", r"xcore\.xinput\."),
    ("pads", r"xpad_"),
    ("q1_wiring", r"rwire"),
    ("coil_lb", r"xcoils\.xlb"),
    ("coil_le", r"xcoils\.xle"),
    ("coil_l1", r"xcoils\.xl1"),
    ("tank_coils", r"xcoils\.xt"),
    ("cascode_mc1", r"xmc1"),
    ("cascode_mc2", r"xmc2"),
    ("dac", r"xdac\."),
    ("buffer_sink", r"xbuffer\.(xmsk|xrf|xcf)"),
    ("buffer_follower", r"xbuffer\."),
    ("bias", r"xbias\."),
    ("load", r"rload"),
    ("detector", r"xdetector\."),
]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    spectra = rf.read_wrdata(folder / "noise_spectra.txt", 2)
    nf = rf.noise_figure_db(spectra[:, 1])
    ac = rf.read_wrdata(folder / "noise_ac.txt", 2)
    gain = [rf.at(ac[:, 0], rf.gain_db(rf.complex_columns(ac, 1)), f) for f in FREQUENCIES]
    text = (folder / "noise_breakdown.raw").read_text()
    contributions = defaultdict(lambda: [0.0, 0.0])
    total = [0.0, 0.0]
    rows = parse_raw(text)
    rename = extracted_names(folder / "cells.spice")
    rows = {rename(name): values for name, values in rows.items()}
    devices = {name for name in rows if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")}
    for name in devices:
        device = name[len("onoise_"):].lower()
        parent = next((name[:i] for i in range(len(name)) if name[i] == "_" and name[:i] in devices), None)
        q1 = re.search(r"xq1[abcd]\.qnpn13g2$", device)
        if (parent is None and q1) or (parent is not None and not re.search(r"xq1[abcd]\.qnpn13g2$", parent)):
            continue
        values = rows[name]
        group = next((g for g, pattern in GROUPS if re.search(pattern, device)), "other")
        for i in range(2):
            contributions[group][i] += values[i] ** 2
            total[i] += values[i] ** 2
    if not rows or total[1] <= 0:
        raise SystemExit("noise bench: no per-device noise in noise_breakdown.txt")
    for i, frequency in enumerate(FREQUENCIES):
        tag = "2g45" if i == 0 else "6g"
        print(f"gain_{tag}_db = {gain[i]:.3f}")
        print(f"nf_{tag}_db = {nf[i]:.3f}")
        for group, power in sorted(contributions.items(), key=lambda item: -item[1][i]):
            print(f"share_{tag}_{group}_pct = {100 * power[i] / total[i]:.2f}")


def extracted_names(cells):
    """On the extracted core, devices are numbered (xcore.x691); name each by its nets as in the schematic.

    Q1 is an npn13G2 from x to b and e; Mc1 and Mc2 are the NMOS from x to tank_p and tank_s; a device on a
    net of a block (xinput_, xbias_, xbuffer_ prefixes, which Magic keeps from the schematic) is that block's,
    the follower's sink side counted apart; what is left on rfin, lb, b, e or ibias is the input's.
    On the schematic the names are left as they are.
    """
    text = cells.read_text() if cells.is_file() else ""
    body = re.search(r"^\.subckt jorna_core .*?^\.ends", text, re.M | re.S | re.I)
    if not body or not re.search(r"^X\d+ ", body.group(0), re.M):
        return lambda name: name
    names = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if not words or not re.fullmatch(r"X\d+", words[0]):
            continue
        nodes = [w.lower() for w in words[1:] if "=" not in w][:-1]
        model = [w.lower() for w in words[1:] if "=" not in w][-1]
        if model.startswith("npn13g2") and nodes[:3] == ["x", "b", "e"]:
            block = "xinput.{}.xq1a"
        elif "nmos" in model and "x" in nodes[:3] and "tank_p" in nodes[:3]:
            block = "xcascode.{}.xmc1"
        elif "nmos" in model and "x" in nodes[:3] and "tank_s" in nodes[:3]:
            block = "xcascode.{}.xmc2"
        elif any(n.startswith("xbuffer_") or n == "iref_sf" for n in nodes):
            sink = any(n in ("iref_sf", "xbuffer_sink_g") for n in nodes) or nodes[0] == "xbuffer_sfo" and "nmos" in model
            block = "xbuffer.xmsk" if sink else "xbuffer.xmsf"
        elif any(n.startswith("xbias_") for n in nodes):
            block = "xbias.x"
        elif any(n.startswith("xinput_") or n in ("rfin", "lb", "b", "e", "ibias") for n in nodes):
            block = "xinput.x"
        else:
            block = "xcore_other.x"
        device = words[0].lower()
        names[device] = block.format(device) if "{}" in block else f"{block}{device}"

    def rename(name):
        return re.sub(r"xcore\.(x\d+)\.", lambda m: f"xcore.{names.get(m.group(1), m.group(1))}.", name, flags=re.I)
    return rename


def parse_raw(text):
    """Vectors of an ASCII rawfile with real values: name -> values by point."""
    head, _, body = text.partition("Values:")
    count = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    names = [line.split()[1] for line in head.partition("\nVariables:")[2].strip().splitlines()]
    if len(names) != count:
        raise SystemExit(f"noise bench: {len(names)} variable names for {count} variables")
    numbers = [float(word) for word in body.split()]
    if not names or not numbers:
        return {}
    width = len(names) + 1
    points = [numbers[i + 1:i + width] for i in range(0, len(numbers), width)]
    return {name: [point[j] for point in points] for j, name in enumerate(names)}


if __name__ == "__main__":
    main()
