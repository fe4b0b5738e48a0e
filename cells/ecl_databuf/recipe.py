"""Data input buffer: 50 ohm terminations to GND (a CML driver lands at 0 / -0.4 V), one CML
stage that re-amplifies to the slices' collector level; its tail a diode-connected npn and a
resistor to VEE (the cell has no VBIAS pin)."""
import levels as L
from circuits import RL, RTERM

PINS = "A AN Y YN GND VEE"
KIT_CMOS = "sg13g2_buf_1"
BENCH = dict(kind="buffer", out_mid=L.D_CM)
LIBERTY = dict(kind="buffer", ins={"A": "AN"}, out=["Y", "YN"], cm=L.IN_CM)
REPORT = "slice"
RTD = dict(w=2.0e-6, l=3.2e-6)     # tail resistor ~450 ohm: 0.9 V -> 2 mA


def schematic(s, cell):
    s.res("RA", "GND", "A", RTERM)     # 50 ohm to GND: a CML driver lands at 0 / -0.4 V
    s.res("RAN", "GND", "AN", RTERM)
    s.npn("Q1", "YN", "A", "E")
    s.npn("Q2", "Y", "AN", "E")
    s.npn("QT", "E", "E", "ED")
    s.res("RT", "ED", "VEE", RTD)
    s.res("RL1", "GND", "YN", RL)
    s.res("RL2", "GND", "Y", RL)
    s.ptap("T1")
