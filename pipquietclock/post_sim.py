"""Frequency, lock time and window drift of the sim bench, from the clock it wrote."""
import os
import sys

from . import loop, measure


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, values, rising = loop.rising_edges(folder, "clk_out.txt", vdd)
    stop = times[-1]
    final, drift = loop.settled_frequency(rising, (stop - loop.WINDOW, stop), "sim")
    lock = measure.lock_time(measure.frequency_track(rising), loop.ENABLE, final, 0.01)
    print(f"freq_mhz = {final / 1e6:.5f}")
    failed = 0
    if lock is None:
        print("lock: the frequency was still outside 1% of its final value at the end of the run")
        failed = 1
    else:
        print(f"lock_us = {lock * 1e6:.3f}")
    # the row sim_settling holds the drift, so that a fault which moves the frequency still gives a figure
    if drift > loop.SETTLE_PCT:
        print(f"settling: the last window moved {drift:.4f}% from the one before it, more than {loop.SETTLE_PCT}%")
    return failed


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"sim bench failed: {error}")
        sys.exit(1)
