"""Trimmed-loop bench: trim search at 1.2 V and 27 C, then one phased transient at the corner."""
import argparse
import os
import sys

from . import blocks, loop, measure
from .model import Model, ModelError
from .model_bench import fit
from .trim import TARGET_HZ, step_toward_centre

# phased transient, in seconds; each phase is the longest settling time of the profiles at five
# corners (doc/notes/loop-settling-profile.md), always at ss, with 1.5 to 3.5 us added
LOCK_END = 14.0e-6
RIPPLE_TIME = 5.0e-6
RIPPLE_PERIOD = 1.0e-6
RIPPLE_PP = 0.030
HOLD = 10.0e-6
RETURN_HOLD = 12.0e-6
STEP_SETTLE = 13.0e-6

# make ripple reads only the burst, whose period spread does not need the 0.02% settling of the
# rows' windows, so its lock is shorter
QUICK_LOCK_END = 6.0e-6
REENABLE_OFF = 1.0e-6


def timeline(corner_vdd, lock_end=LOCK_END):
    """Supply points, the window of each supply end, the window before the trim step and its time.

    The supply comes back to the corner's own level before the step, so that the step runs there.
    """
    ripple = (lock_end + RIPPLE_TIME, RIPPLE_PERIOD, RIPPLE_PP)
    points, windows, time = loop.supply_timeline(corner_vdd, lock_end, ripple, HOLD)
    points.append((time + loop.RAMP, corner_vdd))
    time += loop.RAMP + RETURN_HOLD
    points.append((time, corner_vdd))
    return points, windows, (time - loop.WINDOW, time), time


def run_ripple(folder, code, corner_vdd, corner_temp):
    """A short lock and the ripple burst alone, for make ripple."""
    points, windows, _, _ = timeline(corner_vdd, QUICK_LOCK_END)
    stop = QUICK_LOCK_END + RIPPLE_TIME
    name = "ripple"
    loop.run(folder, name, lambda attempt: loop.deck(
        f"pipquietclock lock and ripple at code {code}", corner_temp, points,
        [(0, code)], corner_vdd, stop, name + ".txt", attempt))
    _, _, rising = loop.rising_edges(folder, name + ".txt", corner_vdd)
    print(f"bench_temp_c = {corner_temp}")
    # the short lock is printed with its drift but not held to the rows' settling limit
    locked, _ = loop.settled_frequency(rising, windows[corner_vdd], loop.supply_label(corner_vdd))
    print(f"freq_mhz_{loop.supply_label(corner_vdd)} = {locked / 1e6:.5f}")
    print(f"spread_before_pp_pct = {measure.period_deviation_pp(rising, *windows[corner_vdd]):.4f}")
    print(f"ripple_pp_pct = {measure.period_deviation_pp(rising, QUICK_LOCK_END, stop):.4f}")


def run_reenable(folder, code, corner_vdd, corner_temp):
    """Lock, EN low for 1 us, and lock again from the tied filter, for make reenable."""
    off = LOCK_END
    on = off + REENABLE_OFF
    stop = on + LOCK_END
    name = "reenable"
    loop.run(folder, name, lambda attempt: loop.deck(
        f"pipquietclock re-enable at code {code}", corner_temp, [(0, corner_vdd)],
        [(0, code)], corner_vdd, stop, name + ".txt", attempt, enable=(loop.ENABLE, off, on)))
    _, _, rising = loop.rising_edges(folder, name + ".txt", corner_vdd)
    print(f"bench_temp_c = {corner_temp}")
    drifts = []
    # each lock is tracked on its own edges, so that no period spans the stopped ring
    for label, start, end in (("first", loop.ENABLE, off), ("again", on, stop)):
        edges = [edge for edge in rising if start < edge <= end]
        track = measure.frequency_track(edges)
        final, drift = loop.settled_frequency(edges, (end - loop.WINDOW, end), label)
        drifts.append(drift)
        lock = measure.lock_time(track, start, final, 0.01, end)
        print(f"freq_mhz_{label} = {final / 1e6:.5f}")
        print(f"start_excursion_{label}_pct = {measure.largest_excursion_pct(track, start, end, TARGET_HZ):.2f}")
        if lock is None:
            print(f"lock: the {label} lock was still outside 1% of its final value at its end")
            return 1, drifts
        print(f"lock_{label}_us = {lock * 1e6:.3f}")
    return 0, drifts


def run_all(folder, code, corner_vdd, corner_temp):
    points, windows, before_window, step_time = timeline(corner_vdd)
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
    before, drift = loop.settled_frequency(rising, before_window, "return")
    drifts.append(drift)
    after, drift = loop.settled_frequency(rising, (stop - loop.WINDOW, stop), "step")
    drifts.append(drift)

    locked = by_supply[corner_vdd]
    # reference voltage at the trimmed code, for the offset's share of the error
    tap_times, tap_values = measure.read_wrdata(os.path.join(folder, tap))
    print(f"vr_v = {measure.mean_value(tap_times, tap_values, *windows[corner_vdd]):.4f}")
    lock = measure.lock_time(track, loop.ENABLE, locked, 0.01, LOCK_END)
    print(f"start_excursion_pct = "
          f"{measure.largest_excursion_pct(track, loop.ENABLE, LOCK_END, TARGET_HZ):.2f}")
    print(f"freq_error_pct = {measure.worst_error_pct(list(by_supply.values()), TARGET_HZ):.4f}")
    print(f"supply_shift_pct = {measure.spread_pct(list(by_supply.values())):.4f}")
    print(f"spread_before_pp_pct = {measure.period_deviation_pp(rising, *windows[corner_vdd]):.4f}")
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
    model_agreement(folder, code, corner_vdd, corner_temp, by_supply)
    return failed, drifts


def model_agreement(folder, code, corner_vdd, corner_temp, by_supply):
    """The model fitted from block runs at this corner against the loop's own supply windows."""
    blocks_folder = os.path.join(folder, "blocks")
    os.makedirs(blocks_folder, exist_ok=True)
    model = Model(fit(blocks_folder, corner_temp, corner_vdd, with_trim_point=False))
    errors = []
    for vdd, measured in sorted(by_supply.items()):
        predicted, _ = model.frequency(code, vdd, corner_temp)
        print(f"model_freq_mhz_{loop.supply_label(vdd)} = {predicted / 1e6:.5f}")
        errors.append(abs(100 * (predicted / measured - 1)))
    print(f"model_error_pct = {max(errors):.4f}")


def main(argv=()):
    parser = argparse.ArgumentParser(prog="pipquietclock.trimmed")
    parser.add_argument("--phases", choices=("all", "ripple", "reenable"), default="all",
                        help="every phase, the lock and ripple burst alone, or a lock, disable and re-enable")
    phases = parser.parse_args(argv).phases
    folder = os.environ["SIGNOFF_DIR"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    loop.spiceinit(folder)

    code, search_drift = loop.search(folder)

    if phases == "ripple":
        run_ripple(folder, code, corner_vdd, corner_temp)
        failed, drifts = 0, []
    elif phases == "reenable":
        failed, drifts = run_reenable(folder, code, corner_vdd, corner_temp)
    else:
        failed, drifts = run_all(folder, code, corner_vdd, corner_temp)
    if loop.unsettled(drifts, search_drift):
        failed = 1
    return failed


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (loop.BenchError, measure.MeasurementError, blocks.BlockError, ModelError) as error:
        print(f"trimmed bench failed: {error}")
        sys.exit(1)
