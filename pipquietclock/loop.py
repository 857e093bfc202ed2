"""Decks and runs of the whole loop for the command benches.

The decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so they use the
corner's process and the netlists that signoff judges.
"""
import os
import subprocess

from . import measure
from .trim import CENTRE_CODE, code_for_frequency

SEARCH_VDD = 1.2
SEARCH_TEMP = 27
SUPPLY_ENDS = (1.08, 1.2, 1.32)

# control logic built by make cosim
LOGIC_LIBRARY = os.path.join("build", "cosim", "pqc_ctrl.so")

# times in seconds; ENABLE is the release of RST_N
ENABLE = 0.2e-6
EDGE = 1.0e-9
RAMP = 0.5e-6
WINDOW = 1.0e-6

# a window is read only when the window of equal count before it gives the same frequency
SETTLE_PCT = 0.02

# the search window only picks the code, so it is held to an eighth of a 1.645% step
SEARCH_SETTLE_PCT = 0.2

# one run at the centre code finds the code, because the steps are linear in R; its window is
# read 8 to 9 us after the start. At 8 us the slow process still moved 0.17% a window, close to
# the search's own limit
SEARCH_STOP = 9.0e-6

# step limit and solver options of each attempt. The SG13G2 device models can fail their own
# convergence test at a point that moves with any change of the deck, so a stalled run is repeated
# from the start with the next attempt. At tt each attempt locked within 0.005% of a run at reltol
# 2e-5 (doc/notes/loop-cpu-rate.md). With the control logic cosimulated, ngspice lowers the
# truncation tolerance from 7 to 1; that is kept, because at 7 every attempt of the phased run at tt
# stalled on the restorer's edges, while at 1 the step is set by the truncation error and hardly by
# the step limit (doc/notes/logic-cosim-trtol.md)
FINE_GEAR = (0.25e-9, "reltol=1e-4 gmin=1e-11 abstol=1e-9 vntol=1e-5 method=gear")
HALF_GEAR = (0.5e-9, "reltol=1e-4 gmin=1e-11 abstol=1e-9 vntol=1e-5 method=gear")
TRAP = (1e-9, "reltol=2e-4 gmin=1e-11 abstol=1e-9 method=trap")
COARSE_GEAR = (1e-9, "reltol=1e-4 gmin=1e-11 abstol=1e-9 vntol=1e-5 method=gear")
ATTEMPTS = (HALF_GEAR, FINE_GEAR, TRAP, COARSE_GEAR)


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


def enable_points(times=()):
    """EN toggling at each of times, high from power-up, with 1 ns edges, as shares of the drive level."""
    points, level = [(0, 1)], 1
    for time in times:
        points += [(time, level), (time + EDGE, 1 - level)]
        level = 1 - level
    return points


def deck(title, temp, supply, code_points, drive_vdd, stop, waveform, attempt=ATTEMPTS[0], probes=(),
         enable=()):
    """probes are (file, vector) pairs written beside the clock, enable the times at which EN toggles.

    Every run is a power-up with EN high: RST_N is released at ENABLE, and the control logic starts
    the loop.
    """
    root = os.getcwd()
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".temp {temp}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.path.join(root, 'spice', 'pqc_top.spice')}",
        f".include {os.path.join(root, 'benches', 'loop_fixture.spice')}",
        f'.model pqc_ctrl_logic d_cosim simulation="{os.path.join(root, LOGIC_LIBRARY)}" delay=100p',
        f".options {attempt[1]} rshunt=1e12 klu",
        f"vsupply vdd_source 0 {pwl(supply)}",
        f"ven en_drive 0 {pwl([(time, share * drive_vdd) for time, share in enable_points(enable)])}",
        f"vrst rst_n_drive 0 {pwl([(0, 0), (ENABLE, 0), (ENABLE + EDGE, drive_vdd)])}",
        *trim_sources(code_points, drive_vdd),
        f".tran {attempt[0]:.3g} {stop:.6g} 0 {attempt[0]:.3g}",
        ".control",
        "set num_threads=1",
        " ".join(["save v(clk_out)", *(vector for _, vector in probes)]),
        "run",
        f"wrdata {waveform} v(clk_out)",
        *(f"wrdata {path} {vector}" for path, vector in probes),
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


def run(folder, name, make_deck, attempts=ATTEMPTS):
    """Run make_deck(attempt); the SG13G2 models can stall the solver, so a stall is run again with the next attempt."""
    run_name = name
    code, stalled, errors, log = simulate(folder, run_name, make_deck(attempts[0]))
    for number, attempt in enumerate(attempts[1:], 1):
        if not stalled:
            break
        print(f"{name}: the solver stalled, run again with a {attempt[0]:.3g} s step limit and {attempt[1]}", flush=True)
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
    return times, values, measure.crossings(times, values, vdd / 2)


def search(folder):
    """Trim code for 16 MHz at 1.2 V and 27 C from one run at the centre code, and the drift of its window."""
    name = f"search_code{CENTRE_CODE}"
    run(folder, name, lambda attempt: deck(
        f"pipquietclock trim search, code {CENTRE_CODE}", SEARCH_TEMP, [(0, SEARCH_VDD)],
        [(0, CENTRE_CODE)], SEARCH_VDD, SEARCH_STOP, name + ".txt", attempt))
    _, _, rising = rising_edges(folder, name + ".txt", SEARCH_VDD)
    print(f"search_vdd_v = {SEARCH_VDD}")
    print(f"search_temp_c = {SEARCH_TEMP}")
    frequency, drift = settled_frequency(rising, (SEARCH_STOP - WINDOW, SEARCH_STOP), "search")
    code = code_for_frequency(CENTRE_CODE, frequency)
    print(f"search_freq_mhz = {frequency / 1e6:.5f}")
    print(f"code = {code}", flush=True)
    return code, drift


def supply_timeline(corner_vdd, lock_end, ripple=None, hold=3.5e-6):
    """Supply points and reading windows: lock, an optional ripple burst, then the two other supply ends.

    ripple is (stop, period, peak to peak) of a square burst from lock_end. Returns the points,
    the window of each supply and the end of the last window.
    """
    points = [(0, corner_vdd), (lock_end, corner_vdd)]
    windows = {corner_vdd: (lock_end - WINDOW, lock_end)}
    time = lock_end
    if ripple:
        stop, period, swing = ripple
        high = True
        while time < stop - 1e-12:
            level = corner_vdd + (swing / 2 if high else -swing / 2)
            points += [(time + EDGE, level), (time + period / 2, level)]
            time += period / 2
            high = not high
        points.append((time + EDGE, corner_vdd))
        time += EDGE
    for level in SUPPLY_ENDS:
        if abs(level - corner_vdd) < 1e-6:
            continue
        points.append((time + RAMP, level))
        time += RAMP + hold
        points.append((time, level))
        windows[level] = (time - WINDOW, time)
    return points, windows, time


def settled_frequency(rising, window, label):
    """Mean frequency of a window, printed with its drift from the window of equal count before it."""
    start, stop = window
    frequency = measure.window_frequency(rising, start, stop)
    drift = measure.aligned_drift_pct(rising, start, stop)
    print(f"settle_{label}_pct = {drift:.4f}")
    return frequency, drift


def supply_label(vdd):
    return f"{int(round(vdd * 100))}"


def read_supplies(rising, windows):
    """Settled frequency at each supply end, and the drift of each window."""
    by_supply, drifts = {}, []
    for vdd in sorted(windows):
        label = supply_label(vdd)
        by_supply[vdd], drift = settled_frequency(rising, windows[vdd], label)
        drifts.append(drift)
        print(f"freq_mhz_{label} = {by_supply[vdd] / 1e6:.5f}")
    return by_supply, drifts


def unsettled(drifts, search_drift):
    """True, with a message, when a window moved more than its limit from the span before it."""
    failed = False
    if max(drifts, default=0.0) > SETTLE_PCT:
        print(f"settling: a window moved {max(drifts):.4f}% from the window before it, "
              f"more than {SETTLE_PCT}%, so its figures are not settled")
        failed = True
    if search_drift > SEARCH_SETTLE_PCT:
        print(f"settling: the search window moved {search_drift:.4f}% from the window before it, "
              f"more than {SEARCH_SETTLE_PCT}%, so its code is not settled")
        failed = True
    return failed
