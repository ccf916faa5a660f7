"""Compression bench: one-tone gain against source power at 2.45 and 6 GHz, the 6 GHz desensitisation by a
2.45 GHz tone, and the swing and headroom at the nodes that clip. The DAC code comes from `--at code=N`
(SIGNOFF_CODE); test mode is off and the code is held by static sources, as in use."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from jorna import rf  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import system  # noqa: E402  (the system bench's deck head, runner and code sources)

# TONES AND WINDOWS
BANDS = {"2g45": 2.45e9, "6g": 6e9}
POWERS_DBM = (-35, -30, -25, -22, -20, -17, -15)
REFERENCE_DBM = -35
SETTLE_NS = 4.0                    # after each step; the base bias still drifts slowly after it (about 20 ns)
RAMP_NS = 0.2
PERIODS = {"2g45": 5, "6g": 12}    # the window at each power: 2.04 and 2.00 ns
LONG_NS = 20.0                     # 49 periods at 2.45 GHz, 120 at 6 GHz: the two-tone window
TAIL_NS = 0.2                      # past the last window, so that the window lies inside the run
MAX_STEP_PS = 8.0                  # 1/20 of the 6 GHz period

# LIMITS
# Q1 keeps its fT down to VCE = 0.25 V (the cascode's sizing note); its B-C knee is found at each corner
VCE_MIN = 0.25
KNEE_DROP = 0.01                   # IC 1% under its Early line marks the knee
CUTOFF = 0.1                       # the follower is taken as cut off under 10% of its quiescent current

# NODES AND DEVICES
# Nets as the schematic names them; the extracted core is flat, so xbuffer.sfo becomes xbuffer_sfo there.
NODES = {
    "b": "xjorna.b_q1",
    "e": "xjorna.e_q1",
    "x": "xjorna.xcore.x",
    "tank_p": "xjorna.tank_p",
    "tank_s": "xjorna.tank_s",
    "vb2": "xjorna.vb2",
    "sfo": "xjorna.xcore.xbuffer.sfo",
    "vdd": "vdd",
}
# schematic instance in the core; gate, drain and source nets in the flat core
DEVICES = {
    "mc1": ("xcascode.xmc1", "vdd", "tank_p", "x"),
    "mc2": ("xcascode.xmc2", "vb2", "tank_s", "x"),
    "msf": ("xbuffer.xmsf", "tank_p", "vdd", "xbuffer_sfo"),
    "msk": ("xbuffer.xmsk", "xbuffer_sink_g", "xbuffer_sfo", "vss"),
}

COMMON = system.COMMON + """
* CODE, TEST MODE OFF
{codes}
Vten ten 0 0
Vrst det_rst 0 0
Vclk clk 0 0
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1
"""

TONE = """Jorna compression: {title}
{common}
.options method=trap reltol=1e-3

* RF SOURCE THROUGH 50 OHM: PEAK EMF OF EACH TONE IN STEPS
Bsrc src 0 V = v(a6)*sin(3.7699112e10*time) + v(a2)*sin(1.5393804e10*time)
Va6 a6 0 PWL({a6})
Va2 a2 0 PWL({a2})
Rs src rfin 50

.control
set wr_singlescale
save v(out) v(vss) {probes}
tran {maxstep}p {stop}n 0 {maxstep}p
wrdata {name}.txt v(out,vss) {probes}
.endc
.end
"""

OPERATING = """Jorna compression: operating point at the code
{common}
Vs src 0 0
Rs src rfin 50

.control
op
{prints}
.endc
.end
"""

KNEE = """Jorna compression: B-C knee of one Q1 device at the corner
.include {header}
Vc c 0 0.6
Vb b 0 {vbe}
XQ c b 0 0 npn13G2 Nx=10

.control
set wr_singlescale
dc Vc 0.05 0.6 0.005
let ic = -i(Vc)
wrdata knee.txt ic
.endc
.end
"""


def fail(message):
    system.fail(message, "compression")


def run(folder, name, text, minutes):
    return system.run(folder, name, text, minutes, "compression")


def label(dbm):
    return f"m{-dbm:g}" if dbm < 0 else f"{dbm:g}"


def first_crossing(powers, values, limit):
    """Source power where values first fall to limit, interpolated between the powers tried; None if never."""
    for index, value in enumerate(values):
        if value <= limit:
            if index == 0:
                return float(powers[0])
            p0, p1, v0, v1 = powers[index - 1], powers[index], values[index - 1], value
            return float(p0 + (limit - v0) * (p1 - p0) / (v1 - v0))
    return None


def staircase(band, frequency):
    """(power, window start, step end) in ns for each step of one band's run."""
    steps, begin = [], 0.0
    length = PERIODS[band] / frequency * 1e9
    for dbm in POWERS_DBM:
        steps.append((dbm, begin + SETTLE_NS, begin + SETTLE_NS + length))
        begin += SETTLE_NS + length
    return steps


def run_end(last_ns):
    """A whole number of maximum steps past the last window: a run that ended a fraction of a step after its last
    full one stopped once with 'timestep too small' at its very end (extracted core, ss_hot)."""
    steps = np.ceil((last_ns + TAIL_NS) / (MAX_STEP_PS * 1e-3) - 1e-6)
    return f"{steps * MAX_STEP_PS * 1e-3:.3f}"


def amplitude_steps(steps):
    levels = []
    for dbm, begin, _ in steps:
        onset = begin - SETTLE_NS
        if levels:
            levels += [(onset, levels[-1][1]), (onset + RAMP_NS, rf.dbm_to_peak_emf(dbm))]
        else:
            levels.append((onset, rf.dbm_to_peak_emf(dbm)))
    return " ".join(f"{time:.4f}n {value:.6g}" for time, value in levels)


# NETS AND DEVICES OF EITHER NETLIST

def net_name(path, flat):
    core = "xjorna.xcore."
    if flat and path.startswith(core):
        return core + path[len(core):].replace(".", "_")
    return path


def device_instances(text, flat):
    """ngspice names of each device's PSP instances: one in the schematic, every finger in the extracted core."""
    if not flat:
        return {key: [f"n.xjorna.xcore.{path}.nsg13_lv_nmos"] for key, (path, *_) in DEVICES.items()}
    body = re.search(r"^\.subckt jorna_core .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        fail("no jorna_core subcircuit in the netlist")
    found = {key: [] for key in DEVICES}
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = fields[1:4]
        for key, (_, want_gate, want_drain, want_source) in DEVICES.items():
            if gate == want_gate and {drain, source} == {want_drain, want_source}:
                found[key].append(f"n.xjorna.xcore.{fields[0].lower()}.nsg13_lv_nmos")
    for key, names in found.items():
        if not names:
            fail(f"no finger of {key} in the extracted core")
    return found


# OPERATING POINT AND LIMITS

def operating_point(folder, common, nodes, instances):
    prints = []
    for key, net in nodes.items():
        prints += [f"let node_{key} = v({net})", f'echo "node_{key} = $&node_{key}"']
    for key, names in instances.items():
        for field in ("vgs", "vdss"):
            prints += [f"let {key}_{field} = @{names[0]}[{field}]", f'echo "{key}_{field} = $&{key}_{field}"']
        total = " + ".join(f"@{name}[ids]" for name in names)
        prints += [f"let {key}_ids = {total}", f'echo "{key}_ids = $&{key}_ids"']
    text = run(folder, "operating", OPERATING.format(common=common, prints="\n".join(prints)), minutes=3)
    values = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    expected = [f"node_{key}" for key in nodes] + [f"{key}_{field}" for key in instances
                                                   for field in ("vgs", "vdss", "ids")]
    missing = [key for key in expected if key not in values]
    if missing:
        fail(f"operating point: {', '.join(missing)} not printed")
    try:
        return {key: float(values[key]) for key in expected}
    except ValueError as error:
        fail(f"operating point: {error}")


def knee_vbc(folder, header, vbe):
    """VBC at which one Nx = 10 device's IC falls KNEE_DROP under its Early line (VCE = 0.35 to 0.6 V)."""
    run(folder, "knee", KNEE.format(header=header, vbe=vbe), minutes=2)
    data = rf.read_wrdata(folder / "knee.txt", 1)
    vce, ic = data[:, 0], data[:, 1]
    flat = vce >= 0.35
    slope, offset = np.polyfit(vce[flat], ic[flat], 1)
    below = ic < (1 - KNEE_DROP) * (slope * vce + offset)
    if not below.any() or below[-1]:
        fail("no B-C knee between VCE = 0.05 and 0.6 V")
    return vbe - vce[np.nonzero(below)[0].max() + 1]


def margins(v, ids, op, vbc_knee):
    """Least headroom over a window, volts (the follower's current: amperes over its cut-off), for each limit.

    A cascode or the follower leaves saturation when its drain comes within VGS - VDSsat of its gate, both taken
    at the operating point; the sink when sfo falls under its VDSsat.
    """
    return {
        "q1_vce": float(np.min(v["x"] - v["e"]) - VCE_MIN),
        "q1_vbc": float(vbc_knee - np.max(v["b"] - v["x"])),
        "mc1_vds": float(np.min(v["tank_p"] - v["vdd"]) + op["mc1_vgs"] - op["mc1_vdss"]),
        "mc2_vds": float(np.min(v["tank_s"] - v["vb2"]) + op["mc2_vgs"] - op["mc2_vdss"]),
        "msf_vds": float(np.min(v["vdd"] - v["tank_p"]) + op["msf_vgs"] - op["msf_vdss"]),
        "msf_ids": float(np.min(ids) - CUTOFF * op["msf_ids"]),
        "msk_vds": float(np.min(v["sfo"]) - op["msk_vdss"]),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if "SIGNOFF_CODE" not in os.environ:
        fail("no DAC code: run with --at code=N")
    code = int(round(float(os.environ["SIGNOFF_CODE"])))
    if not 0 <= code <= 31:
        fail(f"code {code} is outside 0 to 31")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    flat = not re.search(r"^\.subckt jorna_buffer\b", text, re.M | re.I)
    (folder / ".spiceinit").write_text(system.SPICEINIT.format(osdi=system.KIT / "libs.tech/ngspice/osdi"))
    vthr = system.vthr_at(float(os.environ["SIGNOFF_TEMP"]))   # with test mode off it only sets vbr
    common = COMMON.format(header=header, netlist=netlist, root=ROOT, stdcells=system.STDCELLS, vthr=vthr,
                           codes=system.code_sources(code, vdd))

    # OPERATING POINT, Q1'S KNEE AND THE PROBES
    nodes = {key: net_name(path, flat) for key, path in NODES.items()}
    instances = device_instances(text, flat)
    op = operating_point(folder, common, nodes, instances)
    vbc_knee = knee_vbc(folder, header, op["node_b"] - op["node_e"])
    probes = [f"v({net})" for net in nodes.values()] + [f"@{name}[ids]" for name in instances["msf"]]

    # ONE TONE IN EACH BAND, ITS POWER IN STEPS
    gain, stage, headroom, swing = {}, {}, {}, {}
    for band, frequency in BANDS.items():
        steps = staircase(band, frequency)
        levels = amplitude_steps(steps)
        a6, a2 = (levels, "0 0") if band == "6g" else ("0 0", levels)
        name = f"tone_{band}"
        run(folder, name, TONE.format(title=f"one tone at {band}, {POWERS_DBM[0]} to {POWERS_DBM[-1]} dBm",
                                      common=common, a6=a6, a2=a2, probes=" ".join(probes),
                                      stop=run_end(steps[-1][2]), maxstep=MAX_STEP_PS, name=name), minutes=8)
        data = rf.read_wrdata(folder / f"{name}.txt", 1 + len(probes))
        time = data[:, 0]
        for dbm, begin, _ in steps:
            start, stop = begin * 1e-9, (begin + PERIODS[band] / frequency * 1e9) * 1e-9
            inside = (time >= start) & (time <= stop)
            v = {key: data[inside, 2 + index] for index, key in enumerate(nodes)}
            ids = data[inside, 2 + len(nodes):].sum(axis=1)
            emf = rf.dbm_to_peak_emf(dbm)
            tone = {key: rf.tone_amplitude(time, column, frequency, start, stop)
                    for key, column in (("out", data[:, 1]), ("tank_p", data[:, 2 + list(nodes).index("tank_p")]),
                                        ("vbe", data[:, 2 + list(nodes).index("b")]
                                         - data[:, 2 + list(nodes).index("e")]))}
            gain[band, dbm] = rf.gain_db(tone["out"], emf)
            stage[band, dbm] = {"input": rf.gain_db(tone["vbe"], emf),
                                "core": rf.gain_db(tone["tank_p"], tone["vbe"]),
                                "buffer": rf.gain_db(tone["out"], tone["tank_p"])}
            headroom[band, dbm] = margins(v, ids, op, vbc_knee)
            swing[band, dbm] = {key: float(np.max(np.abs(v[key] - op[f"node_{key}"])))
                                for key in ("b", "x", "tank_p", "tank_s", "sfo")}
            swing[band, dbm]["out"] = float(np.max(np.abs(data[inside, 1])))

    # BOTH TONES AT THE REFERENCE POWER
    # The 6 GHz tone alone is measured over its short window: at -35 dBm the bias does not drift.
    emf = rf.dbm_to_peak_emf(REFERENCE_DBM)
    level = f"0 {emf:.6g}"
    run(folder, "two_tone", TONE.format(title=f"two tones at {REFERENCE_DBM} dBm", common=common, a6=level,
                                        a2=level, probes="", stop=run_end(SETTLE_NS + LONG_NS),
                                        maxstep=MAX_STEP_PS, name="two_tone"), minutes=5)
    data = rf.read_wrdata(folder / "two_tone.txt", 1)
    both = rf.gain_db(rf.tone_amplitude(data[:, 0], data[:, 1], BANDS["6g"], SETTLE_NS * 1e-9,
                                        (SETTLE_NS + LONG_NS) * 1e-9), emf)

    # GAIN, COMPRESSION AND P1DB
    print(f"code = {code}")
    print(f"extracted = {int(flat)}")
    for band in BANDS:
        reference = gain[band, REFERENCE_DBM]
        change = [gain[band, dbm] - reference for dbm in POWERS_DBM]
        for dbm in POWERS_DBM:
            print(f"g_{band}_at_{label(dbm)}_db = {gain[band, dbm]:.3f}")
        for dbm in POWERS_DBM[1:]:
            print(f"compression_{band}_at_{label(dbm)}_db = {gain[band, dbm] - reference:.3f}")
        p1db = first_crossing(POWERS_DBM, change, -1.0)
        print(f"p1db_in_{band}_dbm = {POWERS_DBM[-1] if p1db is None else p1db:.2f}")
        print(f"p1db_in_{band}_reached = {int(p1db is not None)}")
    print(f"desense_6g_db = {both - gain['6g', REFERENCE_DBM]:.3f}")

    # COMPRESSION OF EACH STAGE: EMF TO VBE, VBE TO TANK_P, TANK_P TO OUT
    for band in BANDS:
        for part in ("input", "core", "buffer"):
            for dbm in POWERS_DBM[1:]:
                value = stage[band, dbm][part] - stage[band, REFERENCE_DBM][part]
                print(f"compression_{part}_{band}_at_{label(dbm)}_db = {value:.3f}")

    # OPERATING POINT AND LIMITS
    for key in DEVICES:
        print(f"{key}_vgs_op_mv = {1e3 * op[f'{key}_vgs']:.1f}")
        print(f"{key}_vdss_op_mv = {1e3 * op[f'{key}_vdss']:.1f}")
        print(f"{key}_ids_op_ma = {1e3 * op[f'{key}_ids']:.3f}")
    print(f"q1_vbe_op_mv = {1e3 * (op['node_b'] - op['node_e']):.1f}")
    print(f"q1_vce_op_mv = {1e3 * (op['node_x'] - op['node_e']):.1f}")
    print(f"q1_vbc_op_mv = {1e3 * (op['node_b'] - op['node_x']):.1f}")
    print(f"q1_vbc_knee_mv = {1e3 * vbc_knee:.1f}")
    print(f"sfo_op_mv = {1e3 * op['node_sfo']:.1f}")

    # SWING AND HEADROOM AT THE NODES THAT CLIP
    top = POWERS_DBM[-1]
    for band in BANDS:
        for node, value in swing[band, top].items():
            print(f"swing_{node}_{band}_at_{label(top)}_mv = {1e3 * value:.1f}")
        for limit in headroom[band, top]:
            unit, scale = ("ua", 1e6) if limit == "msf_ids" else ("mv", 1e3)
            values = [headroom[band, dbm][limit] for dbm in POWERS_DBM]
            for dbm, value in zip(POWERS_DBM, values):
                print(f"headroom_{limit}_{band}_at_{label(dbm)}_{unit} = {scale * value:.1f}")
            crossing = first_crossing(POWERS_DBM, values, 0.0)
            print(f"clip_{limit}_{band}_dbm = {POWERS_DBM[-1] if crossing is None else crossing:.2f}")
            print(f"clip_{limit}_{band}_reached = {int(crossing is not None)}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasurementError as error:
        fail(str(error))
