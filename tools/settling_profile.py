"""Settling profile of a loop run: the time from each disturbance until two 1 us windows agree within 0.02%.

Usage: settling_profile.py CLOCK VDD NAME=START:STOP [NAME=START:STOP ...]
CLOCK is a wrdata file of the clock, START the disturbance and STOP the end of its phase, in us.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from pipquietclock import loop, measure  # noqa: E402


def profile(path, vdd, phases):
    times, values = measure.read_wrdata(path)
    rising = measure.crossings(times, values, vdd / 2)
    rows = []
    for name, start, stop in phases:
        settled = measure.settling_time(rising, start, stop, loop.WINDOW, loop.SETTLE_PCT)
        last = measure.aligned_drift_pct(rising, stop - loop.WINDOW, stop)
        rows.append((name, start, stop, settled, last))
    return rows


def main(argv):
    if len(argv) < 3:
        print(__doc__)
        return 2
    phases = []
    for item in argv[2:]:
        name, span = item.split("=")
        start, stop = (float(value) * 1e-6 for value in span.split(":"))
        phases.append((name, start, stop))
    print("| Phase | From (us) | Phase end (us) | Settled after (us) | Last drift (%) |")
    print("|---|---|---|---|---|")
    for name, start, stop, settled, last in profile(argv[0], float(argv[1]), phases):
        shown = "not within the phase" if settled is None else f"{settled * 1e6:.2f}"
        print(f"| {name} | {start * 1e6:.2f} | {stop * 1e6:.2f} | {shown} | {last:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
