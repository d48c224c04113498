import os

import numpy as np
import pytest

import measure
from measure import MeasureError, RawError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQ = 1e9

# sine_harmonic: 2 V fundamental and 0.5 V second harmonic into 50 ohms,
# 0.3 V and 3 mA in phase at the input, 1.5 V at 40 mA on the supply
POUT = 2.0 ** 2 / (2 * 50)
PIN = 0.3 * 0.003 / 2
PDC = 1.5 * 0.04


def case(name):
    return os.path.join(CASES, name)


def sine_pae(record, t0=0.0, t1=10 / FREQ):
    return measure.pae(record.time, record["v(rf_out)"], record["v(rf_in)"], -record["i(vin)"],
                       [(record["v(vdd)"], record["i(vdd)"])], FREQ, t0, t1)


@pytest.mark.parametrize("name", ["sine_harmonic.raw", "sine_harmonic_ascii.raw"])
def test_sine_plus_harmonic(name):
    result = sine_pae(measure.read_raw(case(name)))
    assert result.periods == 10
    assert result.pout_w == pytest.approx(POUT, rel=0.01)
    assert result.pin_w == pytest.approx(PIN, rel=0.01)
    assert result.pdc_w == pytest.approx(PDC, rel=0.01)
    assert result.pae_pct == pytest.approx(100 * (POUT - PIN) / PDC, rel=0.01)
    assert result.pout_dbm == pytest.approx(10 * np.log10(POUT / 1e-3), abs=0.05)


def test_harmonic_stays_out_of_fundamental():
    record = measure.read_raw(case("sine_harmonic.raw"))
    for t0, t1 in ((0, 10 / FREQ), (1 / FREQ, 7.5 / FREQ)):
        assert measure.fundamental(record.time, record["rf_out"], FREQ, t0, t1) == pytest.approx(2.0, rel=0.005)
        assert measure.fundamental(record.time, record["rf_out"], 2 * FREQ, t0, t1) == pytest.approx(0.5, rel=0.05)


def test_swapped_supply_sign_raises():
    record = measure.read_raw(case("supply_swapped.raw"))
    with pytest.raises(MeasureError, match="sign"):
        sine_pae(record)


def test_short_record_raises():
    record = measure.read_raw(case("short_record.raw"))
    with pytest.raises(MeasureError, match="record covers"):
        sine_pae(record)
    assert sine_pae(record, 0, 5 / FREQ).periods == 5


def test_truncated_body_raises():
    with pytest.raises(RawError, match=r"truncated_body\.raw: binary body truncated"):
        measure.read_raw(case("truncated_body.raw"))


def test_missing_file_raises():
    with pytest.raises(RawError, match=r"absent\.raw: raw file not found"):
        measure.read_raw(case("absent.raw"))


def test_garbled_header_raises():
    with pytest.raises(RawError, match=r"garbled\.raw: bad 'no\. variables' value 'two'"):
        measure.read_raw(case("garbled.raw"))


def test_ngspice_written_record():
    record = measure.read_raw(case("tiny.raw"))
    assert record.names == ["time", "v(in)", "v(out)", "i(vin)"]
    assert record.time[-1] == pytest.approx(20e-9)
    assert np.max(record["in"]) == pytest.approx(1.0, abs=0.01)
    assert measure.fundamental(record.time, record["v(in)"], 100e6, 0, 20e-9) == pytest.approx(1.0, rel=0.01)
    assert record["vin#branch"] is record["i(vin)"]
    assert np.max(np.abs(record["out"])) < 1.0


def test_vector_aliases_and_missing_vector():
    record = measure.read_raw(case("sine_harmonic.raw"))
    assert record["rf_in"] is record["v(rf_in)"]
    assert record["i(vdd)"] is record["vdd#branch"]
    assert not np.any(record["v(0)"])
    assert record.missing(["v(rf_out)", "v(xdut.drain)"]) == ["v(xdut.drain)"]
    with pytest.raises(RawError, match="no vector 'v\\(xdut.drain\\)'"):
        record["v(xdut.drain)"]


@pytest.mark.parametrize("values, index", [([1.0, 3.0, 2.0], 1), ([2.0, 3.0, 1.0], 1),
                                           ([5.0, 1.0], 0), ([1.0, 5.0], 1)])
def test_best_window(values, index):
    assert measure.best(values) == (index, values[index])


def stress_devices(order):
    cells = measure.parse_subcircuits([case("stress.sp")])
    devices = measure.flatten(cells, "top", "xdut", ["drain", "g", "0", "out", "0"],
                              {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5"},
                              blocks={"blocka", "blockb"})
    return devices if order else devices[::-1]


def test_flatten_names_nodes_as_ngspice():
    first, second = stress_devices(True)
    assert (first.name, first.drain, first.gate, first.source) == ("xdut.xa.xm1", "drain", "g", "xdut.xa.t")
    assert (second.name, second.drain, second.source, second.block) == ("xdut.xb.xm2", "out", "0", "blockb")


@pytest.mark.parametrize("order", [True, False])
def test_largest_stress_both_orders(order):
    record = measure.read_raw(case("stress.raw"))
    devices = stress_devices(order)
    value, device, _ = measure.largest_stress(devices, record)
    assert device.name == "xdut.xb.xm2"
    assert value == pytest.approx(1.5, abs=0.01)
    low = [d for d in devices if d.model.endswith("01v8")]
    assert measure.largest_stress(low, record)[0] == pytest.approx(1.2, abs=0.01)


def every_mos(order):
    cells = measure.parse_subcircuits([case("stress.sp")])
    devices = measure.flatten(cells, "top", "xdut", ["drain", "g", "0", "out", "0"], None,
                              blocks={"blocka", "blockb"})
    return devices if order else devices[::-1]


def test_every_mos_type_is_taken():
    names = sorted((device.name, device.model) for device in every_mos(True))
    assert names == [("xdut.xa.xm1", "sky130_fd_pr__nfet_01v8"), ("xdut.xa.xm9", "sky130_fd_pr__pfet_01v8"),
                     ("xdut.xb.xm2", "sky130_fd_pr__nfet_g5v0d10v5")]


@pytest.mark.parametrize("order", [True, False])
def test_stress_by_limit_class(order):
    record = measure.read_raw(case("stress.raw"))
    figures = measure.class_stress(every_mos(order), record)
    assert sorted(figures) == ["vmax_1v8_v", "vmax_5v0_v"]
    assert figures["vmax_1v8_v"][0] == pytest.approx(1.2, abs=0.01)
    assert figures["vmax_5v0_v"][0] == pytest.approx(1.5, abs=0.01)
    assert figures["vmax_5v0_v"][1].name == "xdut.xb.xm2"


def test_limit_classes():
    assert measure.CLASS_LIMIT_V == {"1v8": 1.95, "3v3": 3.3, "5v0": 5.5}
    assert measure.OPERATING_CLASS["sky130_fd_pr__pfet_01v8_hvt"] == "1v8"
    assert measure.OPERATING_CLASS["sky130_fd_pr__nfet_03v3_nvt"] == "3v3"
    assert measure.OPERATING_CLASS["sky130_fd_pr__nfet_05v0_nvt"] == "5v0"


def test_unknown_type_and_mos_line_fail(tmp_path):
    netlist = tmp_path / "odd.sp"
    netlist.write_text(".subckt top d g s\n"
                       "xa d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                       "xb d g s s sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n"
                       "m1 d g s s plain_nmos w=1u l=1u\n"
                       "xr d s s sky130_fd_pr__res_high_po w=0.35 l=5\n"
                       ".ends\n")
    devices = measure.flatten(measure.parse_subcircuits([str(netlist)]), "top", "xdut", ["d", "g", "0"], None)
    assert sorted(device.model for device in devices) == ["plain_nmos", "sky130_fd_pr__nfet_01v8",
                                                          "sky130_fd_pr__pfet_g5v0d10v5"]
    with pytest.raises(measure.PostError, match="plain_nmos, sky130_fd_pr__pfet_g5v0d10v5"):
        measure.by_class(devices)


@pytest.mark.parametrize("envelope, expected", [
    ([1, 2, 3, 4, 6, 5, 3, 2], 6 - (4 + 5) / 2),
    ([2, 3, 5, 6, 4, 3, 2, 1], 6 - (5 + 4) / 2),
    ([1, 2, 3, 5, 5, 3, 2, 1], 5 - (3 + 5) / 2),
    ([9, 7, 5, 3, 2, 1, 0, 0], 2),
    ([0, 0, 1, 2, 3, 5, 7, 9], 2),
])
def test_curvature_around_best(envelope, expected):
    assert measure.curvature(envelope) == pytest.approx(expected)


def test_curvature_between_codes_does_not_vanish():
    codes = np.arange(8)
    for peak in (3.0, 3.5, 4.0):
        envelope = 10 - 0.1 * (codes - peak) ** 2
        assert measure.curvature(envelope) == pytest.approx(0.1, rel=1e-6)


def test_conduction_angle_and_gate_extremes():
    time = np.linspace(0, 20 / FREQ, 8001)
    gate = 0.8 + np.sin(2 * np.pi * FREQ * time)
    angle = measure.conduction_angle(time, gate, 1.3, FREQ, 0, 20 / FREQ)
    assert angle == pytest.approx(120.0, abs=1.0)
    assert measure.conduction_angle(time, gate, 0.3, FREQ, 0, 20 / FREQ) == pytest.approx(240.0, abs=1.0)
    peak, floor = measure.gate_extremes(time, gate, FREQ, 0, 20 / FREQ)
    assert (peak, floor) == (pytest.approx(1.8, abs=1e-3), pytest.approx(-0.2, abs=1e-3))


def test_drain_at_turn_on_and_while_conducting():
    time = np.linspace(0, 20 / FREQ, 8001)
    phase = 2 * np.pi * FREQ * time
    gate = 0.8 + np.sin(phase)
    drain = 1 + np.cos(phase) + 0.5 * np.sin(phase)
    at_turn_on, conducting = measure.switching(time, gate, 1.3, drain, FREQ, 0, 20 / FREQ)
    # turn-on at 30 degrees, turn-off at 150 degrees, where the drain is at 0.384
    assert at_turn_on == pytest.approx(1 + np.cos(np.pi / 6) + 0.25, abs=0.01)
    assert conducting == pytest.approx(1 + 0.5 * np.sqrt(3) / (2 * np.pi / 3), abs=0.01)
    assert measure.peak_per_period(time, drain, FREQ, 0, 20 / FREQ) == pytest.approx(np.sqrt(1.25) + 1, abs=1e-3)


def test_switching_needs_a_turn_on():
    time = np.linspace(0, 20 / FREQ, 8001)
    gate = 0.8 + np.sin(2 * np.pi * FREQ * time)
    with pytest.raises(MeasureError):
        measure.switching(time, gate, 2.0, gate, FREQ, 0, 20 / FREQ)
    with pytest.raises(MeasureError):
        measure.switching(time, gate, -0.5, gate, FREQ, 0, 20 / FREQ)


def test_settling():
    time = np.linspace(0, 100 / FREQ, 20001)
    amplitude = np.where(time < 30 / FREQ, 0.5, 1.0 - 0.5 * np.exp(-(time - 30 / FREQ) * FREQ / 5))
    output = amplitude * np.sin(2 * np.pi * FREQ * time)
    assert not measure.settled(time, output, FREQ, 20 / FREQ, 60 / FREQ)[0]
    assert measure.settled(time, output, FREQ, 60 / FREQ, 100 / FREQ)[0]
    settle = measure.settling_time(time, output, FREQ, 0, 100 / FREQ)
    # within 1 dB once 0.5 exp(-n / 5) < 1 - 10^(-1/20)
    assert settle * FREQ == pytest.approx(30 + 5 * np.log(0.5 / (1 - 10 ** (-1 / 20))), abs=1.5)


def test_crossing():
    time = np.linspace(0, 10, 101)
    ramp = np.clip(time - 3, 0, 1.5)
    assert measure.crossing(time, ramp, 0.75) == pytest.approx(3.75)
    with pytest.raises(MeasureError):
        measure.crossing(time, ramp, 0.75, rising=False)
