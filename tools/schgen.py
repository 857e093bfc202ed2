#!/usr/bin/env python3
"""Type out an xschem schematic from a device list.

Each leaf cell is kept as a short device list in xschem/NAME.cell and typed out
here into xschem/NAME.sch, which is what xschem netlists. Nets are joined by
lab_pin labels at every device pin, and the reason for each size is placed as
text beside its device.
"""
import os
import re
import sys

SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["D", "G", "S", "B"]),
    "rppd": ("sg13g2_pr/rppd.sym", ["P", "M"]),
    "rhigh": ("sg13g2_pr/rhigh.sym", ["P", "M"]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", ["c0", "c1"]),
}

MOS_FORMAT = ("@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m "
              "as=@as ad=@ad ps=@ps pd=@pd")

# diffusion lengths of the kit's pre-layout estimate (end and shared)
END_DIFFUSION = 0.34
SHARED_DIFFUSION = 0.38
MIN_WIDTH = 0.15


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"bad value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def pin_offsets(symbol_path):
    offsets = {}
    with open(symbol_path) as handle:
        for line in handle:
            match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
            if match:
                x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
                offsets[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return offsets


def junctions(width_um, fingers):
    """Source and drain areas (um2) and perimeters (um), outer diffusion as source."""
    finger = max(width_um / fingers, MIN_WIDTH)
    if fingers % 2:
        area = finger * (END_DIFFUSION + (fingers - 1) / 2 * SHARED_DIFFUSION)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END_DIFFUSION
                         + (fingers - 1) / 2 * SHARED_DIFFUSION)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * END_DIFFUSION + max(0, (fingers - 2) / 2) * SHARED_DIFFUSION)
    drain_area = finger * SHARED_DIFFUSION / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * END_DIFFUSION
                            + max(fingers - 2, 0) / 2 * SHARED_DIFFUSION)
    drain_perimeter = (finger + SHARED_DIFFUSION) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def parse(path):
    ports, devices = [], []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line, _, comment = raw.partition(";")
            line, comment = line.strip(), comment.strip()
            if not line or line.startswith("*") or line.startswith("#"):
                continue
            words = line.split()
            if words[0] == ".ports":
                ports = words[1:]
                continue
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words if "=" not in w]
            name, model = plain[0], plain[-1]
            if model not in SYMBOLS:
                raise SystemExit(f"{path}:{number}: unknown model {model}")
            nets = plain[1:-1]
            if len(nets) != len(SYMBOLS[model][1]):
                raise SystemExit(f"{path}:{number}: {name} needs {len(SYMBOLS[model][1])} nets")
            devices.append((name, model, nets, params, comment))
    if not ports:
        raise SystemExit(f"{path}: no .ports line")
    return ports, devices


def attributes(name, model, params):
    if model.startswith("sg13_lv"):
        width, fingers = value(params["w"]) * 1e6, int(params.get("ng", "1"))
        src_a, drn_a, src_p, drn_p = junctions(width, fingers)
        return (f'name={name} model={model} spiceprefix=X w={params["w"]} l={params["l"]} '
                f'ng={fingers} m=1 as={src_a:.4g}p ad={drn_a:.4g}p ps={src_p:.4g}u '
                f'pd={drn_p:.4g}u format="{MOS_FORMAT}"')
    if model in ("rppd", "rhigh"):
        return (f'name={name} model={model} spiceprefix=X w={params["w"]} l={params["l"]} '
                f'b={params.get("b", "0")} m=1 body={params.get("body", "vss")}')
    if model == "cap_cmim":
        return f'name={name} model=cap_cmim spiceprefix=X w={params["w"]} l={params["l"]} m=1'
    return f'name={name} model=cparasitic spiceprefix=X C={params["c"]}'


def generate(cell_path, sch_path, symbol_root):
    ports, devices = parse(cell_path)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    label = 0
    per_column = 8
    for index, (name, model, nets, params, comment) in enumerate(devices):
        x = (index // per_column) * 700
        y = (index % per_column) * 160
        symbol, pins = SYMBOLS[model]
        offsets = pin_offsets(os.path.join(symbol_root, symbol))
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(name, model, params)}}}")
        for pin, net in zip(pins, nets):
            dx, dy = offsets[pin]
            label += 1
            flip = 1 if dx > 0 or dx == 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx:g} {y + dy:g} 0 {flip} {{name=l{label} lab={net}}}")
        if comment:
            text = comment.replace("{", "(").replace("}", ")")
            lines.append(f"T {{{text}}} {x + 60} {y - 10} 0 0 0.2 0.2 {{}}")
    with open(sch_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    symbol_root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "xschem")
    for cell_path in argv:
        generate(cell_path, cell_path[:-len(".cell")] + ".sch", symbol_root)


if __name__ == "__main__":
    main(sys.argv[1:])
