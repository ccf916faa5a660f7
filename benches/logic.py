"""Logic bench: the SAR's self-checking bench and its reset test, compiled and run in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/jorna_sar.sv"

# BENCHES: source, top module, the figure it prints
BENCHES = [
    ("tb/jorna_sar_tb.sv", "jorna_sar_tb", "failures"),
    ("tb/jorna_sar_reset.sv", "jorna_sar_reset", "unknown_outputs"),
]
COMPILE_MINUTES = 1
RUN_MINUTES = 3     # the bench takes under a second; its watchdog stops it at 1 ms of simulated time


def fail(message):
    print(f"logic bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, name, minutes):
    """Run one tool in folder; a missing tool, a non-zero exit or a time-out fails the bench."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        fail(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        fail(f"{name}: {command[0]} ran past {minutes} minutes")
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    problems = [line for line in text.splitlines() if re.search(r"\berror\b|sorry|fatal", line, re.I)]
    if result.returncode != 0 or problems:
        fail(f"{name}: {command[0]} exit {result.returncode}; {'; '.join(problems[:3])}")
    return text


def figure(text, name, bench):
    """The one line 'name = N' that a bench prints."""
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(values) != 1:
        fail(f"{bench} printed {len(values)} lines '{name} = N', one expected")
    return int(values[0])


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    figures = {}
    for source, top, name in BENCHES:
        program = folder / f"{top}.vvp"
        # The RTL carries no timescale and takes the bench's, which -Wall would report.
        compiled = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(program),
                        str(ROOT / source), str(RTL)], folder, f"{top}_compile", COMPILE_MINUTES)
        for line in compiled.splitlines():
            print(f"{top}: {line}", file=sys.stderr)
        output = run(["vvp", "-n", str(program)], folder, top, RUN_MINUTES)
        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(f"{top}: {line}", file=sys.stderr)
        figures[name] = figure(output, name, top)
        if name == "failures" and figure(output, "checks", top) == 0:
            fail(f"{top} made no checks")

    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


if __name__ == "__main__":
    main()
