from pipquietclock import loop, trimmed


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError("time outside the supply points")


def test_supply_is_held_in_every_window_and_its_settling_span():
    for corner_vdd in (1.08, 1.2, 1.32):
        points, windows, before_step, step_time = trimmed.timeline(corner_vdd)
        assert sorted(windows) == [1.08, 1.2, 1.32]
        assert list(windows)[0] == corner_vdd
        for vdd, (start, stop) in [*windows.items(), (corner_vdd, before_step)]:
            for share in (0.0, 0.5, 1.0):
                time = start - loop.WINDOW + share * (stop - start + loop.WINDOW)
                assert abs(level_at(points, time) - vdd) < 1e-9
        # the trim step runs at the corner's own supply, after the last supply end
        assert abs(step_time - before_step[1]) < 1e-12
        assert step_time > max(stop for _, stop in windows.values())
        assert abs(level_at(points, step_time) - corner_vdd) < 1e-9


def test_ripple_burst_is_30_mv_peak_to_peak_at_1_mhz():
    points, _, _, _ = trimmed.timeline(1.08)
    burst = [(t, v) for t, v in points if trimmed.LOCK_END < t < trimmed.LOCK_END + trimmed.RIPPLE_TIME]
    levels = {round(v, 6) for _, v in burst}
    assert levels == {round(1.08 - 0.015, 6), round(1.08 + 0.015, 6)}
    highs = [t for t, v in burst if v > 1.08]
    # two samples a half period: 5 us at 1 MHz gives five high halves
    assert len(highs) == 10


def test_trim_sources_step_with_one_nanosecond_edges():
    lines = loop.trim_sources([(0, 15), (40e-6, 19)], 1.2)
    assert len(lines) == 5
    # bit 2 goes 1 to 0 and bit 4 goes 0 to 1 at the step (15 = 01111, 19 = 10011)
    assert lines[2] == "vtrim2 trim2_drive 0 pwl(0 1.2 4e-05 1.2 4.0001e-05 0)"
    assert lines[4] == "vtrim4 trim4_drive 0 pwl(0 0 4e-05 0 4.0001e-05 1.2)"
