#!/usr/bin/env python3
"""Writes cir/rdiv.sp, the buffered rhigh divider with its tap and feedback muxes."""
from pathlib import Path

UNIT_W = 1.0
UNIT_L = 66
TAIL_UNITS = 10
TAIL_W = 5.0

# The OTA sources the string current through its input imbalance, so its feedback input sits below
# VREF25. Its tail copies the core's current, which falls as the code rises, so the lag depends on
# the code where each mode is used. Means of rdiv_loop at tt, slow and fast: 15.3 mV at the code of
# nominal R, 28.0 mV in CHKHI at code 63, 9.2 mV in CHKLO at code 0. Each feedback node sits that
# fraction lower in the string.
LAG = {"normal": 15.28e-3 / 2.5, "chkhi": 27.96e-3 / 2.5, "chklo": 9.18e-3 / 2.5}

# feedback nodes and the 2.5 V tap, in units from VSS: CHKHI, normal, 2.5 V tap, top (CHKLO)
NODES = [
    ("fhi", 25 * (1 - LAG["chkhi"]) / 1.03),
    ("fnorm", 25 * (1 - LAG["normal"])),
    ("s25", 25.0),
    ("top", 25 * (1 - LAG["chklo"]) / 0.97),
]

# Whole units up to the lowest feedback node, short strips above. The layout joins the units on
# alternate ends, so the count must be odd and the CHKHI strip may take up to two units.
UNITS = int(NODES[0][1])
if UNITS % 2 == 0:
    UNITS -= 1


def strip(name, top, bottom, units, note=""):
    length = f"{UNIT_L * units:.2f}".rstrip("0").rstrip(".")
    note = f"  $ {note}" if note else ""
    return f"{name} {top} {bottom} vss rhigh w={UNIT_W:g}u l={length}u b=0{note}"


def string_lines():
    lines = ["* string, node sK sits K units above VSS"]
    below = [(f"s{UNITS}", float(UNITS))] + NODES[:-1]
    for (bottom, low), (top, high) in reversed(list(zip(below, NODES))):
        lines.append(strip(f"XR{top}", top, bottom, high - low, f"up to {high:.4f} units"))
    nodes = [f"s{k}" for k in range(UNITS, 0, -1)] + ["vss"]
    for k in range(UNITS):
        note = ""
        if k == 0:
            note = "the shortest 1 um unit that holds the 1.0 V tap within 0.5 % at 3 sigma of mismatch"
        lines.append(strip(f"XR{UNITS - k}", nodes[k], nodes[k + 1], 1.0, note))
    return lines


OTA = """
* bias copy from the core
XMBP1 pc   pb   vdd  vdd  sg13_hv_pmos w=4u l=4u ng=1     $ same size as the core diode, 0.5 uA at tt
XMBP2 pc   pb   vdd  vdd  sg13_hv_pmos w=4u l=4u ng=1     $ second copy, 1 uA into the mirror
XMBE  nb   encb pc   vdd  sg13_hv_pmos w=2u l=0.5u ng=1   $ enable switch
XMBD1 nb   nb   vss  vss  sg13_hv_nmos w=2u l=4u ng=1     $ mirror unit, long L for accuracy
XMBD2 nb   nb   vss  vss  sg13_hv_nmos w=2u l=4u ng=1     $ mirror unit
XMBK  nb   encb vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1   $ holds the mirror off when disabled

* tail
{tail}
XMTS  ts   enc  vss  vss  sg13_hv_nmos w=4u l=0.5u ng=1   $ opens the tail when disabled

* input pair, VREF25 on XM1 and the feedback node on XM2
XM1   d1   vref25 tail vss sg13_hv_nmos w=40u l=4u ng=4   $ 160 um2 for 0.8 mV sigma across the pair
XM2   top  fb   tail vss  sg13_hv_nmos w=40u l=4u ng=4    $ matched to XM1

* mirror load
XM3   d1   d1   vdd  vdd  sg13_hv_pmos w=40u l=4u ng=4    $ wide for a low saturation voltage, top reaches VDD - 0.35 V at slow
XM4   top  d1   vdd  vdd  sg13_hv_pmos w=40u l=4u ng=4    $ matched to XM3

* disable clamps
XMPU  d1   enc  vdd  vdd  sg13_hv_pmos w=1u l=0.5u ng=1   $ mirror gates to VDD
XMPD  top  encb vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1   $ string top low, so the string draws nothing
XMFD  fb   encb vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1   $ the PMOS mux opens near 0 V, so fb is held low here

* feedback mux: fhi in CHKHI, top in CHKLO, fnorm otherwise
XMFH  fb   chkhib fhi vdd sg13_hv_pmos w=1u l=0.5u ng=1   $ carries no current, only the gate of XM2
XMFL  fb   chklob top vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMFN1 fb   chkhi fn   vdd sg13_hv_pmos w=1u l=0.5u ng=1   $ two in series, on only with both checks low
XMFN2 fn   chklo fnorm vdd sg13_hv_pmos w=1u l=0.5u ng=1

* FB takes the top's swing through CFF above the pole of the strips and XM2's gate
XCFF  top  fb   cap_cmim w=26u l=26u                     $ about 1 pF

* tap mux, NMOS up to 1.5 V and PMOS from 1.8 V
XMS0  tap  lvl0  s10  vss  sg13_hv_nmos w=1u l=0.5u ng=1  $ 2 V of gate drive at slow
XMS1  tap  lvl1  s15  vss  sg13_hv_nmos w=2u l=0.5u ng=1  $ 1.5 V of gate drive and body effect, so twice as wide
XMS2  tap  lvlb2 s18  vdd  sg13_hv_pmos w=2u l=0.5u ng=1  $ lowest PMOS tap, twice as wide
XMS3  tap  lvlb3 s20  vdd  sg13_hv_pmos w=1u l=0.5u ng=1
XMS4  tap  lvlb4 s25  vdd  sg13_hv_pmos w=1u l=0.5u ng=1
"""


def tail_lines():
    lines = []
    for k in range(TAIL_UNITS):
        note = f"  $ {TAIL_UNITS * TAIL_W / 4:g} uA at tt, so the string's share of it, and with it the lag, stays small at code 63" if k == 0 else ""
        lines.append(f"XMT{k + 1}  tail nb   ts   vss  sg13_hv_nmos w={TAIL_W:g}u l=4u ng=1{note}")
    return "\n".join(lines)


PORTS = [
    ".subckt {name} vref25 tap enc encb chkhi chkhib chklo chklob pb lvl0 lvl1 lvl2 lvl3 lvl4",
    "+ lvlb0 lvlb1 lvlb2 lvlb3 lvlb4 vdd vss{extra}",
]


def netlist(name, extra=""):
    lines = PORTS[0].format(name=name), PORTS[1].format(extra=extra)
    body = string_lines() + OTA.format(tail=tail_lines()).split("\n")
    if extra:
        body = [line.replace("XM2   top  fb   tail", "XM2   top  g    tail") for line in body]
    return [*lines, "", *body, f".ends {name}", ""]


def main():
    root = Path(__file__).resolve().parent.parent
    title = "* rdiv: buffered rhigh divider, taps at 10, 15, 18, 20 and 25 units (written by cir/rdiv_gen.py)"
    (root / "cir/rdiv.sp").write_text("\n".join([title, "", *netlist("rdiv")]))

    # the same divider with XM2's gate on its own port, for the loop-gain bench
    title = "* rdiv_open: rdiv with the buffer's loop open at XM2's gate G (written by cir/rdiv_gen.py)"
    (root / "benches/rdiv_open.inc").write_text("\n".join([title, "", *netlist("rdiv_open", " fb g")]))


if __name__ == "__main__":
    main()
