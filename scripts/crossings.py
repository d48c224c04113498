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
LIMITS = ["signoff/remit.limits.toml", "signoff/remit.toml", "signoff/pa_core.limits.toml"]
OUTPUT = "doc/crossings.rst"
OUT = "build/signoff/crossings"
ALL = ["ff_hot_1v4", "ss_cold_1v6", "ss_hot_rc_low", "ff_cold_rc_high"]

# crossings, extra arguments of signoff sim, and figures shown beside those that rows use
PLAN = {
    "core_static": (ALL, ["--at", "code=0,7", "--at", "freq=2.40e9"],
                    ["pout_dbm", "pae_pct", "gate_peak_v", "gate_floor_v", "switch_drain_gate_v", "vcas_v"]),
    "bank": (ALL, [], ["ron_path_ohm", "step_ff", "cdrain_code0_ff", "q_bank"]),
    "bias_start": (ALL, ["--at", "ramp_ns=100,10000"], []),
    "quiet": (ALL, [], []),
    "pa_cal": (["ff_hot_1v4", "ss_cold_1v6"], ["--at", "freq=2.40e9,2.48e9"],
               ["code", "best_code", "gate_peak_v", "gate_floor_v", "pdc_mw"]),
    "offset": (ALL, ["--samples", "30"], ["curvature_mv", "common_mode_v"]),
    "drive_cut": (ALL, [], []),
    "decision": (ALL, [], ["trk_over_hold_up_mv", "trk_over_hold_down_mv"]),
}
DEFAULT = ["core_static", "bank", "bias_start", "quiet", "pa_cal", "drive_cut", "decision"]
NUMBER = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|nan|inf)"


def limits():
    """Rows that hold at every corner, and so at every crossing, by figure."""
    rows = {}
    for path in LIMITS:
        with open(path, "rb") as file:
            for spec in tomllib.load(file).get("spec", []):
                if spec.get("stretch") or ("corners" in spec and "samples" not in spec):
                    continue
                rows.setdefault(spec["figure"], []).append(spec)
    return rows


def label(folder, crossing):
    """Run name from its folder, such as code 0, 2.40 GHz."""
    words = os.path.basename(folder)[len(crossing):].strip("_")
    parts = []
    for name, value in re.findall(r"([a-z][a-z_]*?)_(" + NUMBER + ")", words):
        number = float(value)
        parts.append(f"{number / 1e9:.2f} GHz" if name == "freq" else f"{name.replace('_ns', '')} {number:g}"
                     + (" ns" if name.endswith("_ns") else ""))
    return ", ".join(parts) or "-"


def simulate(bench, crossing):
    """Figures of every run of one bench at one crossing, or the reason a run failed."""
    out = f"{OUT}/{bench}_{crossing}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "-j", "1", "--out", out] + PLAN[bench][1]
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
    failures = [line for line in result.stdout.splitlines()
                if line.startswith(f"{bench} {crossing}") and "exited" in line]
    return runs, failures, source.group(1).lower()


def bound(spec):
    parts = [f"min {spec['min']:g}"] if "min" in spec else []
    parts += [f"max {spec['max']:g}"] if "max" in spec else []
    return f"{' '.join(parts)} {spec.get('unit', '')}".strip()


def missed(value, specs):
    return any(value != value or value < spec.get("min", -float("inf")) or value > spec.get("max", float("inf"))
               for spec in specs)


def table(head, rows):
    widths = [max(len(row[i]) for row in rows + head) for i in range(len(head[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule] + ["  ".join(h.ljust(w) for h, w in zip(line, widths)).rstrip() for line in head] + [rule]
    lines += ["  ".join(v.ljust(w) for v, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def section(bench, results, rows):
    extra = PLAN[bench][2]
    ruled = sorted({name for runs, _, _ in results.values() for figures in runs.values() for name in figures
                    if f"{bench}.{name}" in rows})
    figures = ruled + [name for name in extra if name not in ruled]
    columns = [(crossing, run, figures_of_run, source) for crossing, (runs, _, source) in results.items()
               for run, figures_of_run in runs.items()]
    head = [["figure", "row"] + [crossing for crossing, _, _, _ in columns],
            ["", ""] + [run for _, run, _, _ in columns],
            ["", ""] + [source for _, _, _, source in columns]]
    body = []
    for name in figures:
        specs = rows.get(f"{bench}.{name}", [])
        cells = [name, ", ".join(f"{spec['name']} {bound(spec)}" for spec in specs) or "-"]
        for _, _, values, _ in columns:
            if name not in values:
                cells.append("failed" if specs and not values else "-")
                continue
            cells.append(f"{values[name]:.4g}" + (" (miss)" if missed(values[name], specs) else ""))
        body.append(cells)
    lines = [bench, "-" * len(bench), ""] + table(head, body) + [""]
    failures = [line for _, failed, _ in results.values() for line in failed]
    if failures:
        lines += ["Runs that gave no figures:", ""] + [f"- ``{line}``" for line in failures] + [""]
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
        corners = tomllib.load(file)["corner"]
    jobs = [(bench, crossing) for bench in arguments.benches for crossing in PLAN[bench][0]]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        done = dict(zip(jobs, pool.map(lambda job: simulate(*job), jobs)))

    rows = limits()
    lines = ["Corner crossings",
             "================",
             "",
             "Generated by ``python3 scripts/crossings.py`` (``make crossings``) from ``signoff sim`` runs of",
             f"``{CONFIG}``, which CI does not run. The four corners of the specification leave out",
             "the crossings of process with supply and temperature and those of the transistors with the",
             "passives. Each block's shortest bench is run once at each crossing below, and every figure",
             "is compared with the rows of the project that hold at every corner. A figure outside its",
             "row is marked (miss), and a run that gave no figures is marked failed. The third line of",
             "each table's heading names the netlist that was simulated.",
             ""]
    lines += table([["crossing", "process", "vdd (V)", "temp (C)", "res, cap"]],
                   [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typical")]
                    for c in corners]) + [""]
    for bench in arguments.benches:
        lines += section(bench, {crossing: done[(bench, crossing)] for crossing in PLAN[bench][0]}, rows)
    with open(OUTPUT, "w") as file:
        file.write("\n".join(lines).rstrip() + "\n")
    print(f"crossings: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
