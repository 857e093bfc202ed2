"""Frequency and lock time of the sim bench, from the clock it wrote."""
import os
import sys

from . import measure

ENABLE = 0.2e-6
STOP = 12.2e-6
FINAL_WINDOW = 2.0e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, values = measure.read_wrdata(os.path.join(folder, "clk_out.txt"))
    rising = measure.crossings(times, values, vdd / 2)
    final = measure.mean_frequency(rising, STOP - FINAL_WINDOW, STOP)
    lock = measure.lock_time(measure.frequency_track(rising), ENABLE, final, 0.01)
    print(f"freq_mhz = {final / 1e6:.5f}")
    if lock is None:
        print("lock: the frequency was still outside 1% of its final value at the end of the run")
        return 1
    print(f"lock_us = {lock * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
