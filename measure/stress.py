from .post import PostError
from .window import largest_stress

# Limits are the largest |Vds| and |Vgs| in each type's section of "SkyWater SKY130 device
# details", under "Operating Voltages where SPICE models are valid".
OPERATING_CLASS = {
    "sky130_fd_pr__nfet_01v8": "1v8",  # 1.8V NMOS FET
    "sky130_fd_pr__nfet_01v8_lvt": "1v8",  # 1.8V low-VT NMOS FET
    "sky130_fd_pr__pfet_01v8": "1v8",  # 1.8V PMOS FET
    "sky130_fd_pr__pfet_01v8_lvt": "1v8",  # 1.8V low-VT PMOS FET
    "sky130_fd_pr__pfet_01v8_hvt": "1v8",  # 1.8V high-VT PMOS FET
    "sky130_fd_pr__nfet_03v3_nvt": "3v3",  # 3.0V native NMOS FET
    "sky130_fd_pr__nfet_05v0_nvt": "5v0",  # 5.0V native NMOS FET
    # 5.0V/10.5V NMOS FET. Its drain may take 11 V, but every pair is held to the 5.5 V gate limit.
    "sky130_fd_pr__nfet_g5v0d10v5": "5v0",
}
CLASS_LIMIT_V = {"1v8": 1.95, "3v3": 3.3, "5v0": 5.5}


def figure_name(limit_class):
    return f"vmax_{limit_class}_v"


def by_class(devices):
    """Devices by limit class. A device type without a limit is an error, never skipped."""
    unknown = sorted({device.model for device in devices if device.model not in OPERATING_CLASS})
    if unknown:
        raise PostError(f"no operating limit for {', '.join(unknown)}; add the type to "
                        "measure/stress.py from SkyWater SKY130 device details")
    groups = {}
    for device in devices:
        groups.setdefault(OPERATING_CLASS[device.model], []).append(device)
    return groups


def class_stress(devices, record):
    """Largest stress of each limit class present, as {figure: (volts, device, pair)}."""
    return {figure_name(limit_class): largest_stress(members, record)
            for limit_class, members in sorted(by_class(devices).items())}


def worst_node(device, pair):
    first, second = {"vds": (device.drain, device.source), "vgs": (device.gate, device.source),
                     "vgd": (device.gate, device.drain)}[pair]
    return f"{device.name} ({device.model.replace('sky130_fd_pr__', '')}, {device.block}) {pair} " \
           f"between {first} and {second}"
