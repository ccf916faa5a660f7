"""gm/ID and fT tables of sg13_lv_nmos, sg13_lv_pmos and npn13G2 from ngspice sweeps (make tables).

Writes build/tables/*.csv and the plots doc/tables_mos.png and doc/tables_npn.png.
"""

import argparse
import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"
CORNERS = {"tt": ("tt", "typ", 27), "ss_cold": ("ss", "wcs", -40), "ss_hot": ("ss", "wcs", 85),
           "ff_cold": ("ff", "bcs", -40)}
PROBE_HZ = 1e9
LENGTHS_UM = (0.13, 0.2, 0.5, 1.0)
WIDTH_UM = 10.0


def header(corner):
    process, passive, temp = CORNERS[corner]
    return (f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n.lib {MODELS}/cornerHBT.lib hbt_{passive}\n"
            f".temp {temp}\n")


def ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {OSDI}/{m}.osdi\n" for m in ("psp103", "psp103_nqs")))
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}: {result.stderr[-500:]}")
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
    if not rows:
        raise RuntimeError(f"ngspice printed no points for {name}")
    return np.array(rows, dtype=float)


# MOS: drain current and gm from a DC step, fT from the AC current gain with the drain at AC ground

def mos_table(folder, corner, kind, length):
    sign = 1 if kind == "nmos" else -1
    bias = [round(v, 3) for v in np.arange(0.20, 1.201, 0.025)]
    deck = f"""{kind} table
{header(corner)}
Vd d 0 {sign * 0.6}
Vg g 0 {sign * 0.5} ac 1
XM d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u ng=4 as={WIDTH_UM * 0.145}p ad={WIDTH_UM * 0.145}p ps={WIDTH_UM * 1.2}u pd={WIDTH_UM * 1.2}u
.control
foreach vgs {' '.join(str(v) for v in bias)}
 alter Vg dc = {sign} * $vgs
 op
 let id0 = abs(i(Vd))
 set id = "$&id0"
 alter Vg dc = {sign} * ($vgs + 0.005)
 op
 let id1 = abs(i(Vd))
 set idp = "$&id1"
 alter Vg dc = {sign} * $vgs
 ac lin 1 {PROBE_HZ} {PROBE_HZ}
 let h = mag(i(Vd)) / mag(i(Vg))
 set hv = "$&h"
 echo "point $vgs $id $idp $hv"
end
.endc
.end
"""
    a = ngspice(folder, f"{kind}_{corner}_{length}", deck)
    vgs, idd, idp, h21 = a.T
    gm = (idp - idd) / 0.005
    return np.column_stack([vgs, idd / WIDTH_UM, gm / idd, h21 * PROBE_HZ])


# NPN: collector current, gm/IC and fT against base current

def npn_table(folder, corner):
    bias = ["%.3g" % x for x in np.geomspace(0.2e-6, 40e-6, 28)]
    deck = f"""npn13G2 table
{header(corner)}
Vc c 0 0.6
Ib 0 b dc 1u ac 1
XQ c b 0 0 npn13G2 Nx=1
.control
foreach ib {' '.join(bias)}
 alter Ib dc = $ib
 ac lin 1 {PROBE_HZ} {PROBE_HZ}
 let h = mag(i(Vc))
 set hv = "$&h"
 op
 let ic0 = -i(Vc)
 set ic = "$&ic0"
 set vbe = "$&v(b)"
 echo "point $ib $ic $vbe $hv"
end
.endc
.end
"""
    a = ngspice(folder, f"npn_{corner}", deck)
    ib, ic, vbe, h21 = a.T
    gm_id = np.gradient(np.log(ic), vbe)
    return np.column_stack([ic, vbe, gm_id, h21 * PROBE_HZ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    parser.add_argument("--plots", default=str(ROOT / "doc"))
    args = parser.parse_args()
    out = Path(args.out)
    tables = {}
    for corner in args.corners:
        for kind in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                t = mos_table(out / "runs", corner, kind, length)
                tables[(kind, corner, length)] = t
                np.savetxt(out / f"{kind}_{corner}_l{length}.csv", t, delimiter=",",
                           header="vgs_v,id_a_per_um,gm_id_per_v,ft_hz", comments="")
        t = npn_table(out / "runs", corner)
        tables[("npn", corner)] = t
        np.savetxt(out / f"npn13g2_{corner}.csv", t, delimiter=",", header="ic_a,vbe_v,gm_ic_per_v,ft_hz",
                   comments="")
    plot(tables, args.corners, Path(args.plots))


def plot(tables, corners, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for kind, style in (("nmos", "-"), ("pmos", "--")):
        for length in LENGTHS_UM:
            t = tables[(kind, corners[0], length)]
            axes[0].semilogy(t[:, 2], t[:, 1] * 1e6, style, label=f"{kind} L={length}")
            axes[1].semilogy(t[:, 2], t[:, 3] / 1e9, style, label=f"{kind} L={length}")
    axes[0].set(xlabel="gm/ID (1/V)", ylabel="ID/W (uA/um)", title=f"sg13_lv, VDS = 0.6 V, {corners[0]}")
    axes[1].set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)", title="fT from |h21| at 1 GHz")
    axes[1].legend(fontsize=6)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "tables_mos.png", dpi=90)

    figure, axis = plt.subplots(figsize=(5, 3.6))
    for corner in corners:
        t = tables[("npn", corner)]
        axis.semilogx(t[:, 0] * 1e3, t[:, 3] / 1e9, label=f"fT {corner}")
    axis.set(xlabel="IC per emitter (mA), Nx = 1, VCE = 0.6 V", ylabel="fT (GHz)", title="npn13G2")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "tables_npn.png", dpi=90)


if __name__ == "__main__":
    main()
