"""Touchstone bench: two-port S-parameters of the whole circuit at every code, one .s2p file a code."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from jorna import rf  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import system  # noqa: E402  (the system bench's .spiceinit, runner and kit paths)

CODES = 32
START_HZ = 0.5e9
STOP_HZ = 10e9
POINTS = 951               # 10 MHz steps: about 25 points across each tank's band at Q = 10

# Both ports through 50 ohm, as the stability deck; no mixer load: the user adds it to the file's port 2.
DECK = """Jorna touchstone: two-port S-parameters from rfin to out at every DAC code
.include {header}
.include {netlist}
.include {root}/circuit/jorna.spice
.include {root}/benches/package.spice
.include {stdcells}

* SUPPLY THROUGH THE PACKAGE; PORT 1 ON THE BOARD, PORT 2 ON vss (THE MIXER'S RETURN ON THE DIE)
Vdd vdd_board 0 {{vdd}}
Xpackage vdd_board vdd vss jorna_package
V1 p1 0 dc 0 ac 1
R1 p1 rfin 50
V2 p2 vss dc 0 ac 0
R2 p2 out 50
Xjorna rfin out vdd vss d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp jorna
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1

* CODE, TEST MODE OFF, TESTER LINES AT REST
{codes}
Vten ten 0 0
Vrst det_rst vss 0
Vclk clk 0 0
Vvbd vbd_t 0 {{vdd-0.1}}
Rvbd vbd_t vbd 10k
Vvbr vbr_t 0 {{vdd-0.1}}
Rvbr vbr_t vbr 10k

.control
set wr_singlescale
{runs}
echo "touchstone_last_code = {last}"
.endc
.end
"""

RUN = """{alters}
alter V1 ac = 1
alter V2 ac = 0
ac lin {points} {start} {stop}
wrdata ts_code{code}_port1.txt v(rfin) v(out,vss)
alter V1 ac = 0
alter V2 ac = 1
ac lin {points} {start} {stop}
wrdata ts_code{code}_port2.txt v(rfin) v(out,vss)"""


def netlist_kind(path):
    """'extracted' or 'schematic', from the line that signoff writes above the core in the cells file."""
    head = Path(path).read_text()[:2000]
    if re.search(r"^\* jorna_core, extracted\b", head, re.M):
        return "extracted"
    if re.search(r"^\* jorna_core$", head, re.M):
        return "schematic"
    system.fail(f"{path}: no jorna_core in the cells file", "touchstone")


def read_network(folder, code):
    """The two-port of one code from its two AC runs, checked for the frequency grid and for forward gain."""
    runs = []
    for port in (1, 2):
        data = rf.read_wrdata(folder / f"ts_code{code}_port{port}.txt", 4)
        if len(data) != POINTS or not np.allclose(data[[0, -1], 0], [START_HZ, STOP_HZ], rtol=1e-9):
            raise rf.MeasurementError(f"code {code}, port {port}: {len(data)} points from {data[0, 0]:g} to "
                                      f"{data[-1, 0]:g} Hz, expected {POINTS} from {START_HZ:g} to {STOP_HZ:g}")
        runs.append((rf.complex_columns(data, 1), rf.complex_columns(data, 3)))
    network = rf.two_port(data[:, 0], runs[0], runs[1])
    rf.check_forward(network)
    if not np.all(np.isfinite(network.s)):
        raise rf.MeasurementError(f"code {code}: an S-parameter is not finite")
    return network


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = (f"{os.environ['SIGNOFF_CORNER']} ({os.environ['SIGNOFF_PROCESS']}, {vdd:g} V, "
              f"{float(os.environ['SIGNOFF_TEMP']):g} C)")
    kind = netlist_kind(netlist)

    (folder / ".spiceinit").write_text(system.SPICEINIT.format(osdi=system.KIT / "libs.tech/ngspice/osdi"))
    runs = [RUN.format(alters=system.code_alters(code, vdd), code=code, points=POINTS, start=START_HZ,
                       stop=STOP_HZ) for code in range(CODES)]
    system.run(folder, "touchstone",
               DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT,
                           stdcells=system.STDCELLS, codes=system.code_sources(0, vdd), runs="\n".join(runs),
                           last=CODES - 1),
               minutes=60, bench="touchstone")

    written = 0
    for code in range(CODES):
        network = read_network(folder, code)
        network.name = f"jorna_code{code:02d}"
        network.comments = (f"Jorna dual-band LNA, DAC code {code}, port 1 rfin, port 2 out, 50 ohm, test mode off\n"
                            f"corner {corner}, netlist: jorna_core {kind}\n"
                            f"signoff bench touchstone, benches/touchstone.py")
        network.write_touchstone(filename=network.name, dir=str(folder))
        if not (folder / f"{network.name}.s2p").is_file():
            system.fail(f"{network.name}.s2p was not written", "touchstone")
        written += 1
    print(f"touchstone_files = {written}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasurementError as error:
        system.fail(str(error), "touchstone")
