"""The drawn core's wiring figures and the pad model that the top level carries."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# KNOWN ANSWERS OF THE RESISTANCE ESTIMATE
# A Metal3 strap 10 um long and 1 um wide is 10 squares of 0.088 ohm; Metal3 and Metal4 side by side halve it;
# nine Via1 cuts of 9 ohm each in parallel are 1 ohm; a path adds its pieces.
def test_strap_of_known_size():
    assert wiring.strap("Metal3", 10.0, 1.0) == pytest.approx(0.88)
    assert wiring.strap(["Metal3", "Metal4"], 10.0, 1.0) == pytest.approx(0.44)
    assert wiring.strap("TopMetal2", 4.0, 2.0) == pytest.approx(0.022)


def test_via_array_and_path():
    assert wiring.vias("Via1", 9) == pytest.approx(1.0)
    assert wiring.path_ohms([("Metal3", 10.0, 1.0), ("Via1", 9), ("TopMetal1", 1.0, 1.0)]) == pytest.approx(1.898)


def test_strap_length_and_width_are_not_swapped():
    # a 1 um long, 10 um wide strap is a tenth of a square
    assert wiring.strap("Metal3", 1.0, 10.0) == pytest.approx(0.0088)


@pytest.mark.parametrize("bad", [("Metal3", 1.0, 0.0), ("Metal3", -1.0, 1.0), ([], 1.0, 1.0)])
def test_strap_refuses_garbage(bad):
    with pytest.raises(ValueError):
        wiring.strap(*bad)


def test_via_array_refuses_no_cut():
    with pytest.raises(ValueError):
        wiring.vias("Via2", 0)


# THE TOP LEVEL CARRIES THE DRAWN BASE AND EMITTER WIRING
def test_wiring_resistors_match_the_drawn_core():
    built = ROOT / "build/gds/jorna_core.wiring.json"
    assert built.is_file(), "build/gds/jorna_core.wiring.json is missing: run make layout"
    drawn = json.loads(built.read_text())
    text = (ROOT / "circuit/jorna.spice").read_text()
    values = dict(re.findall(r"^Rwire_([be]) \S+ \S+ ([0-9.]+)\s*$", text, re.M))
    assert set(values) == {"b", "e"}, "Rwire_b and Rwire_e not found in circuit/jorna.spice"
    assert float(values["b"]) == pytest.approx(drawn["r_b_ohm"], abs=0.0015)
    assert float(values["e"]) == pytest.approx(drawn["r_e_ohm"], abs=0.0015)
    # the bound that the drawing is held to
    assert drawn["r_b_ohm"] <= 0.5 and drawn["r_e_ohm"] <= 0.5


# THE PAD AT RFIN IS NOT EMPTY
# The kit's bondpad subcircuit is an empty placeholder; jorna_pad must load rfin with the TopMetal2 pad's
# capacitance, 30.7 fF through its substrate resistance. Read from an AC run at 2.45 GHz.
PAD_DECK = """pad at rfin
.include {bondpad}
.include {root}/circuit/jorna.spice
Vs rfin 0 dc 0 ac 1
Xpad rfin 0 jorna_pad
.control
ac lin 1 2.45e9 2.45e9
let y = -i(Vs)
print imag(y) real(y)
.endc
.end
"""


def test_pad_capacitance_at_rfin(tmp_path):
    deck = tmp_path / "pad.sp"
    deck.write_text(PAD_DECK.format(bondpad=KIT / "libs.tech/ngspice/models/sg13g2_bondpad.lib", root=ROOT))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.search(r"imag\(y\)\s*=\s*([-0-9.eE+]+).*?real\(y\)\s*=\s*([-0-9.eE+]+)", run.stdout, re.S)
    assert found, f"no admittance printed:\n{run.stdout}"
    b, g = (float(v) for v in found.groups())
    w = 2 * math.pi * 2.45e9
    # series R C: Y = jwC / (1 + jwRC), so C = (G^2 + B^2) / (w B) and R = G / (G^2 + B^2)
    c = (g * g + b * b) / (w * b)
    r = g / (g * g + b * b)
    assert c == pytest.approx(30.7e-15, rel=0.02)
    assert r == pytest.approx(865, rel=0.02)
