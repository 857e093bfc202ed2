"""Model bench: block runs at the corner, the fitted parameters, the code 15 frequency and the jitter estimate."""
import json
import os
import sys

from . import blocks, loop
from .model import Model, ModelError, TRIM_TEMP, TRIM_VDD, tag
from .trim import CENTRE_CODE, TARGET_HZ

SUPPLIES = loop.SUPPLY_ENDS


def fit(folder, temp, corner_vdd, with_trim_point=True, noise=False):
    """Parameters of the model from block runs in folder at the corner's process.

    The detector runs at each supply at temp, and the ring at the corner's supply; with_trim_point adds
    both at 1.2 V and 27 C, where the trim code is chosen.
    """
    loop.spiceinit(folder)
    detector_at = [(vdd, temp) for vdd in SUPPLIES]
    ring_at = [(corner_vdd, temp)]
    if with_trim_point and temp != TRIM_TEMP:
        detector_at.append((TRIM_VDD, TRIM_TEMP))
        ring_at.append((TRIM_VDD, TRIM_TEMP))

    parameters = {"temps": list(blocks.TEMPS), "supplies": list(SUPPLIES)}
    reference = blocks.reference(folder, SUPPLIES)
    parameters["reference"] = {
        tag(vdd): [[[reference[(vdd, code, t)][which] for t in blocks.TEMPS] for which in (0, 1)]
                   for code in range(32)] for vdd in SUPPLIES}
    parameters["bias"] = nest(blocks.bias(folder, SUPPLIES))
    parameters["amplifier"] = nest(blocks.amplifier(folder, SUPPLIES))
    parameters["detector"] = {
        f"{tag(vdd)}@{t}": {"clock_hz": blocks.CLOCK_HZ, "settled": blocks.detector(folder, vdd, t)}
        for vdd, t in detector_at}
    parameters["vco"] = {f"{tag(vdd)}@{t}": blocks.vco(folder, vdd, t) for vdd, t in ring_at}
    parameters["filter_cap"] = blocks.filter_capacitance(folder, corner_vdd, temp)
    if noise:
        model = Model(parameters)
        code = model.trim_code()
        vctrl = model.frequency(code, corner_vdd, temp)[1]["vctrl_v"]
        parameters["noise"] = blocks.noise(folder, corner_vdd, temp, vctrl)
    return parameters


def nest(table):
    """{(vdd, temp): rows} as {vdd tag: {temp: rows}}."""
    nested = {}
    for (vdd, temp), rows in table.items():
        nested.setdefault(tag(vdd), {})[str(temp)] = [list(row) for row in rows]
    return nested


def print_terms(terms):
    for name, value in terms.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = os.path.join(os.environ["SIGNOFF_DIR"], "blocks")
    os.makedirs(folder, exist_ok=True)
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    parameters = fit(folder, temp, corner_vdd, noise=True)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "parameters.json"), "w") as handle:
        json.dump(parameters, handle)
    model = Model(parameters)

    code = model.trim_code()
    print(f"bench_temp_c = {temp:g}")
    print(f"model_code = {code}")
    frequency, terms = model.frequency(code, corner_vdd, temp)
    print_terms(terms)
    errors = []
    for vdd in SUPPLIES:
        at_supply, _ = model.frequency(code, vdd, temp)
        print(f"model_freq_mhz_{loop.supply_label(vdd)} = {at_supply / 1e6:.5f}")
        errors.append(abs(100 * (at_supply / TARGET_HZ - 1)))
    print(f"model_freq_error_pct = {max(errors):.4f}")

    centre, _ = model.frequency(CENTRE_CODE, corner_vdd, temp)
    print(f"freq_code15_mhz = {centre / 1e6:.5f}")

    # the string's tap noise in its flat band against 4kTR, so that a noiseless resistor model shows
    spectra = parameters["noise"]
    band = [k for k, f in enumerate(spectra["frequency"]) if 9e3 < f < 1.1e5]
    measured = sum(spectra["tap"][k] ** 2 for k in band) / len(band)
    r_tap = parameters["reference"][tag(corner_vdd)][CENTRE_CODE][0][blocks.TEMPS.index(temp)]
    expected = 4 * 1.380649e-23 * (temp + 273.15) * r_tap
    print(f"poly_noise_ratio = {measured / expected:.4f}")
    print(f"filter_cap_pf = {parameters['filter_cap'] * 1e12:.4g}")
    print(f"crossover_khz = {model.crossover_hz(corner_vdd, temp, frequency, terms['v_r_v']) / 1e3:.1f}")
    print("jitter: an estimate from .noise of the blocks through the model, not a transient measurement")
    print(f"jitter_pct = {model.jitter_pct(corner_vdd, temp):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, ModelError) as error:
        print(f"model bench failed: {error}")
        sys.exit(1)
