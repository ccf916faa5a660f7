import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import pytest

from jorna import plots, rf

HEADER = "row,where,value,unit,netlist\n"
ROWS = """nf_6g,tt,3.256,dB,schematic
nf_6g_stretch,tt,9.9,dB,schematic
trim,ss_hot,0.595,dB,configured
model_trim,ss_hot sample 2,0.8,dB,configured
model_trim,ss_hot sample 1,0.3,dB,configured
model_trim,tt sample 12,1.2,dB,configured
nf_6g,tt vdd=1.08,3.9,dB,schematic
nf_6g,ss_cold,3.1,dB,schematic
nf_6g,"ss_cold, mean of 30 samples",3.0,dB,schematic
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_reader_picks_the_rows_corners_and_samples(tmp_path):
    values = plots.read_values(write(tmp_path, HEADER + ROWS))
    nf = plots.row_values(values, "nf_6g")
    assert list(nf) == ["tt", "ss_cold"]                  # plain corners only: no conditions or statistics
    assert [v.value for v in nf["tt"] + nf["ss_cold"]] == [3.256, 3.1] and nf["tt"][0].sample == 0
    model = plots.row_values(values, "model_trim")
    assert list(model) == ["tt", "ss_hot"]
    assert [(v.sample, v.value) for v in model["ss_hot"]] == [(1, 0.3), (2, 0.8)]


def test_core_netlist_from_the_cells_file(tmp_path):
    folder = tmp_path / "spec/sweep/tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* jorna_core, extracted\n.subckt jorna_core a b\n.ends\n")
    assert plots.core_netlist(tmp_path) == "extracted core"
    (folder / "cells.spice").write_text("* jorna_core\n.subckt jorna_core a b\n.ends\n")
    assert plots.core_netlist(tmp_path) == "schematic core"
    (folder / "cells.spice").write_text(".subckt jorna_core a b\n.ends\n")
    with pytest.raises(rf.MeasurementError):
        plots.core_netlist(tmp_path)


@pytest.mark.parametrize("text", [
    "row,where,value,unit\nnf_6g,tt,3.2,dB\n",            # a column short
    HEADER + "nf_6g,tt,3.2,dB\n",                         # a field short
    HEADER + "nf_6g,tt,,dB,schematic\n",                  # no value
    HEADER + "nf_6g,tt,nan,dB,schematic\n",               # not finite
    HEADER + "nf_6g,tt sample x,3.2,dB,schematic\n",      # not a corner or its sample
    HEADER + "nf_6g,tt,3.2,dB,\n",                        # no netlist
    "",                                                   # empty
])
def test_values_reader_fails_on_a_garbled_file(tmp_path, text):
    with pytest.raises(rf.MeasurementError):
        plots.read_values(write(tmp_path, text))


def test_limits_are_the_locked_rows():
    assert plots.limit("s11_2g45") == ("max", -8.0)
    assert plots.limit("nf_2g45") == ("max", 4.5)
    assert plots.limit("nf_6g") == ("max", 5.5)
    assert plots.limit("model_trim") == ("max", 1.5)
    assert plots.samples_of("model_trim") == 12
