#!/usr/bin/env python3
"""The self-checking bench of cal_fsm around the real-number model, under Icarus: prints failures
and unknown_outputs."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "model" / "remit_model.sv", ROOT / "benches" / "cal_fsm_tb.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt_2440.params"
MODEL_PARAMETERS = 33
CASES = 11
NUMBER = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"
CHECKS = re.compile(r"^checks (\d+) failures (\d+)$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown_bits (\d+) samples (\d+)$", re.MULTILINE)
CASE = re.compile(r"^case .* latched \d done after \d+ clocks$", re.MULTILINE)
COMPLETE = "bench complete"


class BenchError(Exception):
    pass


def read_parameters(path):
    """NAME value lines, # comments; every value a number."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"[A-Z][A-Z0-9_]*", words[0]) or not re.fullmatch(NUMBER, words[1]):
            raise BenchError(f"{path}:{number}: not a parameter line: {line}")
        parameters[words[0]] = float(words[1])
    if len(parameters) != MODEL_PARAMETERS:
        raise BenchError(f"{path}: {len(parameters)} parameters, expected {MODEL_PARAMETERS}")
    return parameters


def parse(log):
    """(failures, unknown output bits) from the bench's log."""
    if COMPLETE not in log or re.search(r"^timeout$", log, re.MULTILINE):
        raise BenchError("the bench did not run to its end")
    checks, unknown = CHECKS.findall(log), UNKNOWN.findall(log)
    if len(checks) != 1 or len(unknown) != 1:
        raise BenchError("no single count of checks and unknown bits in the log")
    total, failures = (int(value) for value in checks[0])
    bits, samples = (int(value) for value in unknown[0])
    if total == 0 or samples == 0:
        raise BenchError("the bench made no checks or took no samples")
    cases = len(CASE.findall(log))
    if cases != CASES:
        raise BenchError(f"{cases} cases ran, expected {CASES}")
    listed = len(re.findall(r"^FAIL ", log, re.MULTILINE))
    if listed != failures:
        raise BenchError(f"{listed} FAIL lines against a count of {failures}")
    return failures, bits


def run(command, work):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "fsm_sim")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "cal_fsm_tb.vvp"

    command = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-o", str(image)]
    command += [f"-Pcal_fsm_tb.{name}={value:.9g}" for name, value in read_parameters(PARAMETERS).items()]
    run(command + [str(source) for source in SOURCES], work)
    log = run(["vvp", "-n", str(image)], work)
    (work / "cal_fsm_tb.log").write_text(log)

    for line in log.splitlines():
        if line.startswith(("FAIL", "case")):
            print(f"# {line}")
    failures, unknown = parse(log)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"fsm_sim: {error}", file=sys.stderr)
        sys.exit(1)
