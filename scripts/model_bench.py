#!/usr/bin/env python3
"""The model bench: the real-number model's parameters from block simulations at this corner,
the model in Icarus and the transistor circuit at each of the eight static codes, and their
largest differences in output power and PAE.

Block simulations, all through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
  passives  ac run of pa_passives from the drain: the feed coil, and the series resonator and
            pi section fitted to the drain impedance from half to three times the carrier
  switch    dc sweeps of pa_core's switch gate at seven drain voltages: the switch path
  bank      charge ramps on pa_core's drain with the switch off, one a code
  driver    pa_core, pa_passives, beta_bias and env_detector with the switch's drain driven:
            first held at 0 V, then following the model's own drain at code 3, so that mid
            loads the gate as it does in operation; the gate's mean and first three harmonics,
            the supply current of all but the switch path, the input power
Then eight static runs of the same blocks, the drain on its network, each waiting for vcas.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 8
SOURCE_AMP = 0.632  # open-circuit amplitude for 0 dBm available into 50 ohm
# vcas charges from the drive onto its decoupling; the first driver run starts it from the
# supply, and with 14 pF (about 90 ns at ss_hot) it still moved by 10.4 mV there at 250 ns
STATIC_TIME = 350e-9
# Runs that start vcas at the level that the first driver run settled to need less; the settling
# check over the last SETTLE_WINDOW still decides whether they waited long enough.
PRESET_TIME = 120e-9
PERIODS = 10
SETTLE_WINDOW = 20e-9
SETTLE_LIMIT = 10e-3
# the drain impedance is fitted at these multiples of the carrier
NETWORK_POINTS = [0.5 + 0.25 * k for k in range(11)]
NETWORK_FIT_LIMIT = 0.05  # largest relative error of the fitted drain impedance
SWITCH_DRAINS = [0.05, 0.3, 0.55, 0.8, 1.05, 1.3, 1.55]
# largest relative error of the switch law above a fifth of the largest current; the law misses
# the sweeps by 14 to 20% at its worst point (tt and ss_cold, make sweep), a fit that failed by far more
SWITCH_FIT_LIMIT = 0.25
HARMONICS = 3
DRAIN_HARMONICS = 8
WAVE_CODE = 3  # the code whose drain the second driver run follows
BANK_SETTLE = 15e-9  # an off unit's plate settles within 1% 10 ns after it opens
BANK_RAMP = 1e-9
MID_MARGIN = 0.1

# both static runs and the driver run see the same ports and the same 0 dBm source
BLOCKS = """vdd vdd 0 {vdd}
vin src 0 dc 0
bin src_on src v={{{amp}*sin(6.283185307*{freq}*time)*min(1, time/2n)}}
rs src_on rf_in 50
rl rf_out 0 50
xbias vdrv vsw vdet idet vdd 0 beta_bias
* detector idle on the output, as in the amplifier
vtrk_rst trk_rst 0 0
vhold_en hold_en 0 0
xdet rf_out vdet idet trk_rst hold_en trk hold vdd 0 env_detector
"""


class BenchError(Exception):
    pass


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path.name} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line:
            raise BenchError(f"ngspice reported '{line.strip()}' on {path.name}")


def read_table(path, columns):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns:
        raise BenchError(f"{path.name} has {data.shape[1]} columns, expected {columns}")
    return data


def bits(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(3)]


def head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


# ---- passives: ac from the drain ----

def passives_deck(header, netlist, vdd, vcas, freq):
    return head("model passives: ac from the drain", header, netlist) + f"""
vdd vdd 0 {vdd}
* 1 A into the drain, the supply an ac ground, the ports on 50 ohm, the biases held
iac 0 drain dc 0 ac 1
rin rf_in 0 50
rl rf_out 0 50
vvcas vcas 0 {vcas}
vvdrv vdrv 0 0.8
vvsw vsw 0 0.3
xpas rf_in drv_in drv_out sw_gate drain rf_out vcas vdrv vsw vdd 0 pa_passives
* the detector loads rf_out as in the amplifier, idle, on its own bias
xbias vdrv_b vsw_b vdet idet vdd 0 beta_bias
vtrk_rst trk_rst 0 0
vhold_en hold_en 0 0
xdet rf_out vdet idet trk_rst hold_en trk hold vdd 0 env_detector
.control
set num_threads=1
ac lin {len(NETWORK_POINTS)} {NETWORK_POINTS[0] * freq} {NETWORK_POINTS[-1] * freq}
let feed = l.xpas.ll4#branch
wrdata passives.txt v(drain) feed v(rf_out)
.endc
.end
"""


def ladder_impedance(values, w):
    """Series resonator L_0, R_0, C_0 into the pi section C_2, L_5 with R_5, C_3, the
    detector's loss R_DET and the 50 ohm port: the drain impedance, and the port's voltage for
    each ampere into the network."""
    l0, r0, c0, c2, l5, r5, c3, r_det = values
    s = 1j * w
    z3 = 1 / (s * c3 + 1 / r_det + 1 / 50.0)
    z5 = s * l5 + r5 + z3
    zx = 1 / (s * c2 + 1 / z5)
    return s * l0 + r0 + 1 / (s * c0) + zx, zx * z3 / z5


def subckt_defaults(netlist, cell):
    """The parameter defaults on a subcircuit's first line, the fit's starting point."""
    text = Path(netlist).read_text().lower()
    start = text.find(f".subckt {cell} ")
    if start < 0:
        raise BenchError(f"no subcircuit {cell} in {netlist}")
    line = text[start:].split("\n+")[0:4]
    values = {}
    for word in " ".join(line).replace("\n", " ").split():
        if "=" in word:
            name, value = word.split("=", 1)
            try:
                values[name] = float(value.replace("n", "e-9").replace("p", "e-12"))
            except ValueError:
                pass
    return values


def passives_figures(folder, netlist, freq):
    data = read_table(folder / "passives.txt", 9)
    # wrdata writes frequency, real and imaginary for each vector
    f = data[:, 0]
    if len(f) != len(NETWORK_POINTS) or abs(f[NETWORK_POINTS.index(1.0)] - freq) > 1e-6 * freq:
        raise BenchError(f"ac points {f} are not the network points of {freq:.6g} Hz")
    v_drain = data[:, 1] + 1j * data[:, 2]
    # the coil's branch current flows from vdd into the drain
    i_feed = -(data[:, 4] + 1j * data[:, 5])
    z_feed = v_drain / i_feed
    z_load = v_drain / (1.0 - i_feed)
    # the port's voltage for each ampere into the load network
    z_out = (data[:, 7] + 1j * data[:, 8]) / (1.0 - i_feed)
    w = 2 * np.pi * f
    centre = NETWORK_POINTS.index(1.0)

    defaults = subckt_defaults(netlist, "pa_passives")
    try:
        guess = [defaults["l0"], 5.0, defaults["c0"], defaults["c2"], defaults["l5"], 5.0, defaults["c3"],
                 2000.0]
    except KeyError as error:
        raise BenchError(f"pa_passives has no default for {error}") from error

    def error(logs):
        z, z_port = ladder_impedance(np.exp(logs), w)
        relative = np.concatenate([(z - z_load) / np.abs(z_load), (z_port - z_out) / np.abs(z_out)])
        return np.concatenate([relative.real, relative.imag])
    fit = least_squares(error, np.log(guess), method="lm")
    values = np.exp(fit.x)
    z, z_port = ladder_impedance(values, w)
    worst = float(max(np.max(np.abs(z / z_load - 1)), np.max(np.abs(z_port / z_out - 1))))
    if worst > NETWORK_FIT_LIMIT:
        raise BenchError(f"the load network fits the drain impedance within {100 * worst:.1f}% only")
    figures = dict(zip(["L_0", "R_0", "C_0", "C_2", "L_5", "R_5", "C_3", "R_DET"], map(float, values)))
    figures["L_F"] = float(np.imag(z_feed[centre]) / w[centre])
    figures["R_F"] = float(np.real(z_feed[centre]))
    return figures, worst


# ---- driver: the switch's drain held at 0 V, then following the model's drain ----

def vcas_start(vcas):
    """The first driver run's settled vcas as the starting point, and the run's length."""
    if vcas is None:
        return "", STATIC_TIME
    return f".ic v(vcas)={vcas:.4f}\n", PRESET_TIME


def driver_deck(header, netlist, vdd, freq, wave=None, vcas=None):
    preset, stop = vcas_start(vcas)
    if wave is None:
        drain = "vdrain drain 0 0"
    else:
        # the model's drain as its mean and first harmonics: a smooth source, with no
        # breakpoints to slow the run
        spectrum = np.fft.rfft(wave) / len(wave)
        terms = [f"{spectrum[0].real:.6f}"]
        for k in range(1, DRAIN_HARMONICS + 1):
            terms.append(f"{2 * abs(spectrum[k]):.6f}*cos({k}*6.283185307*{freq}*time"
                         f"+({np.angle(spectrum[k]):.6f}))")
        drain = f"bdrain drain 0 v={{{' + '.join(terms)}}}"
    return head("model driver: the switch's drain driven", header, netlist) + "\n" + \
        BLOCKS.format(vdd=vdd, freq=freq, amp=SOURCE_AMP) + f"""
* the passives' drain on its own node, so the feed coil carries nothing into the driven drain
{drain}
xdut drv_in drv_out sw_gate drain vcas 0 0 0 vdd 0 pa_core
xpass rf_in drv_in drv_out sw_gate pdrain rf_out vcas vdrv vsw vdd 0 pa_passives
{preset}.options method=gear interp
.tran 4p {stop} 0 4p
.control
set num_threads=1
set filetype=binary
save v(sw_gate) v(vcas) v(vdd) i(vdd) v(rf_in) v(src_on)
run
write driver.raw
.endc
.end
"""


def harmonics(time, values, freq, t0, t1):
    """Mean, then amplitude and phase of each harmonic, as a sum of cos(k w t + phase) over
    absolute time."""
    block, start, stop = measure.per_period(time, values, freq, t0, t1)
    grid = start + np.arange(block.size) * (stop - start) / block.size
    samples = block.ravel()
    terms = [float(samples.mean())]
    for k in range(1, HARMONICS + 1):
        phasor = 2 * np.mean(samples * np.exp(-1j * k * 2 * np.pi * freq * grid))
        terms += [float(abs(phasor)), float(np.angle(phasor))]
    return terms


def driver_figures(folder, freq):
    record = measure.read_raw(str(folder / "driver.raw"))
    time = record.time
    t1 = time[-1]
    t0 = t1 - PERIODS / freq
    move = measure.settle_move(time, record["v(vcas)"], freq, t1, SETTLE_WINDOW)
    if move > SETTLE_LIMIT:
        raise BenchError(f"driver run: vcas still moves by {move * 1e3:.1f} mV")
    gate = harmonics(time, record["v(sw_gate)"], freq, t0, t1)
    vcas, _, _ = measure.per_period(time, record["v(vcas)"], freq, t0, t1)
    supply, _, _ = measure.per_period(time, record["i(vdd)"], freq, t0, t1)
    v_in, _, _ = measure.per_period(time, record["v(rf_in)"], freq, t0, t1)
    source, _, _ = measure.per_period(time, record["v(src_on)"], freq, t0, t1)
    figures = {"VG0": gate[0]}
    for k in range(1, HARMONICS + 1):
        figures[f"VG{k}"] = gate[2 * k - 1]
        figures[f"PH{k}"] = gate[2 * k]
    figures["I_DRV"] = float(-supply.mean())
    figures["P_IN"] = float(np.mean(v_in * (source - v_in) / 50))
    peak, _ = measure.gate_extremes(time, record["v(sw_gate)"], freq, t0, t1)
    return figures, float(vcas.mean()), peak


# ---- switch path: dc sweeps of the gate at several drain voltages ----

def switch_deck(header, netlist, vdd, vcas):
    sweeps = "\n".join(f"alter vd dc = {v}\ndc vg 0 1.8 0.02\nlet current = -i(vd)\n"
                       f"wrdata switch{k}.txt current" for k, v in enumerate(SWITCH_DRAINS))
    return head("model switch: dc sweeps of the switch gate", header, netlist) + f"""
vdd vdd 0 {vdd}
vd drain 0 {SWITCH_DRAINS[0]}
vg sw_gate 0 0
vvcas vcas 0 {vcas}
vdin drv_in 0 0
vdout drv_out 0 {vdd}
xdut drv_in drv_out sw_gate drain vcas 0 0 0 vdd 0 pa_core
.control
set num_threads=1
{sweeps}
.endc
.end
"""


def switch_law(values, vg, vd):
    vt, beta, r_cas, g_sat = values
    overdrive = np.maximum(vg - vt, 1e-6)
    g_lin = 1.0 / (r_cas + 1.0 / (beta * overdrive))
    i_lin = g_lin * vd
    return np.where(vg > vt, i_lin / np.sqrt(1 + (i_lin / (g_sat * overdrive)) ** 2), 0.0)


def switch_figures(folder, vg_peak):
    gates, drains, currents = [], [], []
    for k, v in enumerate(SWITCH_DRAINS):
        data = read_table(folder / f"switch{k}.txt", 2)
        gates.append(data[:, 0])
        drains.append(np.full(len(data), v))
        currents.append(data[:, 1])
    vg, vd, current = map(np.concatenate, (gates, drains, currents))
    on = (vg >= 0.5 * vg_peak) & (vg <= vg_peak + 0.05) & (current > 0)
    if np.count_nonzero(on) < 20:
        raise BenchError(f"too few switch points between {0.5 * vg_peak:.2f} and {vg_peak:.2f} V")
    # weighted to the currents that carry the power, the strong ones
    scale = current[on] + 0.05 * current[on].max()

    def error(values):
        return (switch_law(values, vg[on], vd[on]) - current[on]) / scale
    fit = least_squares(error, [0.7, 1.0, 3.0, 0.2], method="lm")
    strong = on & (current > 0.2 * current[on].max())
    worst = float(np.max(np.abs(switch_law(fit.x, vg[strong], vd[strong]) / current[strong] - 1)))
    if worst > SWITCH_FIT_LIMIT:
        raise BenchError(f"the switch law fits the dc sweeps within {100 * worst:.1f}% only")
    return dict(zip(["VT_SW", "BETA_SW", "R_CAS", "G_SAT"], map(float, fit.x))), worst


# ---- bank: charge ramps on the drain with the switch off ----

def bank_times():
    window = BANK_SETTLE + 3 * BANK_RAMP
    return [k * window for k in range(CODES)], window


def bank_deck(header, netlist, vdd, vcas, vg_floor):
    starts, window = bank_times()
    drain = ["0", str(vdd)]
    bit_points = [[], [], []]
    for code, start in enumerate(starts):
        ramp = start + BANK_SETTLE
        drain += [f"{ramp:.6g} {vdd}", f"{ramp + 0.5 * BANK_RAMP:.6g} 0",
                  f"{ramp + 1.5 * BANK_RAMP:.6g} {2 * vdd}", f"{ramp + 2 * BANK_RAMP:.6g} {vdd}"]
        for bit, level in enumerate(bits(code, vdd)):
            if code == 0:
                bit_points[bit].append(f"0 {level}")
            else:
                previous = bit_points[bit][-1].split()[1]
                bit_points[bit] += [f"{start:.6g} {previous}", f"{start + 100e-12:.6g} {level}"]
    stop = starts[-1] + window
    return head("model bank: charge ramps on the drain", header, netlist) + f"""
vdd vdd 0 {vdd}
vd drain 0 pwl({' '.join(drain)})
vg sw_gate 0 {vg_floor}
vvcas vcas 0 {vcas}
vdin drv_in 0 0
vdout drv_out 0 {vdd}
vb0 b0 0 pwl({' '.join(bit_points[0])})
vb1 b1 0 pwl({' '.join(bit_points[1])})
vb2 b2 0 pwl({' '.join(bit_points[2])})
xdut drv_in drv_out sw_gate drain vcas b0 b1 b2 vdd 0 pa_core
.options method=gear
.tran 2p {stop:.6g} 0 2p
.control
set num_threads=1
run
let current = -i(vd)
wrdata bank.txt v(drain) current v(xdut.mid)
.endc
.end
"""


def bank_figures(folder, vdd):
    data = read_table(folder / "bank.txt", 6)
    time, v_drain, current, mid = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    starts, _ = bank_times()
    high, low, levels = [], [], []
    for start in starts:
        ramp = start + BANK_SETTLE
        # the rising ramp from 0 to 2 vdd
        rise = (time >= ramp + 0.5 * BANK_RAMP) & (time <= ramp + 1.5 * BANK_RAMP)
        t, v, i = time[rise], v_drain[rise], current[rise]
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
        # mid's level while the drain is high, just before the ramp
        level = float(np.interp(ramp - 0.1e-9, time, mid))
        levels.append(level)

        def span(v0, v1):
            q0, q1 = np.interp([v0, v1], v, charge)
            return (q1 - q0) / (v1 - v0)
        high.append(span(level + MID_MARGIN, 2 * vdd - MID_MARGIN))
        low.append(span(MID_MARGIN, level - MID_MARGIN))
    figures = {f"C_CODE{k}": float(c) for k, c in enumerate(high)}
    figures["C_MID"] = float(np.mean(np.array(low) - np.array(high)))
    figures["V_MID"] = float(np.mean(levels))
    return figures


# ---- static transistor runs ----

def static_deck(header, netlist, vdd, freq, code, vcas=None):
    preset, stop = vcas_start(vcas)
    b0, b1, b2 = bits(code, vdd)
    return head(f"model static run at code {code}", header, netlist) + "\n" + \
        BLOCKS.format(vdd=vdd, freq=freq, amp=SOURCE_AMP) + f"""
* bank code through 1 kohm
vb0 b0_src 0 {b0}
rb0 b0_src b0 1k
vb1 b1_src 0 {b1}
rb1 b1_src b1 1k
vb2 b2_src 0 {b2}
rb2 b2_src b2 1k
xdut drv_in drv_out sw_gate drain vcas b0 b1 b2 vdd 0 pa_core
xpass rf_in drv_in drv_out sw_gate drain rf_out vcas vdrv vsw vdd 0 pa_passives
{preset}.options method=gear interp
.tran 4p {stop} 0 4p
.control
set num_threads=1
set filetype=binary
save v(rf_out) v(rf_in) v(src_on) v(vdd) i(vdd) v(vcas)
run
write static{code}.raw
.endc
.end
"""


def static_figures(folder, code, freq):
    record = measure.read_raw(str(folder / f"static{code}.raw"))
    time = record.time
    t1 = time[-1]
    t0 = t1 - PERIODS / freq
    move = measure.settle_move(time, record["v(vcas)"], freq, t1, SETTLE_WINDOW)
    if move > SETTLE_LIMIT:
        raise BenchError(f"static run at code {code}: vcas still moves by {move * 1e3:.1f} mV")
    current = (record["v(src_on)"] - record["v(rf_in)"]) / 50
    power = measure.pae(time, record["v(rf_out)"], record["v(rf_in)"], current,
                        [(record["v(vdd)"], record["i(vdd)"])], freq, t0, t1)
    return power.pout_dbm, power.pae_pct


# ---- the model in Icarus ----

def run_model(folder, parameters, vdd, freq, wave_code=None):
    vvp = folder / "remit_model.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(vvp)]
    for name, value in parameters.items():
        command.append(f"-Premit_model_tb.{name}={value:.9g}")
    command += [str(ROOT / "model" / "remit_model.sv"), str(ROOT / "model" / "remit_model_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"iverilog: {(result.stdout + result.stderr).strip()}")
    run = ["vvp", "-N", str(vvp), f"+vdd={vdd}", f"+freq={freq}"]
    if wave_code is not None:
        run.append(f"+wave_code={wave_code}")
    result = subprocess.run(run, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    rows, wave = {}, []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["code"]:
            rows[int(words[1])] = dict(zip(words[2::2], map(float, words[3::2])))
        elif words[:1] == ["wave"]:
            wave.append(float(words[2]))
        elif line.startswith(("error", "ERROR")):
            raise BenchError(f"model: {line}")
    if sorted(rows) != list(range(CODES)):
        raise BenchError(f"the model printed codes {sorted(rows)}, expected 0 to 7")
    if wave_code is not None and not wave:
        raise BenchError(f"the model printed no drain waveform at code {wave_code}")
    return rows, wave


def extract(folder, header, netlist, vdd, freq):
    """Every parameter of the model at this corner and carrier, from the block runs."""
    fits = {}
    run_ngspice(folder, "model_driver_held", driver_deck(header, netlist, vdd, freq))
    driver, vcas, gate_peak = driver_figures(folder, freq)
    run_ngspice(folder, "model_passives", passives_deck(header, netlist, vdd, vcas, freq))
    parameters, fits["network"] = passives_figures(folder, netlist, freq)
    run_ngspice(folder, "model_switch", switch_deck(header, netlist, vdd, vcas))
    switch, fits["switch"] = switch_figures(folder, gate_peak)
    parameters.update(switch)
    run_ngspice(folder, "model_bank", bank_deck(header, netlist, vdd, vcas, 0.0))
    parameters.update(bank_figures(folder, vdd))
    # the gate with the drain held, then with the drain the model gives for it
    parameters.update(driver)
    _, wave = run_model(folder, parameters, vdd, freq, wave_code=WAVE_CODE)
    run_ngspice(folder, "model_driver", driver_deck(header, netlist, vdd, freq, wave, vcas))
    driver, vcas, _ = driver_figures(folder, freq)
    parameters.update(driver)
    return parameters, vcas, fits


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model-only", action="store_true",
                        help="extract and run the model, without the static transistor runs")
    args = parser.parse_args()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    freq = float(os.environ.get("SIGNOFF_FREQ") or 2.44e9)
    folder = Path(os.environ["SIGNOFF_DIR"])

    parameters, vcas, fits = extract(folder, header, netlist, vdd, freq)
    for name, value in parameters.items():
        print(f"param_{name.lower()} = {value:.6g}")
    print(f"vcas_v = {vcas:.4f}")
    for name, worst in fits.items():
        print(f"{name}_fit_error_pct = {100 * worst:.3f}")

    model, _ = run_model(folder, parameters, vdd, freq)
    model_pout = [10 * np.log10(model[k]["pout_w"] / 1e-3) for k in range(CODES)]
    model_pae = [model[k]["pae_pct"] for k in range(CODES)]
    for k in range(CODES):
        print(f"model_pout_code{k}_dbm = {model_pout[k]:.4f}")
        print(f"model_pae_code{k}_pct = {model_pae[k]:.4f}")
    best, _ = measure.best(model_pae)
    print(f"model_best_code = {best}")
    print(f"model_best_code_margin = {min(best, CODES - 1 - best)}")
    if args.model_only:
        return

    pout_err, pae_err = [], []
    for k in range(CODES):
        run_ngspice(folder, f"model_static{k}", static_deck(header, netlist, vdd, freq, k, vcas))
        pout, pae = static_figures(folder, k, freq)
        print(f"pout_code{k}_dbm = {pout:.4f}")
        print(f"pae_code{k}_pct = {pae:.4f}")
        pout_err.append(abs(model_pout[k] - pout))
        pae_err.append(abs(model_pae[k] - pae))
    print(f"pout_err_db = {max(pout_err):.4f}")
    print(f"pae_err_pct = {max(pae_err):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, measure.RawError, KeyError, OSError, ValueError,
            RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
