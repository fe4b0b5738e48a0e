"""CML D-latch, transparent while CK is low: data and hold pairs at the collector level,
the clock pair one VBE lower, one tail; Q/QN are the collector nodes (no followers)."""
from circuits import LATCH_PINS, latch

PINS = LATCH_PINS
KIT_CMOS = "sg13g2_dlhq_1"
BENCH = dict(kind="logic", ins={"D": "DN", "CK": "CKN"}, outs=[["Q", "QN"]])
LIBERTY = dict(kind="latch", ins={"D": "DN", "CK": "CKN"}, out=["Q", "QN"], open="fall")
RC_SAMPLE = True
REPORT = "slice"


def schematic(s, cell):
    latch(s, transparent_on="low")
