#!/usr/bin/env python3
"""Class E load network with reactance compensation, after "An Approach to
Increase Power-Added Efficiency in a 5 GHz Class E Power Amplifier in
0.18 um CMOS Technology", section 4 (equations 3 to 11). The series
resonator's impedance Z1 is kept in the drain admittance while it is
differentiated, where the paper sets it to zero first."""
import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import quad, solve_ivp
from scipy.optimize import brentq, fsolve

BAND_CENTRE = 2.44e9
RL = 50.0


def class_e(duty):
    """Normalised class E figures (B*R, X/R, P*R/Vdd^2) for a switch that
    conducts for duty of the period and turns on at 2*pi."""
    off = 2 * np.pi * duty

    # zero voltage and zero slope at turn-on fix the load current phase
    def condition(phi):
        return np.sin(phi) * 2 * np.pi * (1 - duty) + np.cos(phi) - np.cos(off + phi)

    grid = np.linspace(-np.pi, np.pi, 721)
    values = [condition(phi) for phi in grid]
    for left, right, a, b in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if a * b >= 0:
            continue
        phi = brentq(condition, left, right, xtol=1e-14)
        ratio = np.sin(phi)

        # capacitor voltage in units of Im/(w C) while the switch is open
        def voltage(t):
            return ratio * (t - off) + np.cos(t + phi) - np.cos(off + phi)

        mean = quad(voltage, off, 2 * np.pi)[0] / (2 * np.pi)
        if mean <= 0:
            continue
        in_phase = quad(lambda t: voltage(t) * np.sin(t + phi), off, 2 * np.pi)[0] / np.pi
        quadrature = quad(lambda t: voltage(t) * np.cos(t + phi), off, 2 * np.pi)[0] / np.pi
        return in_phase, quadrature / in_phase, in_phase ** 2 / (2 * mean ** 2)
    raise ValueError(f"no class E solution at duty {duty}")


def class_e_feed(duty, feed):
    """Normalised class E figures (B*R, X/R, P*R/Vdd^2) with a dc-feed coil of w*L4 = feed*R,
    for an ideal switch that conducts for duty of the period. The load current is taken as
    sinusoidal, and the off-state drain voltage is integrated until zero voltage and zero slope
    at turn-on, a periodic feed current and the load's fundamental all hold."""
    off = 2 * np.pi * (1 - duty)
    grid = np.linspace(0, off, 4001)

    def residual(unknowns):
        a, b, susceptance, excess, start = unknowns
        if susceptance <= 0:
            return [1e3] * 5

        def load(t):
            return a * np.sin(t) + b * np.cos(t)

        def slope(t, state):
            return [(state[1] - load(t)) / susceptance, (1 - state[0]) / feed]

        path = solve_ivp(slope, (0, off), [0.0, start], rtol=1e-10, atol=1e-12, dense_output=True)
        voltage = path.sol(grid)[0]
        end_voltage, end_current = path.y[:, -1]
        in_phase = np.trapezoid(voltage * np.sin(grid), grid) / np.pi
        quadrature = np.trapezoid(voltage * np.cos(grid), grid) / np.pi
        return [end_voltage, end_current - load(off), end_current + 2 * np.pi * duty / feed - start,
                in_phase - (a - b * excess), quadrature - (b + a * excess)]

    # start from the parallel-circuit solution for short feeds, from the choke solution for long ones
    if feed < 2:
        guess = [1.6, 0.4, 0.68, 0.0, 3.8]
    else:
        br, xr, _ = class_e(duty)
        guess = [0.9, -0.6, br, xr, 0.6]
    solution, _, status, message = fsolve(residual, guess, full_output=True)
    if status != 1 or max(abs(e) for e in residual(solution)) > 1e-7:
        raise ValueError(f"no class E solution at duty {duty} and feed {feed}: {message}")
    a, b, susceptance, excess, _ = solution
    return susceptance, excess, (a ** 2 + b ** 2) / 2


def coil_resistance(inductance, q):
    return 2 * np.pi * BAND_CENTRE * inductance / q


@dataclass
class Network:
    cds: float
    l4: float
    l0: float
    c0: float
    c2: float
    l5: float
    c3: float
    q: float

    def pi_impedance(self, w):
        load = 1 / (1 / RL + 1j * w * self.c3)
        series = 1j * w * self.l5 + coil_resistance(self.l5, self.q) + load
        return 1 / (1j * w * self.c2 + 1 / series)

    def z1(self, w):
        return 1j * w * self.l0 + coil_resistance(self.l0, self.q) + 1 / (1j * w * self.c0)

    def admittance(self, w, keep_z1=True):
        z1 = self.z1(w) if keep_z1 else 0.0
        feed = 1 / (coil_resistance(self.l4, self.q) + 1j * w * self.l4)
        return 1j * w * self.cds + feed + 1 / (z1 + self.pi_impedance(w))

    def slope(self, w, keep_z1=True, order=1):
        step = w * 1e-4
        im = [self.admittance(w + k * step, keep_z1).imag for k in (-1, 0, 1)]
        if order == 1:
            return (im[2] - im[0]) / (2 * step)
        return (im[2] - 2 * im[1] + im[0]) / step ** 2


def feed_inductance(w, cds, susceptance, q):
    # 1/(R4 + j w L4) has susceptance -1/(w L4 (1 + 1/q^2)) with R4 = w L4/q at the band centre
    scale = 1 + (BAND_CENTRE * 2 * np.pi / (w * q)) ** 2
    excess = w * cds - susceptance
    if excess <= 0:
        raise ValueError(f"Cds {cds:.3g} F is below the class E shunt capacitance "
                         f"{susceptance / w:.3g} F, so no feed inductor can make it up")
    return 1 / (w * excess * scale)


def pi_section(w, rx, loaded_q, q):
    """C2, L5, C3 that present rx + j0 at w, starting from the lossless design."""
    virtual = rx / (1 + loaded_q ** 2)
    if virtual >= RL:
        raise ValueError(f"pi-section Q {loaded_q} is too low to reach {rx:.1f} ohm from {RL:.0f} ohm")
    low_q = math.sqrt(RL / virtual - 1)
    c3 = low_q / (w * RL)
    start = [loaded_q / (w * rx) * 1e12, (loaded_q + low_q) * virtual / w * 1e9]

    def error(x):
        z = Network(0, 1, 1, 1, x[0] * 1e-12, x[1] * 1e-9, c3, q).pi_impedance(w)
        return [z.real - rx, z.imag]

    solution, _, status, message = fsolve(error, start, full_output=True)
    if status != 1 or max(abs(e) for e in error(solution)) > 1e-6 * rx:
        raise ValueError(f"pi section for {rx:.1f} ohm did not converge: {message}")
    return solution[0] * 1e-12, solution[1] * 1e-9, c3


def build(w, resistance, reactance, cds, l4, l0, loaded_q, q):
    rx = resistance - coil_resistance(l0, q)
    c2, l5, c3 = pi_section(w, rx, loaded_q, q)
    network = Network(cds, l4, l0, 1.0, c2, l5, c3, q)
    series = reactance - network.pi_impedance(w).imag
    if w * l0 <= series:
        raise ValueError(f"L0 {l0:.3g} H cannot supply {series:.1f} ohm with a series capacitor")
    return replace(network, c0=1 / (w * (w * l0 - series)))


def design(f0=2.44e9, vdd=1.5, resistance=90.0, theta=170.0, feed=0.75, q=10.0, pi_q=0.9,
           series_q=1.0):
    """Class E with a finite dc-feed coil. The shunt capacitance and excess reactance come from
    class_e_feed. L0 is the one that zeroes the slope of the drain susceptance with Z1 kept, where
    one exists at a loaded Q of series_q or less, and otherwise L0 has a loaded Q of series_q."""
    w = 2 * np.pi * f0
    br, xr, pr = class_e_feed(theta / 360.0, feed)
    reactance = xr * resistance
    cds = br / (w * resistance)
    # the coil's series resistance lowers its susceptance by 1 + 1/q^2 at the band centre
    l4 = feed * resistance / w / (1 + (2 * np.pi * BAND_CENTRE / (w * q)) ** 2)

    def make(l0):
        return build(w, resistance, reactance, cds, l4, l0, pi_q, q)

    lowest = max(reactance, 0.0) / w * 1.0001 + 1e-12
    highest = series_q * resistance / w
    candidates = []
    for l0 in np.geomspace(lowest, highest, 200):
        try:
            candidates.append((l0, make(l0).slope(w)))
        except ValueError:
            continue
    if not candidates:
        raise ValueError("no series resonator fits these inputs")

    compensated = False
    for (a, slope_a), (b, slope_b) in zip(candidates[:-1], candidates[1:]):
        if slope_a * slope_b <= 0:
            network = make(brentq(lambda l0: make(l0).slope(w), a, b, xtol=1e-15))
            compensated = True
            break
    else:
        network = make(highest)

    slopes = [s for _, s in candidates]
    target = 1j * w * cds + 1 / (1j * feed * resistance) + 1 / (resistance + 1j * reactance)
    return {
        "network": network, "compensated": compensated, "w": w,
        "class_e": (br, xr, pr), "pout_w": pr * vdd ** 2 / resistance,
        "slope": network.slope(w), "slope_dropped": network.slope(w, keep_z1=False),
        "curvature": network.slope(w, order=2), "slope_range": (min(slopes), max(slopes)),
        "admittance": network.admittance(w), "target": target,
    }


def design_tuned(f0=2.44e9, vdd=1.5, resistance=70.0, cds=1.55e-12, q=10.0, pi_q=0.6, l0=3e-9):
    """The drain tank resonates the shunt capacitance and the series branch is resonant, for a
    cascode whose saturation current, not the class E voltage waveform, bounds the output."""
    w = 2 * np.pi * f0
    l4 = feed_inductance(w, cds, 0.0, q)
    network = build(w, resistance, 0.0, cds, l4, l0, pi_q, q)
    br, xr, pr = class_e(0.5)
    return {
        "network": network, "compensated": abs(network.slope(w)) < 1e-15, "w": w,
        "class_e": (br, xr, pr), "pout_w": vdd ** 2 / (2 * resistance),
        "slope": network.slope(w), "slope_dropped": network.slope(w, keep_z1=False),
        "curvature": network.slope(w, order=2), "slope_range": (network.slope(w), network.slope(w)),
        "admittance": network.admittance(w), "target": 1 / resistance + 0j,
    }


PARAMETERS = ("l4", "l0", "c0", "c2", "l5", "c3")


def update_cell(path, network, command):
    """Rewrite the load-network line of pa_passives and the comment above it that names the command."""
    lines = open(path).read().split("\n")
    for index, line in enumerate(lines):
        if line.startswith("+ l4="):
            break
    else:
        raise ValueError(f"{path} has no parameter line that starts with l4=")
    lines[index] = "+ " + " ".join(f"{name}={getattr(network, name):.4g}" for name in PARAMETERS)
    note = f"* load network generated by {command}"
    if lines[index - 1].startswith("* load network generated by"):
        lines[index - 1] = note
    else:
        lines.insert(index, note)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def report(result, options):
    network = result["network"]
    br, xr, pr = result["class_e"]
    q = network.q
    if options.target == "tuned":
        head = f"* tuned tank: L4 resonates {options.cds:.4g} F of shunt capacitance, series branch resonant"
    else:
        head = (f"* class e at {options.theta:g} deg, w*L4 = {options.feed:g} R: B*R = {br:.4f}, X/R = {xr:.4f}, "
                f"P*R/Vdd^2 = {pr:.4f}, shunt capacitance {network.cds * 1e12:.4g} pF")
    lines = [
        head,
        f"* expected pout at {options.vdd:g} V into {options.resistance:g} ohm: "
        f"{result['pout_w'] * 1e3:.2f} mW ({10 * math.log10(result['pout_w'] / 1e-3):.2f} dBm)",
        f"* d im(yin)/dw at f0: {result['slope']:.4g} F with z1 kept, "
        f"{result['slope_dropped']:.4g} F with z1 dropped",
        f"* d2 im(yin)/dw2 at f0: {result['curvature']:.4g} F s",
        f"* yin at f0: {result['admittance'].real * 1e3:.4f} {result['admittance'].imag * 1e3:+.4f}j mS, "
        f"target {result['target'].real * 1e3:.4f} {result['target'].imag * 1e3:+.4f}j mS",
    ]
    if options.target == "tuned":
        network_l0 = network.l0 + result["slope"] * options.resistance ** 2 / 2
        lines.append(f"* L0 that would zero the slope: about {network_l0:.3g} H")
    elif not result["compensated"]:
        low, high = result["slope_range"]
        lines.append(f"* no L0 up to a loaded Q of {options.series_q:g} zeroes the slope ({low:.3g} to {high:.3g} F), "
                     f"so L0 is set for that Q")
    values = [("l4", network.l4), ("l0", network.l0), ("c0", network.c0), ("c2", network.c2),
              ("l5", network.l5), ("c3", network.c3)]
    values += [(f"r{name[1:]}", coil_resistance(value, q)) for name, value in values if name.startswith("l")]
    for name, value in values:
        lines.append(f".param {name}_val = {value:.5g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="class E load network with reactance compensation")
    parser.add_argument("--f0", type=float, default=2.44e9)
    parser.add_argument("--vdd", type=float, default=1.5)
    parser.add_argument("--resistance", "-r", type=float, default=90.0, help="drain resistance, ohm")
    parser.add_argument("--theta", type=float, default=170.0, help="conduction angle, degrees")
    parser.add_argument("--feed", type=float, default=0.75, help="w*L4 over the drain resistance (class E)")
    parser.add_argument("--cds", type=float, default=1.9e-12, help="shunt capacitance of the core, F (tuned)")
    parser.add_argument("--q", type=float, default=10.0, help="coil Q at 2.44 GHz")
    parser.add_argument("--pi-q", type=float, default=0.9, help="loaded Q of the pi section")
    parser.add_argument("--series-q", type=float, default=1.0,
                        help="largest loaded Q of the series resonator, used when no L0 below it zeroes the slope")
    parser.add_argument("--target", choices=["class-e", "tuned"], default="class-e",
                        help="class E waveform, or a tank tuned to the shunt capacitance")
    parser.add_argument("--l0", type=float, default=3e-9, help="series coil for --target tuned, H")
    parser.add_argument("--update", metavar="CELL", help="rewrite the load-network defaults of this "
                        "pa_passives file")
    parser.add_argument("--write", metavar="FILE", help="also write the .param lines to FILE "
                        "(benches/network_values.inc)")
    options = parser.parse_args(argv)

    try:
        if options.target == "tuned":
            result = design_tuned(options.f0, options.vdd, options.resistance, options.cds, options.q,
                                  options.pi_q, options.l0)
        else:
            result = design(options.f0, options.vdd, options.resistance, options.theta, options.feed,
                            options.q, options.pi_q, options.series_q)
    except ValueError as error:
        print(f"design_network: {error}", file=sys.stderr)
        return 1
    lines = report(result, options)
    print("\n".join(lines))
    command = "python3 scripts/design_network.py " + " ".join(argv if argv is not None else sys.argv[1:])
    if options.update:
        update_cell(options.update, result["network"], command.replace(f" --update {options.update}", "").strip())
    if options.write:
        with open(options.write, "w") as handle:
            handle.write(f"* generated by {command.strip()}, do not edit\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
