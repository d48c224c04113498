import os

from .netlist import flatten, parse_subcircuits

TOP = "remit_pa"
INSTANCE = "xdut"
TOP_NETS = ["rf_in", "rf_out", "clk", "rst_n", "en", "done", "code0", "code1", "code2", "vdd", "0"]
STRESS_BLOCKS = {"pa_core", "pa_passives", "env_detector", "strongarm"}
LOW_VOLTAGE = "sky130_fd_pr__nfet_01v8"
HIGH_VOLTAGE = "sky130_fd_pr__nfet_g5v0d10v5"
CELLS = ["pa_core", "pa_passives", "env_detector", "strongarm", "beta_bias"]

SIGNALS = ["v(rf_in)", "v(rf_out)", "v(en)", "v(done)", "v(code0)", "v(code1)", "v(code2)",
           "v(vdd)", "i(vin)", "i(vdd)", "v(xdut.sw_gate)", "v(xdut.vsw)", "v(xdut.trk)",
           "v(xdut.cmp_clk)", "v(xdut.hold)", "v(xdut.vdrv)", "v(xdut.vdet)", "v(xdut.vcas)",
           "v(xdut.drain)"]
BIAS_NETS = ["v(xdut.vsw)", "v(xdut.vdrv)", "v(xdut.vdet)"]
SUPPLIES = [("v(vdd)", "i(vdd)")]


def stress_devices(netlists):
    cells = parse_subcircuits(netlists)
    return flatten(cells, TOP, INSTANCE, TOP_NETS, {LOW_VOLTAGE, HIGH_VOLTAGE}, blocks=STRESS_BLOCKS)


def needed_vectors(devices):
    names = list(SIGNALS)
    for device in devices:
        for node in (device.drain, device.gate, device.source):
            name = f"v({node})"
            if node != "0" and name not in names:
                names.append(name)
    return names


def project_netlists(root):
    return [os.path.join(root, "circuits", f"{cell}.sp") for cell in CELLS] + \
           [os.path.join(root, "circuits", f"{TOP}.sp")]
