import os

from .netlist import NetlistError, flatten, parse_subcircuits

TOP = "remit_pa"
INSTANCE = "xdut"
TOP_NETS = ["rf_in", "rf_out", "clk", "rst_n", "en", "done", "code0", "code1", "code2", "vdd", "0"]
LOW_VOLTAGE = "sky130_fd_pr__nfet_01v8"
HIGH_VOLTAGE = "sky130_fd_pr__nfet_g5v0d10v5"
CELLS = ["pa_core", "pa_passives", "env_detector", "strongarm", "beta_bias"]
LOGIC = "cal_logic"
STRESS_BLOCKS = set(CELLS) | {LOGIC}
# vmax_lv_v and vmax_hv_v judge these four cells alone
NFET_BLOCKS = {"pa_core", "pa_passives", "env_detector", "strongarm"}
STANDARD_CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

SIGNALS = ["v(rf_in)", "v(rf_out)", "v(en)", "v(done)", "v(code0)", "v(code1)", "v(code2)",
           "v(vdd)", "i(vin)", "i(vdd)", "v(xdut.sw_gate)", "v(xdut.vsw)", "v(xdut.trk)",
           "v(xdut.cmp_clk)", "v(xdut.hold)", "v(xdut.vdrv)", "v(xdut.vdet)", "v(xdut.vcas)",
           "v(xdut.drain)"]
BIAS_NETS = ["v(xdut.vsw)", "v(xdut.vdrv)", "v(xdut.vdet)"]
SUPPLIES = [("v(vdd)", "i(vdd)")]


def stress_devices(netlists):
    """Every MOS device of the cells and of the standard cells inside cal_logic."""
    cells = parse_subcircuits(netlists)
    return flatten(cells, TOP, INSTANCE, TOP_NETS, None, blocks=STRESS_BLOCKS)


def nfet_group(devices, model):
    return [device for device in devices if device.model == model and device.block in NFET_BLOCKS]


def run_netlists(folder):
    # run.sp holds remit_pa and cal_logic as signoff wrote them, and cells.spice the cells
    return [os.path.join(folder, "cells.spice"), os.path.join(folder, "run.sp")]


def needed_vectors(devices):
    names = list(SIGNALS)
    for device in devices:
        for node in (device.drain, device.gate, device.source):
            name = f"v({node})"
            if node != "0" and name not in names:
                names.append(name)
    return names


def project_netlists(root):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise NetlistError("PDK_ROOT is not set, so the standard cells cannot be read")
    return [os.path.join(root, "circuits", f"{cell}.sp") for cell in CELLS + [LOGIC, TOP]] + \
           [os.path.join(kit, STANDARD_CELLS)]
