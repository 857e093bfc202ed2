"""Temperature bench: trim search at 1.2 V and 27 C, then lock and the three supplies at the bench's temperature."""
import os
import sys

from . import loop, measure, trimmed
from .trim import TARGET_HZ

# the trimmed bench's lock and supply holds
LOCK_END = trimmed.LOCK_END
HOLD = trimmed.HOLD


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    loop.spiceinit(folder)

    code, search_drift = loop.search(folder)

    points, windows, stop = loop.supply_timeline(corner_vdd, LOCK_END, None, HOLD)
    name = "supplies"
    loop.run(folder, name, lambda attempt: loop.deck(
        f"pipquietclock trimmed loop at code {code}, {temp} C", temp, points,
        [(0, code)], corner_vdd, stop, name + ".txt", attempt))
    _, _, rising = loop.rising_edges(folder, name + ".txt", corner_vdd)

    print(f"bench_temp_c = {temp}")
    by_supply, drifts = loop.read_supplies(rising, windows)
    print(f"freq_error_pct = {measure.worst_error_pct(list(by_supply.values()), TARGET_HZ):.4f}")
    return 1 if loop.unsettled(drifts, search_drift) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, measure.MeasurementError) as error:
        print(f"tempco bench failed: {error}")
        sys.exit(1)
