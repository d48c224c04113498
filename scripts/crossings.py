#!/usr/bin/env python3
"""Each block's shortest bench at the corner crossings, written to doc/crossings.rst."""
import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "signoff/crossings/crossings.toml"
OUTPUT = "doc/crossings.rst"
OUT = "build/signoff/crossings"
ALL = ["ff_hot_1v4", "ss_cold_1v6", "ss_hot_rc_low", "ff_cold_rc_high"]

# crossings, extra arguments of signoff sim, and figures shown in the table
PLAN = {
    "core_static": (ALL, ["--at", "code=0,7", "--at", "freq=2.40e9"],
                    ["pout_dbm", "pae_pct", "vcas_move_mv", "vmax_lv_v", "vmax_hv_v", "vmax_1v8_v", "vmax_5v0_v",
                     "gate_peak_v", "gate_floor_v", "switch_drain_gate_v", "vcas_v"]),
    "bank": (ALL, [], ["ron_path_ohm", "step_ff", "cdrain_code0_ff", "q_bank"]),
    "bias_start": (ALL, ["--at", "ramp_ns=100,10000"], ["start_ns"]),
    "quiet": (ALL, [], ["vout_peak_mv"]),
    "pa_cal": (["ff_hot_1v4", "ss_cold_1v6"], ["--at", "freq=2.40e9,2.48e9"],
               ["pout_dbm", "pae_pct", "code", "best_code", "latched_shortfall_mv", "vmax_lv_v", "vmax_hv_v",
                "vmax_1v8_v", "vmax_3v3_v", "vmax_5v0_v", "gate_peak_v", "gate_floor_v", "pdc_mw"]),
    "offset": (ALL, ["--samples", "30"], ["offset_to_step", "curvature_mv", "common_mode_v"]),
    "drive_cut": (ALL, [], ["vout_peak_mv"]),
    "decision": (ALL, [], ["decision_ns", "trk_over_hold_up_mv", "trk_over_hold_down_mv"]),
    "chain_error": (ALL, [], ["chain_error_mv", "trk_minus_hold_mv"]),
}
DEFAULT = ["core_static", "bank", "bias_start", "quiet", "pa_cal", "drive_cut", "decision", "chain_error"]
NUMBER = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|nan|inf)"


def label(folder, crossing):
    """Run name from its folder, such as code 0, 2.40 GHz."""
    words = os.path.basename(folder)[len(crossing):].strip("_")
    parts = []
    for name, value in re.findall(r"([a-z][a-z_]*?)_(" + NUMBER + ")", words):
        number = float(value)
        parts.append(f"{number / 1e9:.2f} GHz" if name == "freq" else f"{name.replace('_ns', '')} {number:g}"
                     + (" ns" if name.endswith("_ns") else ""))
    return ", ".join(parts) or "-"


def simulate(bench, corner):
    """Figures of every run of one bench at one crossing, and signoff's own verdict on each row."""
    crossing = corner["name"]
    out = f"{OUT}/{bench}_{crossing}"
    # the crossing's own supply and temperature, so that rows with their own do not add runs
    own = ["--at", f"vdd={corner['vdd']:g}", "--at", f"temp={corner['temp']:g}"]
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "-j", "1", "--out", out] + own + PLAN[bench][1]
    result = subprocess.run(command, capture_output=True, text=True)
    source = re.search(r"Not a sign-off\. (\w+)", result.stdout)
    folders = sorted(glob.glob(f"{out}/spec/{bench}/{crossing}*"))
    if not source or not folders:
        sys.exit(f"crossings: {bench} did not run at {crossing}\n{result.stdout}{result.stderr}")

    # signoff prints a shortened line, so the figures come from each run's own logs
    runs = {}
    for folder in folders:
        figures = {}
        for log in ("run.log", "post.log"):
            path = os.path.join(folder, log)
            if os.path.exists(path):
                for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", open(path).read(), re.M):
                    figures[name] = float(value)
        runs[label(folder, crossing)] = figures
    verdicts = [line.strip() for line in result.stdout.splitlines() if line.startswith("row ")]
    failures = [line for line in result.stdout.splitlines()
                if line.startswith(f"{bench} {crossing}") and "exited" in line]
    return runs, verdicts + failures, source.group(1).lower()


def table(head, rows):
    widths = [max(len(row[i]) for row in rows + head) for i in range(len(head[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule] + ["  ".join(h.ljust(w) for h, w in zip(line, widths)).rstrip() for line in head] + [rule]
    lines += ["  ".join(v.ljust(w) for v, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def section(bench, results):
    columns = [(crossing, run, figures_of_run, source) for crossing, (runs, _, source) in results.items()
               for run, figures_of_run in runs.items()]
    head = [["figure"] + [crossing for crossing, _, _, _ in columns],
            [""] + [run for _, run, _, _ in columns],
            [""] + [source for _, _, _, source in columns]]
    body = []
    for name in PLAN[bench][2]:
        cells = [name] + [f"{values[name]:.4g}" if name in values else "-" for _, _, values, _ in columns]
        body.append(cells)
    lines = [bench, "-" * len(bench), ""] + table(head, body) + [""]
    verdicts = [line for _, printed, _ in results.values() for line in printed]
    if verdicts:
        lines += ["signoff sim's verdicts:", ""] + [f"- ``{line}``" for line in verdicts] + [""]
    else:
        lines += ["No row of the configuration judges this bench.", ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", metavar="BENCH",
                        help=f"benches to run, of {', '.join(PLAN)} (default: {' '.join(DEFAULT)})")
    parser.add_argument("--jobs", type=int, default=1, help="signoff sim runs at once, one core each")
    arguments = parser.parse_args()
    arguments.benches = arguments.benches or DEFAULT
    unknown = [bench for bench in arguments.benches if bench not in PLAN]
    if unknown:
        parser.error(f"no plan for {', '.join(unknown)}")

    with open(CONFIG, "rb") as file:
        corners = {corner["name"]: corner for corner in tomllib.load(file)["corner"]}
    jobs = [(bench, crossing) for bench in arguments.benches for crossing in PLAN[bench][0]]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        done = dict(zip(jobs, pool.map(lambda job: simulate(job[0], corners[job[1]]), jobs)))

    lines = ["Corner crossings",
             "================",
             "",
             "Generated by ``python3 scripts/crossings.py`` (``make crossings``) from ``signoff sim`` runs of",
             f"``{CONFIG}``, which CI does not run. The four corners of the specification leave out",
             "the crossings of process with supply and temperature and those of the transistors with the",
             "passives. Each block's shortest bench is run once at each crossing below, with the rows of",
             "the whole circuit. Under each table stands the verdict that ``signoff sim`` printed on every",
             "row of that bench at each crossing, and a run that gave no figures is listed there too.",
             "The third line of each table's heading names the netlist that was simulated.",
             ""]
    lines += table([["crossing", "process", "vdd (V)", "temp (C)", "res, cap"]],
                   [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typical")]
                    for c in corners.values()]) + [""]
    for bench in arguments.benches:
        lines += section(bench, {crossing: done[(bench, crossing)] for crossing in PLAN[bench][0]})
    with open(OUTPUT, "w") as file:
        file.write("\n".join(lines).rstrip() + "\n")
    print(f"crossings: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
