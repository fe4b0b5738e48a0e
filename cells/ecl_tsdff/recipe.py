"""Tristage D flip-flop (the TS_DFF of "10Gbps Demultiplexer using SiGe HBT", section II.2, Fig. 4): three latches; samples D at the falling edge
of CK and shows it at the next rising edge."""
from circuits import LATCH_PINS, lat

PINS = LATCH_PINS
BENCH = dict(kind="logic", ins={"D": "DN", "CK": "CKN"}, outs=[["Q", "QN"]])
LIBERTY = dict(kind="ff", ins={"D": "DN", "CK": "CKN"}, out=["Q", "QN"], edge="rise", sample="fall")
REPORT = "slice"


def schematic(s, cell):
    lat(s, "XA", "hi", "D", "DN", "CK", "CKN", "A", "AN")   # open while CK high
    lat(s, "XB", "lo", "A", "AN", "CK", "CKN", "B", "BN")   # samples at the falling edge
    lat(s, "XC", "hi", "B", "BN", "CK", "CKN", "Q", "QN")   # re-times to the rising edge
