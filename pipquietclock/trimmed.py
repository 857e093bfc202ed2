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

# EN falls after the last window; the logic stops the ring within a few periods
STOP_HOLD = 0.6e-6
LOGIC_LEVEL = 0.6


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
        [(0, code)], corner_vdd, stop, name + ".txt", attempt, enable=(off, on)))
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
    ready, gated = name + "_ready.txt", name + "_gated.txt"
    loop.run(folder, name, lambda attempt: loop.deck(
        f"pipquietclock trimmed loop at code {code}", corner_temp, points,
        [(0, code), (step_time, stepped)], corner_vdd, stop + STOP_HOLD, name + ".txt", attempt,
        [(tap, "v(xdut.tap)"), (ready, "v(ready)"), (gated, "v(clk_gated)")], enable=(stop,)))
    times, values, rising = loop.rising_edges(folder, name + ".txt", corner_vdd)
    rising = [edge for edge in rising if edge <= stop]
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
    failed |= logic_figures(folder, ready, gated, times, values, lock, stop, corner_vdd)
    model_agreement(folder, code, corner_vdd, corner_temp, by_supply)
    return failed, drifts


def logic_figures(folder, ready_file, gated_file, times, values, lock, en_fall, corner_vdd):
    """READY against lock, the gated clock's shortest pulse, and the stop after EN falls."""
    ready_times, ready_values = measure.read_wrdata(os.path.join(folder, ready_file))
    gated_times, gated_values = measure.read_wrdata(os.path.join(folder, gated_file))
    ready_rise = measure.crossings(ready_times, ready_values, LOGIC_LEVEL)
    ready_fall = measure.crossings(ready_times, ready_values, LOGIC_LEVEL, rising=False)
    gated_rise = measure.crossings(gated_times, gated_values, LOGIC_LEVEL)
    gated_fall = measure.crossings(gated_times, gated_values, LOGIC_LEVEL, rising=False)
    clock_fall = measure.crossings(times, values, corner_vdd / 2, rising=False)
    if len(ready_rise) != 1 or len(ready_fall) != 1 or not gated_rise or not gated_fall:
        print(f"logic: READY rose {len(ready_rise)} and fell {len(ready_fall)} times, the gated clock "
              f"rose {len(gated_rise)} times; one READY pulse and a running gated clock are expected")
        return 1
    ready_us = (ready_rise[0] - loop.ENABLE) * 1e6
    print(f"ready_us = {ready_us:.3f}")
    if lock is not None:
        print(f"ready_after_lock_us = {ready_us - lock * 1e6:.3f}")
    pulses = sorted(gated_rise + gated_fall)
    print(f"gated_min_pulse_ns = {min(b - a for a, b in zip(pulses, pulses[1:])) * 1e9:.3f}")
    gate_close = gated_fall[-1]
    print(f"en_to_ready_fall_ns = {(ready_fall[0] - en_fall) * 1e9:.2f}")
    print(f"ready_fall_to_gate_close_ns = {(gate_close - ready_fall[0]) * 1e9:.2f}")
    print(f"gate_to_stop_ns = {(clock_fall[-1] - gate_close) * 1e9:.2f}")
    if clock_fall[-1] > times[-1] - 0.1e-6:
        print("logic: the ring was still running at the end of the run after EN fell")
        return 1
    return 0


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
