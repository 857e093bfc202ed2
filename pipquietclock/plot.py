"""Frequency of a clock waveform against time, as a PNG for the datasheet.

    python3 -m pipquietclock.plot WAVEFORM PNG --vdd 1.2 --title "..."
"""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waveform")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="")
    parser.add_argument("--source", default="")
    args = parser.parse_args()

    times, values = measure.read_wrdata(args.waveform)
    rising = measure.crossings(times, values, args.vdd / 2)
    track = measure.frequency_track(rising)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([time * 1e6 for time, _ in track], [freq / 1e6 for _, freq in track], linewidth=1)
    axis.axhspan(16 * 0.97, 16 * 1.03, color="0.9", label="16 MHz within 3%")
    axis.set_xlabel("time from start of run (us)")
    axis.set_ylabel("frequency (MHz), two-period mean")
    axis.set_title(args.title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    if args.source:
        figure.text(0.01, 0.01, args.source, fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
