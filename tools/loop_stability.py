"""Crossover and phase margin of the locked loop at each corner, from a sign-off run's block benches.

usage: python3 tools/loop_stability.py SPEC_FOLDER "run description" > doc/loop-stability.md
"""
import math
import sys

from run_logs import CORNERS, InputError, figure

TARGET_HZ = 16e6

# C_2 is one 36.5 um plate beside C_I's four 49.07 um plates, with its 20 fF of wire
C2_SHARE = 36.5 ** 2 / (4 * 49.07 ** 2)
C2_WIRE = 20e-15


def margin(kvco_mhz_per_v, vr_v, gm_us, lag_1mrad_deg, rz_kohm, tau_zero_us):
    """Crossover (rad/s) and the lags (degrees) of the amplifier, of C_2 and of the half-rate sampling.

    With the zero on the detector pole the loop is an integrator, L = (Kvco / f) V_C Gm / (s C_I).
    The amplifier's lag is read as one pole from its lag at 1 Mrad/s, and the sampling as a delay of
    one clock period, half the detector's.
    """
    c_i = tau_zero_us / rz_kohm * 1e-9
    crossover = kvco_mhz_per_v * 1e6 / TARGET_HZ * vr_v * gm_us * 1e-6 / c_i
    amplifier_pole = 1e6 / math.tan(math.radians(lag_1mrad_deg))
    c2_pole = 1.0 / (rz_kohm * 1e3 * (C2_SHARE * c_i + C2_WIRE))
    lags = (math.degrees(math.atan(crossover / amplifier_pole)),
            math.degrees(math.atan(crossover / c2_pole)),
            math.degrees(crossover / TARGET_HZ))
    return crossover, lags


def table(spec):
    lines = []
    for corner in CORNERS:
        crossover, lags = margin(
            figure(spec, "vco", corner, "kvco_mhz_per_v"),
            figure(spec, "trimmed", corner, "vr_v", "command.log"),
            figure(spec, "ota_bias", corner, "gm_us"),
            figure(spec, "ota_bias", corner, "lag_1mrad_deg"),
            figure(spec, "filter", corner, "rz_kohm"),
            figure(spec, "filter", corner, "tau_zero_us"))
        overshoot = figure(spec, "trimmed", corner, "overshoot_pct", "command.log")
        lines.append((corner, crossover, lags, 90.0 - sum(lags), overshoot))
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    spec, run = argv[1], argv[2]
    try:
        lines = table(spec)
    except InputError as error:
        print(f"loop_stability: {error}", file=sys.stderr)
        return 1
    print("# Loop crossover and phase margin")
    print()
    print(f"Written by tools/loop_stability.py from the {run}. The crossover and the margin are a "
          "calculation from the block benches at each corner (vco, ota_bias, filter) and the tap voltage "
          "of the trimmed bench, and the overshoot is the trimmed bench's own four-code step in the "
          "transistor loop.")
    print()
    print("With the switched-capacitor zero on the detector pole, the loop is an integrator whose "
          "crossover is (Kvco / f) V_R Gm / C_I. C_I is read from the filter bench as its zero time "
          "constant over R_z. The lags at the crossover are the amplifier's (one pole fitted to its lag "
          "at 1 Mrad/s), C_2 against R_z, and the half-rate detector taken as a delay of one clock "
          "period. Each is a simple model of a block bench's figure, so the margin is an estimate, "
          "and the overshoot is the loop's own measure of it.")
    print()
    print("| Corner | Crossover (Mrad/s) | Amplifier lag (deg) | C_2 lag (deg) | Sampling lag (deg) "
          "| Phase margin (deg) | Overshoot, loop (%) |")
    print("|---|---|---|---|---|---|---|")
    for corner, crossover, lags, phase_margin, overshoot in lines:
        print(f"| {corner} | {crossover / 1e6:.2f} | {lags[0]:.1f} | {lags[1]:.1f} | {lags[2]:.1f} "
              f"| {phase_margin:.1f} | {overshoot:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
