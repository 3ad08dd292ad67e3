#!/usr/bin/env python3
"""Writes cir/rtrim.sp, the 6-bit binary rhigh trim array, one unit resistor an instance."""
from pathlib import Path

HEAD = """\
* rtrim: 6-bit binary rhigh trim of the beta-multiplier resistor (written by cir/rtrim_gen.py)
.subckt rtrim ra vss trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 lvlb1

* fixed part
XR0P ra r0 vss rppd w=0.5u l=100u b=0            $ 51 kOhm at +170 ppm/K, lowers the current's TC
XR0H r0 r1 vss rhigh w=1u l=40u b=0              $ 60 kOhm, sets code 0 near 0.6 of nominal R

* 1.5 V window shift
XR15 r1 t6 vss rhigh w=1u l=26u b=0              $ 39 kOhm, in only for 1.5 V, whose stack trims weakly
XS15 r1 lvlb1 t6 vss sg13_hv_nmos w=2u l=0.5u ng=1  $ shorts the segment at every other level
"""


def bit_lines(bit):
    top = f"t{bit + 1}"
    bottom = "vss" if bit == 0 else f"t{bit}"
    chain = [top] + [f"u{bit}_{k}" for k in range(1, 2**bit)] + [bottom]
    lines = ["", f"* bit {bit}: {2**bit} unit{'s' if bit else ''}"]
    for k in range(2**bit):
        note = "  $ unit R_u = 3.26 kOhm, 1.6 % of nominal R" if bit == 0 else ""
        lines.append(f"XRU{bit}_{k} {chain[k]} {chain[k + 1]} vss rhigh w=1u l=2.1u b=0{note}")
    note = "  $ Ron near 0.28 kOhm at 2.7 V of drive, under R_u/10" if bit == 0 else ""
    lines.append(f"XS{bit} {top} trimb{bit} {bottom} vss sg13_hv_nmos w=6u l=0.5u ng=1{note}")
    return lines


def main():
    lines = HEAD.rstrip("\n").split("\n")
    for bit in range(5, -1, -1):
        lines += bit_lines(bit)
    lines += ["", "Cwr1 r1 vss 2f", ".ends rtrim", ""]
    Path(__file__).with_name("rtrim.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
