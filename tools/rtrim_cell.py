#!/usr/bin/env python3
"""Type out xschem/pqc_rtrim.cell, the trimmed resistor string and its tap tree.

The string has 31 identical rppd steps, one folded rppd bottom segment and an
rhigh segment at the ground end. Two ranks of single NMOS switches select
tap k = trim4..trim0 onto the tap port. Decoded trim2..trim0 pick one tap in
each group of eight and decoded trim4..trim3 pick the group. Run it from the
repository root, then `make build/xschem/pqc_rtrim.spice`.
"""
import sys

BITS = 5
TAPS = 1 << BITS

# string geometry (um), from runs of the kit's rppd and rhigh models at 27 C
WIDTH = "2u"
STEP_LENGTH = "15.64u"
BOTTOM_LENGTH = "108.15u"
BOTTOM_BENDS = 5
RHIGH_LENGTH = "12.23u"

# selector, four groups of eight taps
GROUP_BITS = 3
GROUP_SIZE = 1 << GROUP_BITS
GROUPS = TAPS // GROUP_SIZE
SWITCH_LENGTH = "0.25u"
TAP_SWITCH_WIDTH = "0.6u"
GROUP_SWITCH_WIDTH = "1.2u"

# wire loads
STRING_WIRE = "3f"
GROUP_WIRE = "2f"
TAP_WIRE = "20f"


def tap_net(k):
    return "top" if k == TAPS - 1 else f"t{k}"


def decoder(name, bits):
    """Static NOR decoder, line m is high when the bits equal m."""
    bits = list(bits)
    out = []
    for line in range(1 << len(bits)):
        inputs = [f"trimb{bit}" if (line >> index) & 1 else f"trim{bit}"
                  for index, bit in enumerate(bits)]
        upper = "vdd"
        for index, net in enumerate(inputs):
            lower = f"{name}{line}" if index == len(inputs) - 1 else f"{name}{line}_{index}"
            out.append(f"MP{name.upper()}{line}_{index} {lower} {net} {upper} vdd sg13_lv_pmos "
                       "w=0.5u l=0.13u ng=1 ; static, series stack drives only switch gates")
            upper = lower
        for index, net in enumerate(inputs):
            out.append(f"MN{name.upper()}{line}_{index} {name}{line} {net} vss vss sg13_lv_nmos "
                       "w=0.3u l=0.13u ng=1 ; static")
    return out


def lines():
    out = [".ports vdd vss top tap trim0 trim1 trim2 trim3 trim4", ""]

    out.append("* ground end, rhigh cancels the rppd temperature coefficient at code 15")
    out.append(f"RH1 h0 vss rhigh w={WIDTH} l={RHIGH_LENGTH} b=0 ; "
               "share set from the measured string TC with its heads")
    out.append(f"RB1 t0 h0 rppd w={WIDTH} l={BOTTOM_LENGTH} b={BOTTOM_BENDS} ; "
               "bottom section in one folded device of six legs, no tap inside, "
               "length sets 0.753 R_nom with rhigh")
    out.append(f"CWH0 h0 vss cparasitic c={STRING_WIRE} ; wire along the string")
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
                   "static, drives only decoder inputs")
        out.append(f"MIN{bit} trimb{bit} trim{bit} vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; "
                   "static, drives only decoder inputs")
    out.append("")

    out.append("* tap lines, NOR3 of trim2..trim0 or their complements")
    out += decoder("p", range(GROUP_BITS))
    out.append("")

    out.append("* group lines, NOR2 of trim4..trim3 or their complements")
    out += decoder("q", range(GROUP_BITS, BITS))
    out.append("")

    # only the selected switches sit with their gate at vdd, because each one
    # passes gate tunnelling current into the string that grows with vdd
    out.append("* tap switches")
    reason = ("no DC current, one in eight on, l=0.25u has the lowest on-resistance times length "
              "at 0.49 V and -40 C, w=0.6u with the group switch adds about 5% to R_tap "
              "at the trimmed codes and keeps the gate current small")
    for k in range(TAPS):
        out.append(f"MA{k} a{k // GROUP_SIZE} p{k % GROUP_SIZE} {tap_net(k)} vss sg13_lv_nmos "
                   f"w={TAP_SWITCH_WIDTH} l={SWITCH_LENGTH} ng=1 ; {reason}")
    for group in range(GROUPS):
        out.append(f"CWA{group} a{group} vss cparasitic c={GROUP_WIRE} ; group bus")
    out.append("")

    out.append("* group switches")
    reason = ("no DC current, one in four on, twice the tap switch width since four tap "
              "switches are on for each group switch")
    for group in range(GROUPS):
        out.append(f"MB{group} tap q{group} a{group} vss sg13_lv_nmos "
                   f"w={GROUP_SWITCH_WIDTH} l={SWITCH_LENGTH} ng=1 ; {reason}")
    out.append(f"CWS tap vss cparasitic c={TAP_WIRE} ; run to the amplifier")
    return out


def main(argv):
    path = argv[1] if len(argv) > 1 else "xschem/pqc_rtrim.cell"
    with open(path, "w") as handle:
        handle.write("\n".join(lines()) + "\n")


if __name__ == "__main__":
    main(sys.argv)
