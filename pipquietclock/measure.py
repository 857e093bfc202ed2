"""Clock measurements on ngspice waveforms.

Every function raises MeasurementError on input it can't judge, so that a
bench never prints a figure made from a broken or empty waveform.
"""
import math


class MeasurementError(ValueError):
    pass


def read_wrdata(path):
    """Read a two-column ngspice wrdata file into (time, value) lists."""
    times, values = [], []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasurementError(f"no waveform file {path}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise MeasurementError(f"{path}:{number}: expected two columns, got {len(words)}")
            try:
                time, value = float(words[0]), float(words[1])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: not a number") from error
            times.append(time)
            values.append(value)
    check_waveform(times, values)
    return times, values


def check_waveform(times, values):
    if len(times) != len(values):
        raise MeasurementError("time and value differ in length")
    if len(times) < 3:
        raise MeasurementError("waveform has fewer than three points")
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError("waveform holds a value that is not finite")
    for earlier, later in zip(times, times[1:]):
        if not later >= earlier:
            raise MeasurementError("time does not increase")


def crossings(times, values, level, rising=True):
    """Interpolated times at which the waveform crosses level in one direction."""
    check_waveform(times, values)
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def edges_between(edges, start, stop):
    return [edge for edge in edges if start <= edge <= stop]


def aligned_window(rising, start, stop):
    """Index of the first edge and the period count of the window in [start, stop].

    The detector acts every second period, so the periods alternate. The
    window starts on an even edge index of the record, which is one detector
    phase, and holds the largest even count of whole periods that fits.
    """
    first = next((index for index, edge in enumerate(rising) if edge >= start and index % 2 == 0), None)
    if first is None:
        raise MeasurementError(f"no rising edge of the detector's phase after {start:g} s")
    last = first
    while last + 1 < len(rising) and rising[last + 1] <= stop:
        last += 1
    count = (last - first) // 2 * 2
    if count < 2:
        raise MeasurementError(f"fewer than two whole periods on one detector phase between {start:g} and {stop:g} s")
    return first, count


def frequency_of(rising, first, count):
    """Mean frequency of count periods from the edge at index first."""
    if first < 0 or count < 1 or first + count >= len(rising):
        raise MeasurementError("the window runs outside the record's edges")
    return count / (rising[first + count] - rising[first])


def window_frequency(rising, start, stop):
    """Mean frequency of the aligned window in [start, stop]."""
    return frequency_of(rising, *aligned_window(rising, start, stop))


def aligned_drift_pct(rising, start, stop):
    """Change of the aligned window's mean from the window of equal count just before it, in percent."""
    first, count = aligned_window(rising, start, stop)
    if first - count < 0:
        raise MeasurementError(f"no window of {count} periods before {start:g} s")
    return 100.0 * abs(frequency_of(rising, first, count) / frequency_of(rising, first - count, count) - 1)


def settling_time(rising, event, stop, span, limit_pct):
    """Time from event until every window of span up to stop agrees with the one before it within limit_pct.

    Windows are stepped by one detector cycle. Returns None when the last window
    still moves more than the limit, so that an unsettled record never reads as settled.
    """
    if span <= 0 or stop <= event:
        raise MeasurementError("settling needs a positive span and a stop after the event")
    ends = [edge for index, edge in enumerate(rising) if index % 2 == 0 and event + 2 * span <= edge <= stop]
    if not ends:
        raise MeasurementError(f"no two windows of {span:g} s between {event:g} and {stop:g} s")
    settled_from = None
    for end in ends:
        if aligned_drift_pct(rising, end - span, end) > limit_pct:
            settled_from = None
        elif settled_from is None:
            settled_from = end
    return None if settled_from is None else settled_from - event


def periods(rising, start, stop):
    inside = edges_between(rising, start, stop)
    if len(inside) < 3:
        raise MeasurementError(f"fewer than three rising edges between {start:g} and {stop:g} s")
    return [later - earlier for earlier, later in zip(inside, inside[1:])]


def frequency_track(rising, group=2):
    """Frequency averaged over group periods, placed at the end of each group.

    The detector samples every second ring period, so a group of two is one
    detector cycle and leaves its sawtooth out of the track.
    """
    if group < 1:
        raise MeasurementError("group must be one period or more")
    if len(rising) < group + 1:
        raise MeasurementError("too few rising edges for a frequency track")
    return [(rising[index], group / (rising[index] - rising[index - group]))
            for index in range(group, len(rising))]


def lock_time(track, enable, final, tolerance=0.01, stop=None):
    """Time from enable until the tracked frequency stays within tolerance of final.

    Returns None when the track is still outside the band at its last point
    or leaves it after stop, so that an unsettled loop never reads as locked.
    """
    if final <= 0:
        raise MeasurementError("final frequency must be positive")
    points = [(time, freq) for time, freq in track if time >= enable and (stop is None or time <= stop)]
    if not points:
        raise MeasurementError("no tracked frequency after enable")
    last_outside = None
    for time, freq in points:
        if abs(freq / final - 1) > tolerance:
            last_outside = time
    if last_outside is None:
        return points[0][0] - enable
    if last_outside >= points[-1][0]:
        return None
    following = [time for time, _ in points if time > last_outside]
    return following[0] - enable


def duty_cycle(times, values, level, start, stop):
    """High time over period, in percent, averaged over whole periods in [start, stop]."""
    rising = edges_between(crossings(times, values, level, True), start, stop)
    falling = crossings(times, values, level, False)
    if len(rising) < 2:
        raise MeasurementError("fewer than two rising edges for a duty cycle")
    shares = []
    for first, second in zip(rising, rising[1:]):
        inside = [edge for edge in falling if first < edge < second]
        if len(inside) != 1:
            raise MeasurementError("a period without exactly one falling edge")
        shares.append((inside[0] - first) / (second - first))
    return 100.0 * sum(shares) / len(shares)


def mean_value(times, values, start, stop):
    """Time-weighted mean of a waveform over [start, stop], by the trapezoid rule on its own points."""
    check_waveform(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the waveform")
    area = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)


def period_deviation_pp(rising, start, stop):
    """Peak-to-peak spread of single periods in [start, stop], in percent of their mean."""
    spans = periods(rising, start, stop)
    mean = sum(spans) / len(spans)
    return 100.0 * (max(spans) - min(spans)) / mean


def overshoot(track, step_time, before, after):
    """Largest excursion past the new frequency after a step, in percent of the step."""
    step = after - before
    if step == 0:
        raise MeasurementError("a step of zero has no overshoot")
    excursions = [(freq - after) / step for time, freq in track if time > step_time]
    if not excursions:
        raise MeasurementError("no tracked frequency after the step")
    return 100.0 * max(0.0, max(excursions))


def worst_error_pct(values, target):
    """Largest error of any value from target, in percent."""
    if not values:
        raise MeasurementError("no values to pick the worst from")
    return max(100.0 * abs(value / target - 1) for value in values)


def spread_pct(values):
    """Maximum minus minimum over the mean, in percent."""
    if len(values) < 2:
        raise MeasurementError("a spread needs two values or more")
    mean = sum(values) / len(values)
    return 100.0 * (max(values) - min(values)) / mean


def largest_excursion_pct(track, start, stop, final):
    """Largest departure of the tracked frequency from final within [start, stop], in percent."""
    if final <= 0:
        raise MeasurementError("final frequency must be positive")
    inside = [freq for time, freq in track if start <= time <= stop]
    if not inside:
        raise MeasurementError("no tracked frequency in the window")
    return max(100.0 * abs(freq / final - 1) for freq in inside)
