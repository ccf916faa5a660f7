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
