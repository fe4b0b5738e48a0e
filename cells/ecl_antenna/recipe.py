"""Antenna diode on net A. dantenna is an n+ diffusion in the p substrate: its anode d0 IS
the substrate (the kit's LVS ties it to the p-well), its cathode d1 the protected net A. The
anode goes on the global substrate sub!, which this cell's own ptap1 ties to VEE (on VEE
directly the LVS would find the anode on a net the layout cannot draw)."""
from circuits import SUBNET

PINS = "A GND VEE"
KIT_CMOS = "sg13g2_antennanp"
BENCH = dict(kind="antenna", leak_A=1e-9)


def schematic(s, cell):
    s.dant("D1", SUBNET, "A")
    s.ptap("T1")
