#!/usr/bin/env python3
"""The datasheet's curves, as PNGs, from the spec folder of a signoff run.

    python3 tools/datasheet_plots.py SPEC_FOLDER "RUN" OUTDIR [--only NAME ...]
"""
import argparse
import json
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from pipquietclock import loop, measure  # noqa: E402
from pipquietclock.model import CORNER_SUPPLY, CORNERS, Model  # noqa: E402
from pipquietclock.trim import CENTRE_CODE, HIGHEST_CODE, LOWEST_CODE, TARGET_HZ  # noqa: E402
from pipquietclock.trimmed import LOCK_END, RIPPLE_TIME  # noqa: E402

SUPPLIES = (1.08, 1.2, 1.32)
TEMP_SWEEP = range(-40, 106)
TEMPCO_TEMPS = (-40.0, 105.0)
BAND_PCT = 3.0
LOCK_VIEW = 20e-6
GM_VIEW_MV = 100.0
FLAT_WINDOW_MV = 40.0

MODEL = "the Python model fitted from block runs"
LOOP = "the schematic loop with the amplifier extracted"
AMPLIFIER = "the extracted amplifier"


class DataError(ValueError):
    pass


def unreadable(path, error):
    return DataError(f"can't read {path}: {error.strerror or error}")


# reading

def log_values(path, names):
    """The value of each name from its one 'name = value' line in a bench log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise unreadable(path, error) from None
    found = {name: [] for name in names}
    for line in lines:
        name, separator, value = line.partition(" = ")
        if separator and name in found:
            found[name].append(value.strip())
    values = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise DataError(f"{path} holds {len(texts)} lines of {name}, not one")
        try:
            values[name] = float(texts[0])
        except ValueError:
            raise DataError(f"{path}: {name} = {texts[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise DataError(f"{path}: {name} = {texts[0]} is not finite")
    return values


def bench_log(path, names, temp):
    """log_values, after checking that the bench ran at temp."""
    values = log_values(path, list(names) + ["bench_temp_c"])
    if values["bench_temp_c"] != temp:
        raise DataError(f"{path} is a run at {values['bench_temp_c']:g} C, not {temp:g} C")
    return values


def model_mhz(path, conditions):
    """The fitted model's frequency in MHz at each (code, vdd, temp)."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise unreadable(path, error) from None
    except ValueError as error:
        raise DataError(f"{path} is not JSON: {error}") from None
    try:
        model = Model(parameters)
        values = [model.frequency(*condition)[0] / 1e6 for condition in conditions]
    except (LookupError, TypeError, ValueError, ZeroDivisionError) as error:
        raise DataError(f"{path} does not give the model's frequency: {error!r}") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise DataError(f"{path} gives a frequency that is not positive and finite")
    return values


def waveform(path):
    try:
        return measure.read_wrdata(path)
    except measure.MeasurementError as error:
        raise DataError(str(error) if path in str(error) else f"{path}: {error}") from None


def rising_edges(path, vdd, stop=None):
    times, values = waveform(path)
    if stop is not None and times[-1] < stop:
        raise DataError(f"{path} ends at {times[-1] * 1e6:.3g} us, before {stop * 1e6:g} us")
    edges = measure.crossings(times, values, vdd / 2)
    return [edge for edge in edges if stop is None or edge <= stop]


def period_deviation(rising, start, stop):
    """Every single period in [start, stop] as (time of its end, deviation from their mean in percent)."""
    ends = measure.edges_between(rising, start, stop)
    spans = measure.periods(rising, start, stop)
    mean = sum(spans) / len(spans)
    return [(end, 100.0 * (span / mean - 1)) for end, span in zip(ends[1:], spans)]


def read_gm(path, view_mv=GM_VIEW_MV):
    """Differential input (mV) and Gm (uS) within view_mv, from four-column wrdata (sweep, gm, sweep, vid)."""
    points = []
    try:
        handle = open(path)
    except OSError as error:
        raise unreadable(path, error) from None
    with handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 4:
                raise DataError(f"{path}:{number}: expected four columns, got {len(words)}")
            try:
                sweep, gm_us, again, vid_mv = (float(word) for word in words)
            except ValueError:
                raise DataError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in (sweep, gm_us, vid_mv)):
                raise DataError(f"{path}:{number}: a value is not finite")
            if sweep != again:
                raise DataError(f"{path}:{number}: the two sweep columns differ")
            # select on the swept source, since vid_mv carries a few nV of rounding at the ends
            if abs(sweep) * 1e3 <= view_mv * (1 + 1e-9):
                points.append((vid_mv, gm_us))
    if len(points) < 3:
        raise DataError(f"{path} holds {len(points)} points within {view_mv:g} mV, fewer than three")
    return points


def trimmed_log(spec, corner):
    return os.path.join(spec, "trimmed", corner, "command.log")


def frequency_names(prefix="freq_mhz"):
    return [f"{prefix}_{loop.supply_label(vdd)}" for vdd in SUPPLIES]


def tempco_log(spec, temp):
    """The tempco run's log at temp, whose folder signoff names with or without a decimal."""
    paths = [os.path.join(spec, "tempco", f"tt_temp_{label}", "command.log") for label in (f"{temp:g}", f"{temp:.1f}")]
    return next((path for path in paths if os.path.exists(path)), paths[0])


# data of each figure

def freq_temperature_data(spec):
    parameters = os.path.join(spec, "model", "tt", "parameters.json")
    curves = {vdd: model_mhz(parameters, [(CENTRE_CODE, vdd, temp) for temp in TEMP_SWEEP]) for vdd in SUPPLIES}
    logs = [(CORNERS["tt"], trimmed_log(spec, "tt"))]
    logs += [(temp, tempco_log(spec, temp)) for temp in TEMPCO_TEMPS]
    points = {vdd: [] for vdd in SUPPLIES}
    codes = set()
    for temp, path in sorted(logs):
        values = bench_log(path, frequency_names() + ["code"], temp)
        codes.add(int(values["code"]))
        for vdd, name in zip(SUPPLIES, frequency_names()):
            points[vdd].append((temp, values[name]))
    if len(codes) != 1:
        raise DataError(f"the loop trimmed to codes {sorted(codes)} in {', '.join(path for _, path in logs)}")
    return {"temps": list(TEMP_SWEEP), "curves": curves, "points": points, "loop_code": codes.pop()}


def freq_supply_data(spec):
    rows = {}
    for corner, temp in CORNERS.items():
        values = bench_log(trimmed_log(spec, corner), frequency_names() + frequency_names("model_freq_mhz") + ["code"],
                           temp)
        rows[corner] = {"code": int(values["code"]),
                        "loop": [values[name] for name in frequency_names()],
                        "model": [values[name] for name in frequency_names("model_freq_mhz")]}
    return rows


def freq_code_data(spec):
    codes = list(range(LOWEST_CODE, HIGHEST_CODE + 1))
    rows = {}
    for corner, temp in CORNERS.items():
        folder = os.path.join(spec, "model", corner)
        trimmed = int(bench_log(os.path.join(folder, "command.log"), ["model_code"], temp)["model_code"])
        if trimmed not in codes:
            raise DataError(f"{os.path.join(folder, 'command.log')}: model_code {trimmed} is outside the trim range")
        rows[corner] = {"code": trimmed,
                        "curve": model_mhz(os.path.join(folder, "parameters.json"),
                                           [(code, 1.2, temp) for code in codes])}
    return {"codes": codes, "rows": rows}


def lock_ready_data(spec):
    folder = os.path.join(spec, "trimmed", "tt")
    vdd = CORNER_SUPPLY["tt"]
    clock = os.path.join(folder, "phased.txt")
    rising = rising_edges(clock, vdd, LOCK_VIEW)
    try:
        track = measure.frequency_track(rising)
    except measure.MeasurementError as error:
        raise DataError(f"{clock}: {error}") from None
    ready = os.path.join(folder, "phased_ready.txt")
    ready_times, ready_values = waveform(ready)
    if ready_times[-1] < LOCK_VIEW:
        raise DataError(f"{ready} ends at {ready_times[-1] * 1e6:.3g} us, before {LOCK_VIEW * 1e6:g} us")
    ready_points = [(time, value) for time, value in zip(ready_times, ready_values) if time <= LOCK_VIEW]
    lock_us = bench_log(trimmed_log(spec, "tt"), ["lock_us"], CORNERS["tt"])["lock_us"]
    return {"track": track, "ready": ready_points, "lock_at": loop.ENABLE + lock_us * 1e-6}


def ripple_data(spec):
    start, stop = LOCK_END, LOCK_END + RIPPLE_TIME
    rows = {}
    for corner, temp in CORNERS.items():
        clock = os.path.join(spec, "trimmed", corner, "phased.txt")
        ripple_pct = bench_log(trimmed_log(spec, corner), ["ripple_pp_pct"], temp)["ripple_pp_pct"]
        try:
            deviations = period_deviation(rising_edges(clock, CORNER_SUPPLY[corner], stop), start, stop)
        except measure.MeasurementError as error:
            raise DataError(f"{clock}: {error}") from None
        rows[corner] = {"ripple_pp_pct": ripple_pct, "deviations": deviations}
    return {"start": start, "stop": stop, "rows": rows}


def ota_gm_data(spec):
    rows = {}
    for corner in CORNERS:
        folder = os.path.join(spec, "ota_dc", corner)
        values = log_values(os.path.join(folder, "run.log"), ["offset_mv", "gm_dev_pct"])
        rows[corner] = {"points": read_gm(os.path.join(folder, "gm_vid.txt")), **values}
    return rows


# drawing

def canvas():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.grid(True, linewidth=0.3)
    return plt, figure, axis


def finish(plt, figure, axis, title, run, source, path):
    axis.set_title(title, fontsize=10)
    figure.text(0.01, 0.01, f"{run}. {source}.", fontsize=6, color="0.4", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def corner_colour(corner):
    return f"C{list(CORNERS).index(corner)}"


def draw_freq_temperature(data, run, path):
    plt, figure, axis = canvas()
    for index, vdd in enumerate(SUPPLIES):
        colour = f"C{index}"
        axis.plot(data["temps"], data["curves"][vdd], color=colour, linewidth=1,
                  label=f"model, {vdd:.2f} V")
        temps, values = zip(*data["points"][vdd])
        axis.plot(temps, values, "o", color=colour, markersize=4, label=f"loop, {vdd:.2f} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("frequency (MHz)")
    axis.legend(fontsize=7, ncol=2)
    source = f"Lines from {MODEL} at code {CENTRE_CODE}, points from {LOOP} at code {data['loop_code']}"
    finish(plt, figure, axis, "Locked frequency against temperature at tt", run, source, path)


def draw_freq_supply(data, run, path):
    plt, figure, axis = canvas()
    for corner, row in data.items():
        colour = corner_colour(corner)
        axis.plot(SUPPLIES, row["loop"], "o-", color=colour, linewidth=1, markersize=4,
                  label=f"{corner}, code {row['code']}")
        axis.plot(SUPPLIES, row["model"], "--", color=colour, linewidth=1)
    axis.set_xticks(SUPPLIES)
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.legend(fontsize=7, ncol=2)
    source = f"Solid lines from {LOOP}, dashed lines from {MODEL}, each at its corner's temperature"
    finish(plt, figure, axis, "Locked frequency against supply at the trimmed code", run, source, path)


def draw_freq_code(data, run, path):
    plt, figure, axis = canvas()
    target = TARGET_HZ / 1e6
    axis.axhspan(target * (1 - BAND_PCT / 100), target * (1 + BAND_PCT / 100), color="0.9",
                 label=f"{target:g} MHz within {BAND_PCT:g}%")
    for corner, row in data["rows"].items():
        colour = corner_colour(corner)
        axis.plot(data["codes"], row["curve"], color=colour, linewidth=1,
                  label=f"{corner}, {CORNERS[corner]:g} C")
        axis.plot(row["code"], row["curve"][data["codes"].index(row["code"])], "o", color=colour,
                  markersize=5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (MHz)")
    axis.legend(fontsize=7, ncol=2)
    source = f"Curves from {MODEL} at 1.2 V, dots at each corner's trimmed code"
    finish(plt, figure, axis, "Frequency against trim code", run, source, path)


def draw_lock_ready(data, run, path):
    plt, figure, axis = canvas()
    times, values = zip(*data["track"])
    lines = axis.plot([time * 1e6 for time in times], [value / 1e6 for value in values], color="C0",
                      linewidth=1, label="frequency, two-period mean")
    lines.append(axis.axvline(data["lock_at"] * 1e6, color="C3", linestyle="--", linewidth=1,
                              label=f"lock, {(data['lock_at'] - loop.ENABLE) * 1e6:.2f} us after RST_N"))
    lines.append(axis.axvline(loop.ENABLE * 1e6, color="0.5", linestyle=":", linewidth=1,
                              label="RST_N released"))
    axis.set_xlim(0, LOCK_VIEW * 1e6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("frequency (MHz)")
    ready_axis = axis.twinx()
    ready_times, ready_values = zip(*data["ready"])
    lines += ready_axis.plot([time * 1e6 for time in ready_times], ready_values, color="C2", linewidth=1,
                             label="READY")
    ready_axis.set_ylabel("READY (V)")
    # READY is scaled into the lower half to keep it clear of the frequency trace
    ready_axis.set_ylim(-0.1, CORNER_SUPPLY["tt"] * 2.5)
    axis.legend(handles=lines, fontsize=7, loc="center")
    finish(plt, figure, axis, "Lock and READY at tt, 1.2 V", run, f"Curves from {LOOP}", path)


def draw_ripple(data, run, path):
    plt, figure, axis = canvas()
    for corner, row in data["rows"].items():
        times, values = zip(*row["deviations"])
        axis.plot([time * 1e6 for time in times], values, color=corner_colour(corner), linewidth=0.8,
                  label=f"{corner}, {CORNER_SUPPLY[corner]:.2f} V, {row['ripple_pp_pct']:.3f}% p-p")
    axis.set_xlim(data["start"] * 1e6, data["stop"] * 1e6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("period deviation from mean (%)")
    axis.legend(fontsize=7, ncol=2)
    source = f"Periods from {LOOP}, each corner at its own supply and temperature"
    finish(plt, figure, axis, "Single-period deviation during the supply ripple burst", run, source, path)


def draw_ota_gm(data, run, path):
    plt, figure, axis = canvas()
    for corner, row in data.items():
        colour = corner_colour(corner)
        vids, gms = zip(*row["points"])
        axis.plot(vids, gms, color=colour, linewidth=1, label=f"{corner}, {row['gm_dev_pct']:.2f}% in window")
        for edge in (-FLAT_WINDOW_MV, FLAT_WINDOW_MV):
            axis.axvline(row["offset_mv"] + edge, color=colour, linestyle=":", linewidth=0.8)
    axis.set_xlim(-GM_VIEW_MV, GM_VIEW_MV)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("Gm (uS)")
    axis.legend(fontsize=7, ncol=2)
    source = (f"Curves from {AMPLIFIER}, dotted lines at {FLAT_WINDOW_MV:g} mV either side of balance, "
              "the flatness row's window")
    finish(plt, figure, axis, "Amplifier transconductance against differential input", run, source, path)


FIGURES = {
    "freq_temperature": (freq_temperature_data, draw_freq_temperature),
    "freq_supply": (freq_supply_data, draw_freq_supply),
    "freq_code": (freq_code_data, draw_freq_code),
    "lock_ready": (lock_ready_data, draw_lock_ready),
    "ripple": (ripple_data, draw_ripple),
    "ota_gm": (ota_gm_data, draw_ota_gm),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("spec", help="the spec folder of a signoff run")
    parser.add_argument("run", help="what the run was, printed on every figure")
    parser.add_argument("outdir")
    parser.add_argument("--only", nargs="+", metavar="NAME", help=f"any of {', '.join(FIGURES)}")
    args = parser.parse_args(argv)
    names = list(FIGURES)
    if args.only:
        wanted = [name.removesuffix(".png") for name in args.only]
        unknown = [name for name in wanted if name not in FIGURES]
        if unknown:
            parser.error(f"no figure {', '.join(unknown)}; figures: {', '.join(FIGURES)}")
        names = [name for name in FIGURES if name in wanted]

    # every input is read before the first figure is drawn
    try:
        data = {name: FIGURES[name][0](args.spec) for name in names}
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.outdir, exist_ok=True)
    for name in names:
        path = os.path.join(args.outdir, name + ".png")
        FIGURES[name][1](data[name], args.run, path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
