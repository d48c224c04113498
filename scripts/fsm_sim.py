#!/usr/bin/env python3
"""Reset test of cal_fsm under Icarus, printing unknown_outputs."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "benches" / "cal_fsm_reset_tb.sv"]
RESULT = re.compile(r"^unknown_bits (\d+) samples (\d+)$", re.MULTILINE)
COMPLETE = "reset test complete"


def fail(message):
    print(f"fsm_sim: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, work):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{command[0]} could not run: {error}")
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def parse(log):
    if COMPLETE not in log or "timeout" in log.split():
        fail("the reset test did not run to its end")
    found = RESULT.findall(log)
    if len(found) != 1:
        fail("no unknown-bit count in the simulation log")
    unknown, samples = (int(value) for value in found[0])
    if samples == 0:
        fail("the reset test took no samples")
    return unknown


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH, so the reset test cannot run")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "cal_fsm_reset_tb.vvp"

    run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in SOURCES], work)
    log = run(["vvp", "-n", str(image)], work)
    (work / "cal_fsm_reset_tb.log").write_text(log)

    print(f"unknown_outputs = {parse(log)}")


if __name__ == "__main__":
    main()
