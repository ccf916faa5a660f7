"""jorna_sar through the kit's stock OpenROAD flow: worst slack at the slow and fast corners, router violations.

The flow stops at its final report: no GDS, no DRC, and no `make lvs`, which fails as installed.
"""

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "jorna_sar.sdc"
PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "jorna_sar", "base"
CORNERS = ("slow", "fast")
CORES = 2           # the rest of the machine runs the benches
FLOW_MINUTES = 20   # a guard below the bench's 30 minutes: the flow takes about one

# The platform's tracks miss the cells' grid: 0.48 um sites, 3.78 um rows of 9 x 0.42 um.
TRACKS = "".join(
    f"make_tracks Metal{n} -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n" for n in range(1, 6)
) + (
    "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
    "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
)
FASTROUTE = (
    "set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3\n"
    "set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)\n"
)

# The routed block at each corner: the project's SDC, propagated clocks, the flow's extracted SPEF.
STA = """\
define_corners {corners}
{liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_parasitic_annotation
foreach corner {{{corners}}} {{
  puts "slack $corner max [sta::worst_slack -corner $corner -max]"
  puts "slack $corner min [sta::worst_slack -corner $corner -min]"
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded
}}
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, minutes):
    with open(log, "w") as out:
        job = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT,
                               start_new_session=True)
        try:
            code = job.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(job.pid, signal.SIGTERM)  # the make and the tools it started, nothing else
            job.wait()
            fail(f"{command[0]} past {minutes} minutes; see {log}")
    if code != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-25:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited {code}; see {log}")


def read_number(path, pattern):
    if not path.is_file():
        fail(f"missing {path}")
    found = re.findall(pattern, path.read_text(errors="replace"), re.MULTILINE)
    if not found:
        fail(f"no match for {pattern!r} in {path}")
    return found


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/flow"))
    out = (ROOT / out).resolve() if not out.is_absolute() else out
    out.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for stale in ("logs", "objects", "reports", "results"):  # every run from the RTL
        shutil.rmtree(out / stale, ignore_errors=True)
    (out / "make_tracks.tcl").write_text(TRACKS)
    (out / "fastroute.tcl").write_text(FASTROUTE)

    # the flow's own make runs its steps one after the other: it takes no job count or output mode from a make
    # that called this script (`make test` runs two jobs)
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(FLOW_HOME=str(flow_home), WORK_HOME=str(out), NUM_CORES=str(CORES),
               MAKE_TRACKS=str(out / "make_tracks.tcl"), FASTROUTE_TCL=str(out / "fastroute.tcl"))
    logs = out / "logs" / PLATFORM / DESIGN / VARIANT
    reports = out / "reports" / PLATFORM / DESIGN / VARIANT
    results = out / "results" / PLATFORM / DESIGN / VARIANT

    # Synthesis to the final report (extraction included); the target is its log, so no GDS is streamed.
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}",
         f"NUM_CORES={CORES}", str(logs / "6_report.log")], out / "flow.log", env, FLOW_MINUTES)
    flow_seconds = time.monotonic() - start

    # Each corner timed in one session from the routed block.
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"missing {results / name}")
    platform_lib = flow_home / "platforms" / PLATFORM / "lib"
    libs = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    sta = out / "sta.tcl"
    sta.write_text(STA.format(
        corners=" ".join(CORNERS),
        liberty="\n".join(f"read_liberty -corner {c} {platform_lib / libs[c]}" for c in CORNERS),
        odb=results / "6_final.odb", sdc=SDC, spef=results / "6_final.spef"))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(sta)],
        out / "sta.log", env, 10)
    slacks = {(c, kind): float(v) for c, kind, v in
              read_number(out / "sta.log", r"^slack (\w+) (max|min) (-?[\d.]+(?:e[-+]?\d+)?)$")}
    unannotated = read_number(out / "sta.log", r"^Found (\d+) unannotated drivers")
    if int(unannotated[0]):
        fail(f"{unannotated[0]} drivers without parasitics in {out / 'sta.log'}")
    for corner in CORNERS:
        for kind in ("max", "min"):
            if (corner, kind) not in slacks:
                fail(f"no {kind} slack at {corner} in {out / 'sta.log'}")
            if abs(slacks[corner, kind]) > 1e6:
                fail(f"no path timed for {kind} at {corner} (slack {slacks[corner, kind]})")

    # Router violations after its last iteration (its report lists each one), and antenna nets after that.
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        fail(f"missing {metrics}")
    route = json.loads(metrics.read_text())
    counts = [route.get(key) for key in
              ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")]
    if None in counts:
        fail(f"no violation counts in {metrics}")
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        fail(f"missing {drc_report}")
    listed = len(re.findall(r"^\s*violation type", drc_report.read_text(errors="replace"), re.MULTILINE))
    drc, antenna = max(counts[0], listed), counts[1]

    print(f"flow: {flow_seconds:.0f} s on {CORES} cores; slack ns " + ", ".join(
        f"{c} {k} {slacks[c, k]:.3f}" for c in CORNERS for k in ("max", "min"))
        + f"; {drc} DRC, {antenna} antenna", file=sys.stderr)
    print(f"setup_slack_ns = {min(slacks[c, 'max'] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[c, 'min'] for c in CORNERS):.4f}")
    print(f"route_violations = {int(drc) + int(antenna)}")


if __name__ == "__main__":
    main()
