"""Trimmed-loop bench: trim search at 1.2 V and 27 C, then one phased transient at the corner."""
import os
import sys

from . import loop, measure
from .trim import TARGET_HZ, step_toward_centre

# phased transient, in seconds
LOCK_END = 12.0e-6
RIPPLE_TIME = 5.0e-6
RIPPLE_PERIOD = 1.0e-6
RIPPLE_PP = 0.030
HOLD = 6.0e-6
STEP_SETTLE = 9.0e-6


def timeline(corner_vdd):
    """Supply points, reading windows, and the time of the trim step after the last window."""
    ripple = (LOCK_END + RIPPLE_TIME, RIPPLE_PERIOD, RIPPLE_PP)
    return loop.supply_timeline(corner_vdd, LOCK_END, ripple, HOLD)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    loop.spiceinit(folder)

    code, search_drift = loop.search(folder)

    points, windows, step_time = timeline(corner_vdd)
    stepped = step_toward_centre(code)
    stop = step_time + STEP_SETTLE
    name = "phased"
    tap = name + "_tap.txt"
    loop.run(folder, name, lambda attempt: loop.deck(
        f"pipquietclock trimmed loop at code {code}", corner_temp, points,
        [(0, code), (step_time, stepped)], corner_vdd, stop, name + ".txt", attempt,
        [(tap, "v(xdut.tap)")]))
    times, values, rising = loop.rising_edges(folder, name + ".txt", corner_vdd)
    track = measure.frequency_track(rising)

    print(f"bench_temp_c = {corner_temp}")
    by_supply, drifts = loop.read_supplies(rising, windows)
    after, drift = loop.settled_frequency(rising, (stop - loop.WINDOW, stop), "step")
    drifts.append(drift)

    locked = by_supply[corner_vdd]
    # the step follows the last supply window, so that window is the level before it
    before = by_supply[list(windows)[-1]]
    # reference voltage at the trimmed code, for the offset's share of the error
    tap_times, tap_values = measure.read_wrdata(os.path.join(folder, tap))
    print(f"vr_v = {measure.mean_value(tap_times, tap_values, *windows[corner_vdd]):.4f}")
    lock = measure.lock_time(track, loop.ENABLE, locked, 0.01, LOCK_END)
    print(f"start_excursion_pct = "
          f"{measure.largest_excursion_pct(track, loop.ENABLE, LOCK_END, TARGET_HZ):.2f}")
    print(f"freq_error_pct = {measure.worst_error_pct(list(by_supply.values()), TARGET_HZ):.4f}")
    print(f"supply_shift_pct = {measure.spread_pct(list(by_supply.values())):.4f}")
    print(f"ripple_pp_pct = "
          f"{measure.period_deviation_pp(rising, LOCK_END, LOCK_END + RIPPLE_TIME):.4f}")
    print(f"duty_pct = {measure.duty_cycle(times, values, corner_vdd / 2, *windows[corner_vdd]):.3f}")
    print(f"step_code = {stepped}")
    print(f"overshoot_pct = {measure.overshoot(track, step_time, before, after):.3f}")
    failed = 0
    if lock is None:
        print("lock: the frequency was still outside 1% of its final value at the end of the lock phase")
        failed = 1
    else:
        print(f"lock_us = {lock * 1e6:.3f}")
    if loop.unsettled(drifts, search_drift):
        failed = 1
    return failed


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, measure.MeasurementError) as error:
        print(f"trimmed bench failed: {error}")
        sys.exit(1)
