from .raw import RawError, Record, read_raw
from .power import (MeasureError, PowerResult, fundamental, pae, per_period,
                    whole_periods)
from .window import (best, conduction_angle, crossing, curvature, gate_extremes,
                     largest_stress, peak_per_period, settle_move, settled, settling_time, switching)
from .netlist import Device, NetlistError, flatten, is_mos, parse_subcircuits
from .post import PostError, environment, report
from .stress import CLASS_LIMIT_V, OPERATING_CLASS, by_class, class_stress, worst_node

__all__ = [
    "RawError", "Record", "read_raw",
    "MeasureError", "PowerResult", "fundamental", "pae", "per_period", "whole_periods",
    "best", "conduction_angle", "crossing", "curvature", "gate_extremes",
    "largest_stress", "peak_per_period", "settle_move", "settled", "settling_time", "switching",
    "Device", "NetlistError", "flatten", "is_mos", "parse_subcircuits",
    "PostError", "environment", "report",
    "CLASS_LIMIT_V", "OPERATING_CLASS", "by_class", "class_stress", "worst_node",
]
