"""The flow script's reading of the OpenROAD metrics and its refusals."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "fsm_flow.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fsm_flow  # noqa: E402

REPORT_LOG = """\
OpenROAD 26Q1
read_liberty -corner slow /pdk/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
read_liberty -corner fast /pdk/lib/sky130_fd_sc_hd__ff_100C_1v65.lib
read_db 6_1_fill.odb
"""


def report(setup=0.1613, hold=0.2353, **extra):
    metrics = {
        "finish__timing__setup__tns": 0,
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
        "finish__design__instance__count": 192,
    }
    metrics.update(extra)
    return json.dumps(metrics)


def route(errors=0):
    return json.dumps({
        "detailedroute__route__drc_errors__iter:0": 82,
        "detailedroute__route__drc_errors__iter:3": errors,
        "detailedroute__route__drc_errors": errors,
    })


def test_figures_of_a_clean_run():
    assert fsm_flow.figures(report(), route(), REPORT_LOG) == {
        "setup_slack_ns": 0.1613,
        "hold_slack_ns": 0.2353,
        "route_violations": 0,
    }


def test_misses_are_figures_not_errors():
    values = fsm_flow.figures(report(setup=-0.76, hold=-0.02), route(errors=3), REPORT_LOG)
    assert values == {"setup_slack_ns": -0.76, "hold_slack_ns": -0.02, "route_violations": 3}


@pytest.mark.parametrize("final, routed, log", [
    ("", route(), REPORT_LOG),
    ('{"finish__timing__setup__ws": 0.16, ', route(), REPORT_LOG),
    ("[0.16, 0.23]", route(), REPORT_LOG),
    (report().replace("finish__timing__hold__ws", "finish__timing__hold__tns"), route(), REPORT_LOG),
    (report(setup="0.16"), route(), REPORT_LOG),
    (report(setup=None), route(), REPORT_LOG),
    (report(setup=True), route(), REPORT_LOG),
    (report().replace("0.1613", "NaN"), route(), REPORT_LOG),
    (report(), "", REPORT_LOG),
    (report(), json.dumps({"detailedroute__route__drc_errors__iter:0": 82}), REPORT_LOG),
    (report(), route(errors=-1), REPORT_LOG),
    (report(), route(errors=2.5), REPORT_LOG),
    (report(), route(), ""),
    (report(), route(), REPORT_LOG.replace("-corner fast", "-corner typical")),
    (report(), route(), "read_liberty /pdk/lib/sky130_fd_sc_hd__tt_025C_1v80.lib\n"),
])
def test_missing_or_garbled_input_fails(final, routed, log):
    with pytest.raises(fsm_flow.FlowError):
        fsm_flow.figures(final, routed, log)


@pytest.mark.parametrize("flow_home", [None, "/nonexistent/flow"])
def test_no_flow_is_an_error_with_nothing_printed(tmp_path, flow_home):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    if flow_home:
        environment["FLOW_HOME"] = flow_home
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
