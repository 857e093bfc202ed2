"""Locked frequency and jitter of pipquietclock from its block runs.

At balance the detector's mean voltage equals the tap voltage plus the amplifier's input at zero
output current, and the detector's mean is linear in I_SC / f:

    V_C = 2 I_SC / (C_S f) + V_inj,    V_C = V_R + V_os(VCTRL),    V_R = I_R R_tap

so that

    f = 2 (I_SC / I_R) / (R_tap C_S) / (1 + (V_os - V_inj) / V_R)

C_S and V_inj come from the detector's runs at two currents, R_tap from the string at every code,
supply and temperature, I_R and I_SC from the mirror at their own node voltages, and V_os from the
amplifier over its output and common-mode range, at the VCTRL that the ring needs for f.

usage: python3 -m pipquietclock.model --corner ss --vdd 1.08 [--temp T] [--code N]
"""
import argparse
import json
import math
import os
import sys

from .trim import HIGHEST_CODE, LOWEST_CODE, TARGET_HZ

CORNERS = {"tt": 27.0, "ss": 105.0, "ss_cold": -40.0, "ff": -40.0, "ff_hot": 105.0}
CORNER_SUPPLY = {"tt": 1.2, "ss": 1.08, "ss_cold": 1.08, "ff": 1.32, "ff_hot": 1.08}
VDD_RANGE = (1.08, 1.32)
TEMP_RANGE = (-40.0, 105.0)
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
FITTED = "build/model"

BOLTZMANN = 1.380649e-23
RING_STAGES = 5

# the mirror's output pair is taken to add the same relative noise as its input side
OUTPUT_PAIR_NOISE = 2.0


class ModelError(ValueError):
    pass


def tag(vdd):
    return f"{vdd:.2f}"


def interpolate(points, x):
    """Piecewise-linear through sorted (x, y) points, extended linearly past both ends."""
    points = sorted(points)
    if len(points) == 1:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1 or (x1, y1) == points[-1]:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ModelError("no interpolation interval")


def quadratic(temps, values, temp):
    """Lagrange polynomial through the run temperatures."""
    total = 0.0
    for index, (t_i, v_i) in enumerate(zip(temps, values)):
        weight = 1.0
        for other, t_j in enumerate(temps):
            if other != index:
                weight *= (temp - t_j) / (t_i - t_j)
        total += weight * v_i
    return total


def nearest(keys, vdd, temp):
    """Fitted (vdd, temp) conditions at the temperature nearest to temp, as a list of (vdd, key)."""
    conditions = [(float(v), float(t), key) for key in keys for v, t in [key.split("@")]]
    if not conditions:
        raise ModelError("no fitted conditions")
    best = min(abs(t - temp) for _, t, _ in conditions)
    return [(v, key) for v, t, key in conditions if abs(t - temp) == best]


class Model:
    def __init__(self, parameters):
        self.p = parameters
        self.temps = parameters["temps"]

    # string
    def resistance(self, code, vdd, temp, which=0):
        points = []
        for supply in self.p["supplies"]:
            values = self.p["reference"][tag(supply)][code][which]
            points.append((supply, quadratic(self.temps, values, temp)))
        return interpolate(points, vdd)

    # mirror
    def mirror(self, vdd, temp, column, node):
        """I_R (column 1 against the string top) or I_SC (column 3 against vc) at node volts."""
        points = []
        for supply in self.p["supplies"]:
            by_temp = [interpolate([(row[column - 1], row[column]) for row in self.p["bias"][tag(supply)][str(t)]], node)
                       for t in self.temps]
            points.append((supply, quadratic(self.temps, by_temp, temp)))
        return interpolate(points, vdd)

    # amplifier input at zero output current
    def offset(self, vdd, temp, common, output):
        points = []
        for supply in self.p["supplies"]:
            by_temp = []
            for t in self.temps:
                rows = self.p["amplifier"][tag(supply)][str(t)]
                commons = sorted({row[0] for row in rows})
                by_common = [(c, interpolate([(row[1], row[3]) for row in rows if row[0] == c], output)) for c in commons]
                by_temp.append(interpolate(by_common, common))
            points.append((supply, quadratic(self.temps, by_temp, temp)))
        return interpolate(points, vdd)

    def transconductance(self, vdd, temp):
        rows = self.p["amplifier"][tag(min(self.p["supplies"], key=lambda s: abs(s - vdd)))]
        return quadratic(self.temps, [sum(row[2] for row in rows[str(t)]) / len(rows[str(t)]) for t in self.temps], temp)

    # detector: V_C = slope I / f + V_inj, slope = 2 / C_S
    def detector(self, vdd, temp):
        points = []
        for supply, key in nearest(self.p["detector"], vdd, temp):
            (i0, v0), (i1, v1) = self.p["detector"][key]["settled"]
            clock = self.p["detector"][key]["clock_hz"]
            slope = (v1 - v0) * clock / (i1 - i0)
            points.append((supply, (slope, v0 - slope * i0 / clock)))
        slope = interpolate([(s, value[0]) for s, value in points], vdd)
        injection = interpolate([(s, value[1]) for s, value in points], vdd)
        return 2 / slope, injection

    # ring: VCTRL for a frequency, and its gain
    def ring(self, vdd, temp):
        _, key = min(nearest(self.p["vco"], vdd, temp), key=lambda item: abs(item[0] - vdd))
        return self.p["vco"][key]

    def ring_gain(self, vdd, temp):
        (v0, f0, _, _), (v1, f1, _, _) = self.ring(vdd, temp)[:2]
        return (f1 - f0) / (v1 - v0)

    def control_voltage(self, vdd, temp, frequency):
        v0, f0 = self.ring(vdd, temp)[0][:2]
        return v0 + (frequency - f0) / self.ring_gain(vdd, temp)

    def frequency(self, code, vdd, temp):
        """Locked frequency and the terms of its equation."""
        r_tap = self.resistance(code, vdd, temp, 0)
        r_top = self.resistance(code, vdd, temp, 1)
        top = 0.45
        for _ in range(6):
            i_r = self.mirror(vdd, temp, 1, top)
            top = i_r * r_top
        v_r = i_r * r_tap
        c_s, v_inj = self.detector(vdd, temp)
        v_os, frequency = 0.0, TARGET_HZ
        for _ in range(6):
            v_c = v_r + v_os
            i_sc = self.mirror(vdd, temp, 3, v_c)
            frequency = 2 * i_sc / (c_s * (v_c - v_inj))
            vctrl = self.control_voltage(vdd, temp, frequency)
            v_os = self.offset(vdd, temp, v_r, vctrl)
        terms = {"r_tap_kohm": r_tap / 1e3, "i_r_ua": i_r * 1e6, "ratio": i_sc / i_r, "v_r_v": v_r,
                 "c_s_pf": c_s * 1e12, "v_inj_mv": v_inj * 1e3, "v_os_mv": v_os * 1e3, "vctrl_v": vctrl}
        return frequency, terms

    def trim_code(self):
        """Code nearest 16 MHz at 1.2 V and 27 C, as the trim search picks it."""
        return min(range(LOWEST_CODE, HIGHEST_CODE + 1),
                   key=lambda code: abs(self.frequency(code, TRIM_VDD, TRIM_TEMP)[0] - TARGET_HZ))

    def crossover_hz(self, vdd, temp, frequency, v_r):
        """Loop crossover from Gm, the ring's gain, the detector's slope and the filter capacitance."""
        return (self.transconductance(vdd, temp) * self.ring_gain(vdd, temp) * v_r
                / (frequency * self.p["filter_cap"]) / (2 * math.pi))

    def jitter_pct(self, vdd, temp):
        """Rms period jitter: ring and bias noise above the crossover, reference noise below it."""
        if "noise" not in self.p:
            raise ModelError("the fitted parameters hold no noise spectra; fit them with the model bench")
        spectra = self.p["noise"]
        code = self.trim_code()
        frequency, terms = self.frequency(code, vdd, temp)
        (_, f0, current0, rail0), (_, f1, current1, rail1) = self.ring(vdd, temp)[:2]
        gain = self.ring_gain(vdd, temp)
        crossover = self.crossover_hz(vdd, temp, frequency, terms["v_r_v"])
        period = 1 / frequency
        total = 0.0
        grid = spectra["frequency"]
        for index in range(1, len(grid)):
            low, high = grid[index - 1], grid[index]
            values = []
            for k in (index - 1, index):
                offset = grid[k]
                ring = OUTPUT_PAIR_NOISE * (gain * spectra["vco_in"][k] / frequency) ** 2
                reference = ((spectra["tap"][k] ** 2 + spectra["amplifier_in"][k] ** 2) / terms["v_r_v"] ** 2
                             + (spectra["difference"][k] / (terms["i_r_ua"] * 1e-6)) ** 2)
                share = (offset / crossover) ** 2
                shaped = (ring * share + reference) / (1 + share)
                x = math.pi * offset * period
                values.append(shaped * (math.sin(x) / x) ** 2)
            total += 0.5 * (values[0] + values[1]) * (high - low)
        # thermal noise of the ring's own stages, kT over the rail energy of one period
        current = interpolate([(f0, current0), (f1, current1)], frequency)
        rail = interpolate([(f0, rail0), (f1, rail1)], frequency)
        total += BOLTZMANN * (temp + 273.15) / (rail * current * period)
        return 100 * math.sqrt(total)


def error_with_mismatch_pct(corner_error_pct, ratio_sigma_pct, offset_sigma_mv, v_r, rc_sigma_pct=0.0):
    """Corner error plus three sigma of the independent mismatch terms, in percent of f."""
    offset_pct = 100 * offset_sigma_mv * 1e-3 / v_r
    return corner_error_pct + 3 * math.sqrt(ratio_sigma_pct ** 2 + offset_pct ** 2 + rc_sigma_pct ** 2)


def fitted_path(corner, root=FITTED):
    return os.path.join(root, f"{corner}.json")


def load(corner, root=FITTED):
    if corner not in CORNERS:
        raise ModelError(f"unknown corner '{corner}'; allowed: {', '.join(CORNERS)}")
    path = fitted_path(corner, root)
    try:
        with open(path) as handle:
            return Model(json.load(handle))
    except FileNotFoundError:
        raise ModelError(f"corner {corner} is not fitted yet: run `make model CORNER={corner}` first") from None
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read the fitted parameters {path}: {error}") from None


def check_range(vdd, temp):
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise ModelError(f"supply {vdd} V is outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise ModelError(f"temperature {temp} C is outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")


def main(argv=None, root=FITTED):
    parser = argparse.ArgumentParser(prog="python3 -m pipquietclock.model",
                                     description="frequency error and jitter from a fitted corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, help="default: the corner's own temperature")
    parser.add_argument("--code", type=int, help="default: the code the model trims to at 1.2 V and 27 C")
    args = parser.parse_args(argv)
    try:
        if args.corner not in CORNERS:
            raise ModelError(f"unknown corner '{args.corner}'; allowed: {', '.join(CORNERS)}")
        temp = CORNERS[args.corner] if args.temp is None else args.temp
        check_range(args.vdd, temp)
        model = load(args.corner, root)
        code = model.trim_code() if args.code is None else args.code
        if not LOWEST_CODE <= code <= HIGHEST_CODE:
            raise ModelError(f"code {code} is outside {LOWEST_CODE} to {HIGHEST_CODE}")
        frequency, terms = model.frequency(code, args.vdd, temp)
        jitter = model.jitter_pct(args.vdd, temp)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"corner = {args.corner}")
    print(f"vdd_v = {args.vdd:g}")
    print(f"temp_c = {temp:g}")
    print(f"code = {code}")
    for name, value in terms.items():
        print(f"{name} = {value:.6g}")
    print(f"freq_mhz = {frequency / 1e6:.5f}")
    print(f"freq_error_pct = {100 * (frequency / TARGET_HZ - 1):.4f}")
    print(f"jitter_pct = {jitter:.4f}  (an estimate from .noise)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
