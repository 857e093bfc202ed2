import math

import pytest

from pipquietclock import measure


def square(frequency, duty, stop, rise=0.2e-9, high=1.2, step=0.05e-9, start=0.0):
    """Trapezoidal clock with a known frequency and duty cycle."""
    period = 1.0 / frequency
    times, values = [], []
    time = start
    while time <= stop:
        phase = (time % period) / period * period
        if phase < rise:
            value = high * phase / rise
        elif phase < duty * period:
            value = high
        elif phase < duty * period + rise:
            value = high * (1 - (phase - duty * period) / rise)
        else:
            value = 0.0
        times.append(time)
        values.append(value)
        time += step
    return times, values


def test_frequency_and_duty_of_a_known_clock():
    times, values = square(16e6, 0.3, 2e-6)
    rising = measure.crossings(times, values, 0.6)
    assert measure.window_frequency(rising, 0.2e-6, 1.9e-6) == pytest.approx(16e6, rel=1e-4)
    # a swapped edge would give 70%, a factor of two 15% or 60%
    assert measure.duty_cycle(times, values, 0.6, 0.2e-6, 1.9e-6) == pytest.approx(30.0, abs=0.2)


def test_falling_crossings_are_not_rising_ones():
    times, values = square(10e6, 0.25, 1e-6)
    rising = measure.crossings(times, values, 0.6, True)
    falling = measure.crossings(times, values, 0.6, False)
    assert falling[0] - rising[0] == pytest.approx(0.25 / 10e6, rel=1e-2)


def test_read_wrdata(tmp_path):
    path = tmp_path / "clock.txt"
    path.write_text(" 0.0 0.0\n 1e-9 1.2\n 2e-9 0.0\n")
    times, values = measure.read_wrdata(str(path))
    assert times == [0.0, 1e-9, 2e-9]
    assert values == [0.0, 1.2, 0.0]


@pytest.mark.parametrize("text", ["", "0 0\n1e-9\n2e-9 1\n", "0 0\n1e-9 x\n2e-9 1\n",
                                  "0 0\n2e-9 1\n1e-9 0\n", "0 0\n1e-9 nan\n2e-9 1\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "clock.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(str(path))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(str(tmp_path / "absent.txt"))


def test_flat_waveform_has_no_frequency():
    times = [index * 1e-9 for index in range(100)]
    values = [0.0] * 100
    with pytest.raises(measure.MeasurementError):
        measure.window_frequency(measure.crossings(times, values, 0.6), 0, 1e-6)


def settling_edges(f_start, f_final, tau, stop, enable=0.0):
    """Rising edges of a clock whose frequency settles exponentially from f_start."""
    edges, time = [], enable
    while time < stop:
        freq = f_final + (f_start - f_final) * math.exp(-(time - enable) / tau)
        time += 1.0 / freq
        edges.append(time)
    return edges


def test_lock_time_of_an_exponential_settling():
    # from 20% off, the band of 1% is reached at tau ln(20) = 3.0 us
    edges = settling_edges(19.2e6, 16e6, 1e-6, 12e-6)
    track = measure.frequency_track(edges)
    lock = measure.lock_time(track, 0.0, 16e6, 0.01)
    assert lock == pytest.approx(math.log(20) * 1e-6, rel=0.05)


def test_unsettled_loop_has_no_lock_time():
    edges = settling_edges(19.2e6, 16e6, 10e-6, 12e-6)
    track = measure.frequency_track(edges)
    assert measure.lock_time(track, 0.0, 16e6, 0.01) is None


def test_period_deviation_of_a_modulated_clock():
    # periods alternate 62 ns and 63 ns: 1 ns peak to peak on a 62.5 ns mean
    edges, time = [], 0.0
    for index in range(200):
        time += 62e-9 if index % 2 else 63e-9
        edges.append(time)
    assert measure.period_deviation_pp(edges, 0, 1) == pytest.approx(1.6, rel=1e-3)


def test_overshoot_in_both_step_directions():
    track_up = [(1e-6, 15e6), (2e-6, 16.4e6), (3e-6, 16.1e6), (4e-6, 16e6)]
    assert measure.overshoot(track_up, 0.5e-6, 15e6, 16e6) == pytest.approx(40.0)
    track_down = [(1e-6, 17e6), (2e-6, 15.8e6), (3e-6, 16e6)]
    assert measure.overshoot(track_down, 0.5e-6, 17e6, 16e6) == pytest.approx(20.0)
    monotonic = [(1e-6, 15.5e6), (2e-6, 15.9e6), (3e-6, 16e6)]
    assert measure.overshoot(monotonic, 0.5e-6, 15e6, 16e6) == 0.0


def test_worst_error_picks_the_largest_in_either_order():
    assert measure.worst_error_pct([16.1e6, 15.5e6], 16e6) == pytest.approx(3.125)
    assert measure.worst_error_pct([15.5e6, 16.1e6], 16e6) == pytest.approx(3.125)
    assert measure.worst_error_pct([16.8e6, 15.9e6], 16e6) == pytest.approx(5.0)
    assert measure.worst_error_pct([15.9e6, 16.8e6], 16e6) == pytest.approx(5.0)


def test_spread_in_either_order():
    assert measure.spread_pct([15.9e6, 16.0e6, 16.1e6]) == pytest.approx(1.25)
    assert measure.spread_pct([16.1e6, 15.9e6, 16.0e6]) == pytest.approx(1.25)


def test_empty_picks_fail():
    with pytest.raises(measure.MeasurementError):
        measure.worst_error_pct([], 16e6)
    with pytest.raises(measure.MeasurementError):
        measure.spread_pct([16e6])


def alternating_edges(first, second, count, start=0.0):
    """Rising edges whose periods alternate first, second, first, ..., as the half-rate detector makes them."""
    edges, time = [start], start
    for index in range(count):
        time += first if index % 2 == 0 else second
        edges.append(time)
    return edges


def test_aligned_window_reads_the_mean_of_alternating_periods_at_both_phases():
    # 62.427 ns and 62.458 ns, as the sim bench's clock at tt: the mean period is their average
    mean = 2.0 / (62.427e-9 + 62.458e-9)
    for first, second in ((62.427e-9, 62.458e-9), (62.458e-9, 62.427e-9)):
        edges = alternating_edges(first, second, 200)
        for start in (1.0e-6, 1.0e-6 + 62.44e-9):
            assert measure.window_frequency(edges, start, start + 1.0e-6) == pytest.approx(mean, rel=1e-12)
            first_index, count = measure.aligned_window(edges, start, start + 1.0e-6)
            assert first_index % 2 == 0 and count % 2 == 0


def test_an_odd_count_of_alternating_periods_is_biased():
    first, second = 62.427e-9, 62.458e-9
    mean = 2.0 / (first + second)
    edges = alternating_edges(first, second, 200)
    # fifteen periods from an even edge hold eight short ones and seven long ones
    odd = 15 / (edges[15] - edges[0])
    bias = 100.0 * (odd / mean - 1)
    expected = 100.0 * (second - first) / (first + second) / 15
    assert bias == pytest.approx(expected, rel=1e-3)
    assert bias > 0.001
    # the even count is exact, and is what the window takes
    assert measure.frequency_of(edges, 0, 16) == pytest.approx(mean, rel=1e-12)


def test_aligned_drift_of_alternating_periods_is_zero_and_of_a_settling_clock_is_not():
    edges = alternating_edges(62.427e-9, 62.458e-9, 200)
    assert measure.aligned_drift_pct(edges, 6e-6, 7e-6) == pytest.approx(0.0, abs=1e-10)
    # tau 1 us from 20% off: 14 periods from 6 us against the 14 before them differ by about 0.04%
    settling = settling_edges(19.2e6, 16e6, 1e-6, 8e-6)
    drift = measure.aligned_drift_pct(settling, 6e-6, 7e-6)
    assert 0.03 < drift < 0.06
    with pytest.raises(measure.MeasurementError):
        measure.aligned_drift_pct(edges, 0.1e-6, 1.1e-6)


def test_settling_time_of_an_exponential_tail():
    # drift between 1 us windows is 0.2 exp(-t/tau) (1 - exp(-1)) % with tau 1 us from 20%:
    # it falls to 0.02% near t = 1 + ln(0.2 * 100 * 0.632 / 0.02) us
    settling = settling_edges(19.2e6, 16e6, 1e-6, 14e-6)
    time = measure.settling_time(settling, 0.0, 14e-6, 1e-6, 0.02)
    assert 7.0e-6 < time < 8.5e-6
    assert measure.settling_time(settling, 0.0, 5e-6, 1e-6, 0.02) is None
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(settling, 0.0, 1e-6, 1e-6, 0.02)


def test_a_window_without_two_aligned_periods_fails():
    edges = alternating_edges(62e-9, 63e-9, 10)
    with pytest.raises(measure.MeasurementError):
        measure.aligned_window(edges, edges[-2] - 1e-12, edges[-1])
    with pytest.raises(measure.MeasurementError):
        measure.frequency_of(edges, 8, 4)


def test_largest_excursion_either_side_in_either_order():
    track = [(1e-6, 12.8e6), (2e-6, 21.6e6), (3e-6, 16e6)]
    assert measure.largest_excursion_pct(track, 0, 4e-6, 16e6) == pytest.approx(35.0)
    track = [(1e-6, 21.6e6), (2e-6, 12.0e6), (3e-6, 16e6)]
    assert measure.largest_excursion_pct(track, 0, 4e-6, 16e6) == pytest.approx(35.0)
    # the window leaves the early swing out
    assert measure.largest_excursion_pct(track, 2.5e-6, 4e-6, 16e6) == pytest.approx(0.0)
    with pytest.raises(measure.MeasurementError):
        measure.largest_excursion_pct(track, 5e-6, 6e-6, 16e6)


def test_mean_value_of_a_ramp_and_a_window_outside():
    times = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 1.0, 1.0, 3.0]
    assert measure.mean_value(times, values, 0.0, 1.0) == pytest.approx(0.5)
    assert measure.mean_value(times, values, 0.5, 2.0) == pytest.approx((0.75 * 0.5 + 1.0) / 1.5)
    assert measure.mean_value(times, values, 2.0, 4.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasurementError):
        measure.mean_value(times, values, 3.0, 5.0)
