#!/usr/bin/env python3
"""Cascode and bank figures of pa_core at every corner, as a reStructuredText table."""
import re
import subprocess
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
FIGURES = [("ron_path_ohm", "switch path on-resistance (ohm)"),
           ("ron_cascode_ohm", "cascode on-resistance (ohm)"),
           ("cdrain_code0_ff", "drain capacitance at code 0 (fF)"),
           ("cdrain_code7_ff", "drain capacitance at code 7 (fF)"),
           ("step_ff", "switched step (fF)"),
           ("q_bank", "bank Q at code 7")]


def run(corner):
    result = subprocess.run(["signoff", "sim", "signoff/remit.toml", "bank", "--corner", corner],
                            capture_output=True, text=True)
    line = next((l for l in result.stdout.splitlines() if l.startswith(f"bank {corner}:")), None)
    if result.returncode != 0 or line is None:
        sys.exit(f"bank_figures: the bank bench failed at {corner}\n{result.stdout}{result.stderr}")
    values = dict(re.findall(r"(\w+)=([-\d.eE+]+)", line.split(":", 1)[1]))
    missing = [name for name, _ in FIGURES if name not in values]
    if missing:
        sys.exit(f"bank_figures: {corner} printed no {', '.join(missing)}")
    return values


def main():
    results = {corner: run(corner) for corner in CORNERS}
    head = ["figure"] + CORNERS
    rows = [[label] + [f"{float(results[c][name]):.3g}" for c in CORNERS] for name, label in FIGURES]
    widths = [max(len(r[i]) for r in rows + [head]) for i in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    print("Cascode and bank figures")
    print("========================")
    print()
    print("Schematic of pa_core, bench ``benches/bank.sp`` run by ``make bank`` at each corner.")
    print("The switch path is measured with its gate and the cascode gate at the supply and")
    print("0.1 V on the drain; the capacitances at 2.44 GHz with the switch off and the drain")
    print("at the supply. The bank Q is the switched susceptance over the switched conductance")
    print("between code 0 and code 7.")
    print()
    print(rule)
    print("  ".join(h.ljust(w) for h, w in zip(head, widths)))
    print(rule)
    for row in rows:
        print("  ".join(v.ljust(w) for v, w in zip(row, widths)))
    print(rule)


if __name__ == "__main__":
    main()
