"""Trimmed-loop bench: trim search at 1.2 V and 27 C, then one phased transient.

Runs under signoff as a command bench. The search and the transient include
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so they use the corner's process and
the netlists that signoff judges.
"""
import os
import subprocess
import sys

from . import measure
from .trim import CENTRE_CODE, TARGET_HZ, code_for_frequency, step_toward_centre

SEARCH_VDD = 1.2
SEARCH_TEMP = 27
SEARCH_RUNS = 4
SUPPLY_ENDS = (1.08, 1.2, 1.32)

# timeline of the phased transient, in seconds
ENABLE = 0.2e-6
LOCK_END = 12.2e-6
FINAL_WINDOW = 2.0e-6
RIPPLE_END = LOCK_END + 5.0e-6
RIPPLE_PERIOD = 1.0e-6
RIPPLE_PP = 0.030
EDGE = 1.0e-9
RAMP = 0.5e-6
HOLD = 4.5e-6
MEASURE_WINDOW = 1.0e-6
STEP_SETTLE = 6.0e-6

# time step and solver options of each attempt; a stall meets the same point for any step,
# and a looser current tolerance or a larger junction gmin carried runs past it
ATTEMPTS = (
    (0.5e-9, "reltol=1e-4 gmin=1e-11 abstol=1e-10"),
    (0.4e-9, "reltol=2e-4 gmin=1e-11 abstol=1e-9"),
    (0.25e-9, "reltol=1e-4 gmin=1e-11 abstol=1e-10 vntol=1e-5"),
)

# the search runs stop once the loop has settled from the replica start
SEARCH_STOP = 7.2e-6
SEARCH_WINDOW = 1.5e-6


class BenchError(RuntimeError):
    pass


def spiceinit(folder):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = [f"osdi '{os.path.join(kit, name)}'" for name in
             ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def trim_sources(code_points, vdd):
    """One source a trim pin, from (time, code) pairs with 1 ns edges."""
    lines = []
    for bit in range(5):
        points = []
        for index, (time, code) in enumerate(code_points):
            level = vdd if (code >> bit) & 1 else 0.0
            if index:
                points.append((time, points[-1][1]))
                time += EDGE
            points.append((time, level))
        lines.append(f"vtrim{bit} trim{bit}_drive 0 {pwl(points)}")
    return lines


def deck(title, temp, supply, code_points, drive_vdd, stop, waveform, attempt=ATTEMPTS[0]):
    root = os.getcwd()
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".temp {temp}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.path.join(root, 'spice', 'pqc_top.spice')}",
        f".include {os.path.join(root, 'benches', 'loop_fixture.spice')}",
        f".options {attempt[1]} method=gear rshunt=1e12 klu",
        f"vsupply vdd_source 0 {pwl(supply)}",
        f"ven en_drive 0 {pwl([(0, 0), (ENABLE, 0), (ENABLE + EDGE, drive_vdd)])}",
        *trim_sources(code_points, drive_vdd),
        f".tran {attempt[0]:.3g} {stop:.6g}",
        ".control",
        "set num_threads=1",
        "save v(clk_out)",
        "run",
        f"wrdata {waveform} v(clk_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    with open(log) as handle:
        lines = handle.readlines()
    stalled = any("Timestep too small" in line for line in lines)
    errors = [line.strip() for line in lines if line.lower().startswith("error")]
    return result.returncode, stalled, errors, log


def run(folder, name, make_deck):
    """Run make_deck(attempt); the SG13G2 models can stall the solver, so a stall is run again with the next attempt."""
    run_name = name
    code, stalled, errors, log = simulate(folder, run_name, make_deck(ATTEMPTS[0]))
    for number, attempt in enumerate(ATTEMPTS[1:], 1):
        if not stalled:
            break
        print(f"{name}: the solver stalled, run again with a {attempt[0]:.3g} s step and {attempt[1]}")
        run_name = f"{name}_retry{number}"
        code, stalled, errors, log = simulate(folder, run_name, make_deck(attempt))
    if stalled:
        raise BenchError(f"the solver stalled on every attempt of {name}, last in {log}")
    if code != 0:
        raise BenchError(f"ngspice failed on {run_name} (exit {code}), see {log}")
    if errors:
        raise BenchError(f"ngspice reported an error in {run_name}: {errors[0]}")


def rising_edges(folder, waveform, vdd):
    times, values = measure.read_wrdata(os.path.join(folder, waveform))
    return measure.crossings(times, values, vdd / 2)


def search(folder):
    """Code at 1.2 V and 27 C, from at most SEARCH_RUNS short runs."""
    measured = {}
    code = CENTRE_CODE
    for attempt in range(SEARCH_RUNS):
        if code in measured:
            break
        name = f"search{attempt + 1}_code{code}"
        run(folder, name, lambda attempt, name=name, code=code: deck(
            f"pipquietclock trim search, code {code}", SEARCH_TEMP, [(0, SEARCH_VDD)], [(0, code)],
            SEARCH_VDD, SEARCH_STOP, name + ".txt", attempt))
        rising = rising_edges(folder, name + ".txt", SEARCH_VDD)
        measured[code] = measure.mean_frequency(rising, SEARCH_STOP - SEARCH_WINDOW, SEARCH_STOP)
        print(f"search run {attempt + 1}: code {code} gives {measured[code] / 1e6:.4f} MHz "
              f"at {SEARCH_VDD} V and {SEARCH_TEMP} C")
        code = code_for_frequency(code, measured[code])
    best = min(measured, key=lambda key: abs(measured[key] - TARGET_HZ))
    return best, measured


def supply_timeline(corner_vdd):
    """Supply points, windows and the step time of the phased transient."""
    others = [vdd for vdd in SUPPLY_ENDS if abs(vdd - corner_vdd) > 1e-6]
    points = [(0, corner_vdd), (LOCK_END, corner_vdd)]
    time, high = LOCK_END, True
    while time < RIPPLE_END - 1e-12:
        level = corner_vdd + (RIPPLE_PP / 2 if high else -RIPPLE_PP / 2)
        points += [(time + EDGE, level), (time + RIPPLE_PERIOD / 2, level)]
        time += RIPPLE_PERIOD / 2
        high = not high
    points.append((time + EDGE, corner_vdd))
    windows = {corner_vdd: (LOCK_END - FINAL_WINDOW, LOCK_END)}
    time += RAMP
    for level in others:
        if points[-1][0] < time:
            points.append((time, points[-1][1]))
        points.append((time + RAMP, level))
        time += RAMP + HOLD
        points.append((time, level))
        windows[level] = (time - MEASURE_WINDOW, time)
    step_time = time + 2 * RAMP
    points += [(time + RAMP, corner_vdd), (step_time, corner_vdd)]
    return points, windows, step_time


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    spiceinit(folder)

    code, measured = search(folder)
    print(f"search_vdd_v = {SEARCH_VDD}")
    print(f"search_temp_c = {SEARCH_TEMP}")
    print(f"search_runs = {len(measured)}")
    print(f"code = {code}")

    points, windows, step_time = supply_timeline(corner_vdd)
    stepped = step_toward_centre(code)
    stop = step_time + STEP_SETTLE
    name = "phased"
    run(folder, name, lambda attempt: deck(
        f"pipquietclock trimmed loop at code {code}", corner_temp, points,
        [(0, code), (step_time, stepped)], corner_vdd, stop, name + ".txt", attempt))
    times, values = measure.read_wrdata(os.path.join(folder, name + ".txt"))
    rising = measure.crossings(times, values, corner_vdd / 2)
    track = measure.frequency_track(rising)

    locked = measure.mean_frequency(rising, *windows[corner_vdd])
    lock = measure.lock_time(track, ENABLE, locked, 0.01, LOCK_END)
    duty = measure.duty_cycle(times, values, corner_vdd / 2, *windows[corner_vdd])
    ripple = measure.period_deviation_pp(rising, LOCK_END, RIPPLE_END)
    by_supply = {vdd: measure.mean_frequency(rising, *window) for vdd, window in windows.items()}
    after = measure.mean_frequency(rising, stop - FINAL_WINDOW, stop)
    swing = measure.overshoot(track, step_time, locked, after)

    print(f"bench_temp_c = {corner_temp}")
    for vdd in sorted(by_supply):
        print(f"freq_mhz_{int(round(vdd * 100))} = {by_supply[vdd] / 1e6:.5f}")
    print(f"freq_error_pct = {measure.worst_error_pct(list(by_supply.values()), TARGET_HZ):.4f}")
    print(f"supply_shift_pct = {measure.spread_pct(list(by_supply.values())):.4f}")
    print(f"ripple_pp_pct = {ripple:.4f}")
    print(f"duty_pct = {duty:.3f}")
    print(f"step_code = {stepped}")
    print(f"overshoot_pct = {swing:.3f}")
    if lock is None:
        print("lock: the frequency was still outside 1% of its final value at the end of the lock phase")
        return 1
    print(f"lock_us = {lock * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError) as error:
        print(f"trimmed bench failed: {error}")
        sys.exit(1)
