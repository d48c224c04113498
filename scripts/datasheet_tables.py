#!/usr/bin/env python3
"""The datasheet's generated part from one sign-off run of signoff/remit.toml: every row of its
spec/table.md with the netlist that each bench simulates, the calibration's worth at each corner
from the pa_cal windows, and doc/pa_cal_codes.png."""
import argparse
import os
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/remit.toml"
SPEC = "build/signoff/remit/spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
FREQS = [2.40e9, 2.48e9]
CODES = 8
RESET_CODE = 3

# what each bench simulates
SOURCES = {
    "pa_cal": "extracted core",
    "cal_ramp": "extracted core",
    "bias_start": "extracted core",
    "quiet": "extracted core",
    "drive_cut": "extracted core",
    "offset": "latch schematic, envelope of the extracted core",
    "decision": "schematic",
    "chain_error": "schematic",
    "model": "model and extracted core",
    "model_codes": "model",
    "fsm_sim": "RTL and model in Icarus",
    "fsm_flow": "sky130_fd_sc_hd flow",
}


class TableError(Exception):
    pass


def figures_of(path):
    text = open(path).read()
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", text, re.M)}


def spec_rows(root):
    """(about, figure) of every row, from the configuration and the files that it includes."""
    rows, pending, files = [], [CONFIG], set()
    while pending:
        path = pending.pop()
        files.add(path)
        with open(os.path.join(root, path), "rb") as handle:
            config = tomllib.load(handle)
        for name in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
            if name not in files:
                pending.append(name)
        rows += [(row.get("about", row["name"]), row["figure"]) for row in config.get("spec", [])]
    return rows


def markdown_table(path):
    lines = [line for line in open(path).read().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path}: no table")
    split = lambda line: [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
    head = split(lines[0])
    return head, [dict(zip(head, split(line))) for line in lines[2:]]


def rst_table(head, rows):
    widths = [max(len(str(row[i])) for row in rows + [head]) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def short(value):
    try:
        number = float(value)
    except ValueError:
        return value
    return f"{number:.4g}"


def where(text):
    return re.sub(r"freq=(\d+\.?\d*)", lambda m: f"{float(m.group(1)) / 1e9:.2f} GHz", text)


def row_table(root):
    abouts = {}
    for about, figure in spec_rows(root):
        abouts.setdefault(about, set()).add(figure.split(".")[0])
    _, rows = markdown_table(os.path.join(root, SPEC, "table.md"))
    out = []
    for row in rows:
        benches = abouts.get(row["Row"])
        if not benches or len(benches) != 1:
            raise TableError(f"no single bench for the row '{row['Row']}'")
        bench = benches.pop()
        limit = row["Limit"].replace("at least", "min").replace("at most", "max")
        status = row["Status"].split(" on the ")[0] + (" (stretch)" if "stretch" in row["Status"] else "")
        out.append([row["Row"], f"{limit} {row['Unit']}".strip(), short(row["Worst"]), where(row["Where"]),
                    f"{short(row['Least'])} to {short(row['Greatest'])}" if row["Least"] else "",
                    status, bench, SOURCES[bench]])
    return out


def window_figures(root):
    runs = {}
    for corner in CORNERS:
        for freq in FREQS:
            path = os.path.join(root, SPEC, "pa_cal", f"{corner}_freq_{freq:.1f}", "post.log")
            figures = figures_of(path)
            needed = ["code", "best_code", "pae_pct", "pout_dbm"] + [f"pae_code{k}" for k in range(CODES)]
            missing = [name for name in needed if name not in figures]
            if missing:
                raise TableError(f"{path}: no {missing[0]}")
            runs[corner, freq] = figures
    return runs


def worth_table(runs):
    out = []
    for (corner, freq), figures in runs.items():
        windows = [figures[f"pae_code{k}"] for k in range(CODES)]
        out.append([corner, f"{freq / 1e9:.2f}", f"{windows[RESET_CODE]:.2f}", f"{min(windows):.2f}",
                    f"{max(windows):.2f} ({int(figures['best_code'])})",
                    f"{figures['pae_pct']:.2f} ({int(figures['code'])})",
                    f"{figures['pae_pct'] - windows[RESET_CODE]:+.2f}"])
    return out


def plot(runs, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.0), sharex=True)
    for (corner, freq), figures in runs.items():
        style = "-" if freq == FREQS[0] else "--"
        colour = f"C{CORNERS.index(corner)}"
        label = f"{corner} {freq / 1e9:.2f} GHz"
        codes = range(CODES)
        axes[0].plot(codes, [figures[f"pout_code{k}"] for k in codes], style, color=colour, marker=".", label=label)
        axes[1].plot(codes, [figures[f"pae_code{k}"] for k in codes], style, color=colour, marker=".")
    axes[0].set_ylabel("output power (dBm)")
    axes[1].set_ylabel("PAE (%)")
    for axis in axes:
        axis.set_xlabel("code")
        axis.grid(True, alpha=0.3)
    figure.legend(loc="lower center", ncol=4, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.14, 1, 1))
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="the project root of the run, with build/signoff/remit")
    parser.add_argument("--rst", default="doc/datasheet_tables.rst")
    parser.add_argument("--png", default="doc/pa_cal_codes.png")
    options = parser.parse_args()

    commit = subprocess.run(["git", "-C", options.root, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    rows = row_table(options.root)
    runs = window_figures(options.root)

    lines = [f".. generated by scripts/datasheet_tables.py from `signoff run signoff/remit.toml` on commit {commit}; do not edit", ""]
    lines += ["Every row", "---------", "",
              f"The rows of signoff/remit.toml as `signoff run` judged them on commit {commit} (spec/table.md of"
              " that run), with the bench and the netlist that each simulates. Least and greatest span every"
              " corner, carrier and sample of the row.", ""]
    lines += rst_table(["row", "limit", "worst", "where", "least to greatest", "status", "bench", "source"], rows)
    lines += ["Calibration at each corner", "--------------------------", "",
              f"PAE of the eight windows of each pa_cal run (extracted core, commit {commit}), at the reset"
              f" code {RESET_CODE}, the worst and the best window, and after calibration with the latched code.", ""]
    lines += rst_table(["corner", "GHz", "code 3 %", "worst %", "best % (code)", "calibrated % (code)",
                        "over code 3"], worth_table(runs))
    with open(options.rst, "w") as handle:
        handle.write("\n".join(lines))
    plot(runs, options.png)


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, KeyError, subprocess.CalledProcessError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        sys.exit(1)
