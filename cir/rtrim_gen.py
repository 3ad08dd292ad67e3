#!/usr/bin/env python3
"""Writes cir/rtrim.sp, the 6-bit binary rhigh trim array, one unit resistor an instance."""
from pathlib import Path

# fixed part, from RA down: (type, width, length, comment)
FIXED = [
    ("rppd", "0.5u", "50.455u", "rppd at +170 ppm/K, narrows the corner spread and the current's TC"),
    ("rppd", "0.5u", "50.455u", "minimum width, length matched to the 1 um strip with its heads"),
    ("rppd", "0.5u", "50.455u", ""),
    ("rppd", "0.5u", "50.455u", ""),
]
UNIT_L = "2.6u"
UNIT_NOTE = "unit R_u near 3.9 kOhm, 2.1 % of R at the typical code"
SWITCH = "w=6u l=0.5u ng=1"
SWITCH_NOTE = "Ron near 0.28 kOhm at 2.7 V of drive, under R_u/10"


def fixed_lines():
    lines = ["* fixed part"]
    nodes = ["ra"] + [f"r{k}" for k in range(1, len(FIXED))] + ["t6"]
    for k, (kind, width, length, note) in enumerate(FIXED):
        note = f"  $ {note}" if note else ""
        lines.append(f"XR0_{k} {nodes[k]} {nodes[k + 1]} vss {kind} w={width} l={length} b=0{note}")
    return lines


def bit_lines(bit):
    top = f"t{bit + 1}"
    bottom = "vss" if bit == 0 else f"t{bit}"
    chain = [top] + [f"u{bit}_{k}" for k in range(1, 2**bit)] + [bottom]
    lines = ["", f"* bit {bit}: {2**bit} unit{'s' if bit else ''}"]
    for k in range(2**bit):
        note = f"  $ {UNIT_NOTE}" if bit == 0 else ""
        lines.append(f"XRU{bit}_{k} {chain[k]} {chain[k + 1]} vss rhigh w=1u l={UNIT_L} b=0{note}")
    note = f"  $ {SWITCH_NOTE}" if bit == 0 else ""
    lines.append(f"XS{bit} {top} trimb{bit} {bottom} vss sg13_hv_nmos {SWITCH}{note}")
    return lines


def main():
    lines = [
        "* rtrim: 6-bit binary rhigh trim of the beta-multiplier resistor (written by cir/rtrim_gen.py)",
        ".subckt rtrim ra vss trimb0 trimb1 trimb2 trimb3 trimb4 trimb5",
        "",
    ]
    lines += fixed_lines()
    for bit in range(5, -1, -1):
        lines += bit_lines(bit)
    lines += ["", ".ends rtrim", ""]
    Path(__file__).with_name("rtrim.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
