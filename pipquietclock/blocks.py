"""Short block runs that the model is fitted from.

Each run drives one cell at fixed test conditions of its own and writes its
vectors with wrdata. No run reads another's results: the model combines them.
"""
import os
import subprocess

from . import measure

TEMPS = (-40.0, 27.0, 105.0)
TEST_CURRENT = 2.8e-6
BIAS_CURRENT = 1.0e-6
AMPLIFIER_BIAS = 1.0e-6

# string top and detector node of the mirror outputs, swept together since the two outputs are apart
BIAS_GRID = ((0.30, 0.25), (0.40, 0.30), (0.50, 0.35), (0.60, 0.40), (0.70, 0.45), (0.80, 0.50))

# amplifier output and common-mode grid; the input pair is read at two differential points
OUTPUT_GRID = (0.4, 0.6, 0.8)
COMMON_GRID = (0.25, 0.35, 0.45)
DIFFERENTIAL = 3e-3

VCO_POINTS = (0.5, 0.7)
VCO_STOP = 1.4e-6
VCO_FROM = 0.4e-6

# detector: a 16 MHz clock, two currents, vc tied below its settled value until enable
CLOCK_HZ = 16e6
DETECTOR_CURRENTS = (2.8e-6, 3.1e-6)
DETECTOR_START = 0.33
DETECTOR_ENABLE = 0.2e-6
DETECTOR_STOP = 2.6e-6
DETECTOR_FROM = 0.5e-6

# solver settings of the detector bench, which carried every corner through at this step limit
DETECTOR_OPTIONS = ".options gmin=1e-11 abstol=1e-10 cshunt=1e-16"
DETECTOR_STEP = 0.25e-9


class BlockError(RuntimeError):
    pass


def prologue(title, temp):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".temp {temp:g}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def simulate(folder, name, lines):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = os.path.join(folder, name + ".log")
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "aborted" in lowered:
            raise BlockError(f"{name}: {line.strip()}, see {log}")


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        handle = open(path)
    except OSError as error:
        raise BlockError(f"no table {path}") from error
    with handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(names):
                raise BlockError(f"{path}:{number}: expected {len(names)} columns, got {len(words)}")
            try:
                for name, word in zip(names, words):
                    columns[name].append(float(word))
            except ValueError as error:
                raise BlockError(f"{path}:{number}: not a number") from error
    if not names or not columns[names[0]]:
        raise BlockError(f"{path}: empty table")
    return columns


def temperature_sweep():
    return f"temp {TEMPS[0]:g} {TEMPS[-1]:g} {(TEMPS[-1] - TEMPS[0]) / (len(TEMPS) - 1):g}"


def transient_per_value(alter, values, tran, stem, vectors):
    """One transient for each value of a source, each written to STEM_INDEX.txt, reset between them."""
    steps = []
    for index, value in enumerate(values):
        if index:
            steps.append("reset")
        steps += [f"{alter} = {value:g}", tran, f"wrdata {stem}_{index}.txt {vectors}"]
    return steps


def code_levels(code, vdd):
    return [f"alter vt{bit} dc = {vdd if (code >> bit) & 1 else 0.0:g}" for bit in range(5)]


def reference(folder, supplies):
    """Tap and top resistance of pqc_rtrim at every code, supply and temperature.

    Returns {(vdd, code, temp): (r_tap, r_top)}.
    """
    lines = prologue("pqc_rtrim at every code", 27) + [
        "vsup vdd 0 1.2",
        f"itest 0 top {TEST_CURRENT:g}",
        *(f"vt{bit} d{bit} 0 0" for bit in range(5)),
        *(f"rt{bit} d{bit} trim{bit} 1k" for bit in range(5)),
        "x1 vdd 0 top tap trim0 trim1 trim2 trim3 trim4 pqc_rtrim",
        "cload tap 0 200f",
    ]
    steps = []
    for vdd in supplies:
        for code in range(32):
            steps += [f"alter vsup dc = {vdd:g}", *code_levels(code, vdd),
                      f"dc {temperature_sweep()}",
                      f"wrdata ref_{supply_tag(vdd)}_{code}.txt v(tap) v(top)"]
    simulate(folder, "block_reference", lines + control(steps))
    table = {}
    for vdd in supplies:
        for code in range(32):
            columns = read_table(os.path.join(folder, f"ref_{supply_tag(vdd)}_{code}.txt"))
            taps, tops = columns["v(tap)"], columns["v(top)"]
            if len(taps) != len(TEMPS):
                raise BlockError(f"reference at {vdd} V, code {code}: {len(taps)} temperatures")
            for temp, tap, top in zip(TEMPS, taps, tops):
                table[(vdd, code, temp)] = (tap / TEST_CURRENT, top / TEST_CURRENT)
    return table


def supply_tag(vdd):
    return f"{int(round(vdd * 100))}"


def bias(folder, supplies):
    """I_R against the string top and I_SC against the detector node, at each supply and temperature.

    Returns {(vdd, temp): [(v_top, i_r, v_c, i_sc), ...]}.
    """
    lines = prologue("pqc_bias mirror outputs", 27) + [
        "vsup vdd 0 1.2",
        "ven en 0 1.2",
        "venb enb 0 0",
        f"iib 0 ibias {BIAS_CURRENT:g}",
        "vir ir 0 0.4",
        "visc isc 0 0.35",
        "viota iota 0 0.6",
        "x1 vdd 0 en enb ibias ir isc iota vpre pqc_bias",
    ]
    steps = []
    for vdd in supplies:
        for index, (top, node) in enumerate(BIAS_GRID):
            steps += [f"alter vsup dc = {vdd:g}", f"alter ven dc = {vdd:g}", f"alter viota dc = {vdd - 0.6:g}",
                      f"alter vir dc = {top:g}", f"alter visc dc = {node:g}",
                      f"dc {temperature_sweep()}",
                      "let ir_a = vir#branch", "let isc_a = visc#branch",
                      f"wrdata bias_{supply_tag(vdd)}_{index}.txt ir_a isc_a"]
    simulate(folder, "block_bias", lines + control(steps))
    table = {}
    for vdd in supplies:
        for index, (top, node) in enumerate(BIAS_GRID):
            columns = read_table(os.path.join(folder, f"bias_{supply_tag(vdd)}_{index}.txt"))
            for temp, i_r, i_sc in zip(TEMPS, columns["ir_a"], columns["isc_a"]):
                if i_r < 1e-6 or i_sc < 1e-6:
                    raise BlockError(f"bias at {vdd} V, {temp} C: mirror output below 1 uA")
                table.setdefault((vdd, temp), []).append((top, i_r, node, i_sc))
    return table


def amplifier(folder, supplies):
    """Output current of pqc_ota at two differential inputs over its output and common-mode grid.

    Returns {(vdd, temp): [(v_cm, v_out, gm, v_balance), ...]}, v_balance the input that gives no current.
    """
    lines = prologue("pqc_ota output current", 27) + [
        "vsup vdd 0 1.2",
        "ven en 0 1.2",
        "venb enb 0 0",
        f"iib ib 0 {AMPLIFIER_BIAS:g}",
        "vinn inn 0 0.35",
        "vid inp inn 0",
        "vout out 0 0.6",
        "x1 vdd 0 en enb ib inp inn out pqc_ota",
    ]
    steps = ["option abstol=1e-13"]
    for vdd in supplies:
        for common in COMMON_GRID:
            for output in OUTPUT_GRID:
                tag = f"{supply_tag(vdd)}_{int(round(common * 100))}_{int(round(output * 100))}"
                steps += [f"alter vsup dc = {vdd:g}", f"alter ven dc = {vdd:g}",
                          f"alter vinn dc = {common:g}", f"alter vout dc = {output:g}",
                          f"dc vid {-DIFFERENTIAL:g} {DIFFERENTIAL:g} {2 * DIFFERENTIAL:g} {temperature_sweep()}",
                          "let iout = vout#branch", f"wrdata ota_{tag}.txt iout"]
    simulate(folder, "block_amplifier", lines + control(steps))
    table = {}
    for vdd in supplies:
        for common in COMMON_GRID:
            for output in OUTPUT_GRID:
                tag = f"{supply_tag(vdd)}_{int(round(common * 100))}_{int(round(output * 100))}"
                currents = read_table(os.path.join(folder, f"ota_{tag}.txt"))["iout"]
                if len(currents) != 2 * len(TEMPS):
                    raise BlockError(f"amplifier at {tag}: {len(currents)} points")
                for index, temp in enumerate(TEMPS):
                    low, high = currents[2 * index], currents[2 * index + 1]
                    gm = (high - low) / (2 * DIFFERENTIAL)
                    if abs(gm) < 1e-7:
                        raise BlockError(f"amplifier at {tag}, {temp} C: no transconductance")
                    balance = -DIFFERENTIAL - low / gm
                    table.setdefault((vdd, temp), []).append((common, output, abs(gm), balance))
    return table


def vco(folder, vdd, temp):
    """Frequency of pqc_vco at the two control voltages, with its mean supply current and rail."""
    condition = f"{supply_tag(vdd)}_{temp:g}"
    lines = prologue(f"pqc_vco at {vdd:g} V", temp) + [
        f"vsup vdd 0 {vdd:g}",
        f"ven en_src 0 pwl(0 0 20n 0 21n {vdd:g})",
        "ren en_src en 1k",
        f"vctrl vctrl 0 {VCO_POINTS[0]:g}",
        "x1 vdd 0 en vctrl ck pqc_vco",
        "xbuf vdd 0 ck out pqc_buf",
        "cload out 0 100f",
        ".options gmin=1e-11 abstol=1e-10",
    ]
    steps = transient_per_value("alter vctrl dc", VCO_POINTS, f"tran 0.1n {VCO_STOP:g} 0 0.25n",
                                f"vco_{condition}", "v(ck) v(x1.vr) i(vsup)")
    simulate(folder, f"block_vco_{condition}", lines + control(steps))
    points = []
    for index, level in enumerate(VCO_POINTS):
        columns = read_table(os.path.join(folder, f"vco_{condition}_{index}.txt"))
        times = columns["time"]
        rising = measure.crossings(times, columns["v(ck)"], vdd / 2)
        edges = [edge for edge in rising if edge >= VCO_FROM]
        if len(edges) < 5:
            raise BlockError(f"vco at {level} V: {len(edges)} clock edges after {VCO_FROM} s")
        frequency = (len(edges) - 1) / (edges[-1] - edges[0])
        current = -measure.mean_value(times, columns["i(vsup)"], edges[0], edges[-1])
        rail = measure.mean_value(times, columns["v(x1.vr)"], edges[0], edges[-1])
        points.append((level, frequency, current, rail))
    return points


def detector(folder, vdd, temp):
    """Settled mean of vc over a detector cycle at each test current, from the cycle-to-cycle map.

    vc starts below its settled value, so successive cycle means follow m' = alpha m + beta, and the
    settled mean beta / (1 - alpha) is read without waiting out the detector pole.
    """
    period = 1 / CLOCK_HZ
    edge = 1e-9
    condition = f"{supply_tag(vdd)}_{temp:g}"
    lines = prologue(f"pqc_scdet at {vdd:g} V", temp) + [
        f"vsup vdd 0 {vdd:g}",
        f"vck cks 0 pulse({vdd:g} 0 20n {edge:g} {edge:g} {period / 2 - edge:g} {period:g})",
        "rck cks ckd 1k",
        "xdrvp ck ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xdrvn ck ckd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        f"ven ens 0 pwl(0 0 {DETECTOR_ENABLE:g} 0 {DETECTOR_ENABLE + edge:g} {vdd:g})",
        "ren ens en 1k",
        f"venb enbs 0 pwl(0 {vdd:g} {DETECTOR_ENABLE:g} {vdd:g} {DETECTOR_ENABLE + edge:g} 0)",
        "renb enbs enb 1k",
        f"vvref vrefs 0 {DETECTOR_START:g}",
        "rvref vrefs vref 1k",
        f"isc 0 vc {DETECTOR_CURRENTS[0]:g}",
        "x1 vdd 0 en enb ck vc vref ph1 ph2 pqc_scdet",
        "cload vc 0 200f",
        "x2 vdd 0 en enb vctrl vpre ph1 ph2 pqc_filter",
        "vpre vpres 0 0.52",
        "rpre vpres vpre 20k",
        "vhold vholds 0 0.52",
        "rhold vholds vctrl 290meg",
        DETECTOR_OPTIONS,
    ]
    steps = transient_per_value("alter isc dc", DETECTOR_CURRENTS,
                                f"tran 0.1n {DETECTOR_STOP:g} 0 {DETECTOR_STEP:g}", f"det_{condition}",
                                "v(vc) v(ph1)")
    simulate(folder, f"block_detector_{condition}", lines + control(steps))
    settled = []
    for index, current in enumerate(DETECTOR_CURRENTS):
        columns = read_table(os.path.join(folder, f"det_{condition}_{index}.txt"))
        times = columns["time"]
        if times[-1] < DETECTOR_STOP * 0.999:
            raise BlockError(f"detector at {current:g} A stopped at {times[-1]:g} s")
        starts = [time for time in measure.crossings(times, columns["v(ph1)"], vdd / 2) if time >= DETECTOR_FROM]
        means = [measure.mean_value(times, columns["v(vc)"], first, second)
                 for first, second in zip(starts, starts[1:])]
        settled.append((current, fixed_point(means)))
    return settled


def fixed_point(means):
    """Fixed point of the least-squares line through successive pairs of cycle means."""
    if len(means) < 6:
        raise BlockError(f"detector: {len(means)} whole cycles, too few to fit")
    xs, ys = means[:-1], means[1:]
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise BlockError("detector: the cycle means did not move, so the map can't be fitted")
    alpha = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    beta = mean_y - alpha * mean_x
    if not 0 < alpha < 1:
        raise BlockError(f"detector: cycle map slope {alpha:.4f} is not a settling one")
    return beta / (1 - alpha)


NOISE_SWEEP = "dec 10 10k 100meg"


def noise_deck(folder, name, title, temp, elements, output, source):
    lines = prologue(title, temp) + [*elements, ".options sparse"]
    steps = [f"noise {output} {source} {NOISE_SWEEP}", "setplot noise1",
             f"wrdata {name}.txt inoise_spectrum onoise_spectrum"]
    simulate(folder, name, lines + control(steps))
    columns = read_table(os.path.join(folder, name + ".txt"))
    return columns["frequency"], columns["inoise_spectrum"], columns["onoise_spectrum"]


def noise(folder, vdd, temp, vctrl):
    """Noise spectra of the blocks, in V or A per root hertz on one frequency grid.

    The ring's voltage-to-current path is read at the mirror gate and referred to vctrl. KLU is
    replaced by the sparse solver, since it breaks .noise.
    """
    supply = [f"vsup vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", "venb enb 0 0"]
    spectra = {}

    frequency, ring, _ = noise_deck(folder, "noise_vco", "pqc_vco voltage-to-current noise", temp, [
        *supply, f"vctrl vctrl 0 {vctrl:g} ac 1", "x1 vdd 0 en vctrl ck pqc_vco"], "v(x1.gp)", "vctrl")
    spectra["frequency"] = frequency
    spectra["vco_in"] = ring

    _, _, tap = noise_deck(folder, "noise_reference", "pqc_rtrim tap noise at code 15", temp, [
        f"vsup vdd 0 {vdd:g}", f"itest 0 top {TEST_CURRENT:g} ac 1",
        *(f"vt{bit} trim{bit} 0 {vdd if (15 >> bit) & 1 else 0:g}" for bit in range(5)),
        "x1 vdd 0 top tap trim0 trim1 trim2 trim3 trim4 pqc_rtrim", "cload tap 0 200f"], "v(tap)", "itest")
    spectra["tap"] = tap

    _, amplifier_in, _ = noise_deck(folder, "noise_amplifier", "pqc_ota input noise", temp, [
        *supply, f"iib ib 0 {AMPLIFIER_BIAS:g}", "vinn inn 0 0.35", "vid inp inn 0 ac 1",
        f"vout out 0 {vctrl:g}", "hout hout 0 vout 1e6", "x1 vdd 0 en enb ib inp inn out pqc_ota"],
        "v(hout)", "vid")
    spectra["amplifier_in"] = amplifier_in

    _, _, ratio = noise_deck(folder, "noise_bias", "pqc_bias output difference noise", temp, [
        *supply, f"iib 0 ibias {BIAS_CURRENT:g} ac 1", "vir ir 0 0.45", "visc isc 0 0.35",
        f"viota iota 0 {vdd - 0.6:g}", "hr hr 0 vir 1e6", "hsc hsc 0 visc 1e6",
        "x1 vdd 0 en enb ibias ir isc iota vpre pqc_bias"], "v(hsc,hr)", "iib")
    spectra["difference"] = [value * 1e-6 for value in ratio]
    for name, values in spectra.items():
        if len(values) != len(frequency):
            raise BlockError(f"noise spectrum {name} has {len(values)} points against {len(frequency)}")
    return spectra


def filter_capacitance(folder, vdd, temp):
    """Capacitance at the filter output at 100 kHz with both switch phases on, C_I + C_z + C_2."""
    lines = prologue("pqc_filter capacitance", temp) + [
        f"vsup vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", "venb enb 0 0",
        f"vph1 ph1 0 {vdd:g}", f"vph2 ph2 0 {vdd:g}", "vpre vpre 0 0.52",
        "iin 0 out dc 0 ac 1", "rdc out vpre 1g",
        "x1 vdd 0 en enb out vpre ph1 ph2 pqc_filter"]
    steps = ["ac lin 1 100k 100k", "let cap = imag(1 / v(out)) / (2 * pi * 1e5)", "wrdata filter_cap.txt cap"]
    simulate(folder, "block_filter", lines + control(steps))
    values = read_table(os.path.join(folder, "filter_cap.txt"))["cap"]
    if not values or not 1e-12 < values[0] < 1e-10:
        raise BlockError(f"filter capacitance {values} is not a loop filter's")
    return values[0]
