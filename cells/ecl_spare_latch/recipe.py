"""Spare latch: the CML latch, flat, inputs tied so the state is defined and held: D = GND
(data high), DN = its own QN (low): Q high (GND), QN low (-0.4 V); the transparent-phase
clock transistor Q5 diode-connected (base = collector ED) takes the whole tail and puts ET
one VBE below ED, the level a real clock sets; the hold-phase clock transistor Q6 has its
base on VBIAS (~0.2 V below ET: off). Permanently transparent with D = 1."""
from circuits import RL, RT

PINS = "Q QN VBIAS GND VEE"
KIT_CMOS = "sg13g2_dlhq_1"
BENCH = dict(kind="spare", current_mA=2.0, tol=0.25)   # the latch tail alone
LIBERTY = dict(kind="const", ins={}, out=["Q", "QN"])


def schematic(s, cell):
    s.npn("Q1", "QN", "GND", "ED")
    s.npn("Q2", "Q", "QN", "ED")
    s.npn("Q3", "QN", "Q", "EH")
    s.npn("Q4", "Q", "QN", "EH")
    s.npn("Q5", "ED", "ED", "ET")
    s.npn("Q6", "EH", "VBIAS", "ET")
    s.npn("Q7", "ET", "VBIAS", "ETR")
    s.res("RT", "ETR", "VEE", RT)
    s.res("RL1", "GND", "QN", RL)
    s.res("RL2", "GND", "Q", RL)
    s.ptap("T1")
