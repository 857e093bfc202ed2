#!/usr/bin/env python3
"""Type out xschem/pqc_rtrim.cell, the trimmed resistor string and its tap tree.

The string has 31 identical rppd steps, a bottom section of longer rppd
segments and an rhigh segment at the ground end. A five-level binary tree of
transmission gates selects tap k = trim4..trim0 onto the tap port. Run it from
the repository root, then `make build/xschem/pqc_rtrim.spice`.
"""
import sys

BITS = 5
TAPS = 1 << BITS

# string geometry (um), from runs of the kit's rppd and rhigh models at 27 C
WIDTH = "2u"
STEP_LENGTH = "15.64u"
BOTTOM_SEGMENTS = 6
BOTTOM_LENGTH = "109.99u"
RHIGH_LENGTH = "12.12u"

# wire loads
STRING_WIRE = "3f"
TREE_WIRE = "1f"
TAP_WIRE = "20f"


def tap_net(k):
    return "top" if k == TAPS - 1 else f"t{k}"


def tree_net(level, index):
    return "tap" if level == BITS else f"s{level}_{index}"


def lines():
    out = [".ports vdd vss top tap trim0 trim1 trim2 trim3 trim4", ""]

    out.append("* ground end, rhigh cancels the rppd temperature coefficient at code 15")
    out.append(f"RH1 h0 vss rhigh w={WIDTH} l={RHIGH_LENGTH} b=0 ; "
               "share set from the measured string TC with its heads")
    previous = "h0"
    for index in range(1, BOTTOM_SEGMENTS + 1):
        node = "t0" if index == BOTTOM_SEGMENTS else f"h{index}"
        reason = "bottom section, same width as the steps"
        out.append(f"RB{index} {node} {previous} rppd w={WIDTH} l={BOTTOM_LENGTH} b=0 ; {reason}")
        previous = node
    for index in range(1, BOTTOM_SEGMENTS):
        out.append(f"CWH{index} h{index} vss cparasitic c={STRING_WIRE} ; wire along the string")
    out.append("")

    out.append("* trim steps")
    for k in range(1, TAPS):
        reason = "1.645% of R_nom, w=2u for step matching" if k == 1 else "identical step"
        out.append(f"RS{k} {tap_net(k)} {tap_net(k - 1)} rppd w={WIDTH} l={STEP_LENGTH} b=0 ; {reason}")
    for k in range(TAPS - 1):
        out.append(f"CWT{k} {tap_net(k)} vss cparasitic c={STRING_WIRE} ; wire along the string")
    out.append("")

    out.append("* complements")
    for bit in range(BITS):
        out.append(f"MIP{bit} trimb{bit} trim{bit} vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; "
                   "static, drives only switch gates")
        out.append(f"MIN{bit} trimb{bit} trim{bit} vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; "
                   "static, drives only switch gates")
    out.append("")

    out.append("* tap tree, level 0 at the string")
    for level in range(BITS):
        inputs = TAPS >> level
        for index in range(inputs):
            source = tap_net(index) if level == 0 else tree_net(level, index)
            target = tree_net(level + 1, index // 2)
            on, off = (f"trim{level}", f"trimb{level}") if index % 2 else (f"trimb{level}", f"trim{level}")
            reason = "carries no DC current, l=0.25u for leakage, w=1.2u keeps the tree well below R_tap"
            out.append(f"MTN{level}_{index} {target} {on} {source} vss sg13_lv_nmos "
                       f"w=1.2u l=0.25u ng=1 ; {reason}")
            out.append(f"MTP{level}_{index} {target} {off} {source} vdd sg13_lv_pmos "
                       f"w=1.2u l=0.25u ng=1 ; {reason}")
        for index in range(inputs // 2):
            net = tree_net(level + 1, index)
            load = TAP_WIRE if net == "tap" else TREE_WIRE
            reason = "run to the amplifier" if net == "tap" else "tree wiring"
            out.append(f"CWS{level + 1}_{index} {net} vss cparasitic c={load} ; {reason}")
    return out


def main(argv):
    path = argv[1] if len(argv) > 1 else "xschem/pqc_rtrim.cell"
    with open(path, "w") as handle:
        handle.write("\n".join(lines()) + "\n")


if __name__ == "__main__":
    main(sys.argv)
