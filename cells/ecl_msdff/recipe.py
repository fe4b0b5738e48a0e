"""Master-slave D flip-flop: master ecl_dlatch_lo, slave ecl_dlatch_hi; Q takes D at the
rising edge of CK."""
from circuits import LATCH_PINS, lat

PINS = LATCH_PINS
KIT_CMOS = "sg13g2_dfrbp_1"
BENCH = dict(kind="logic", ins={"D": "DN", "CK": "CKN"}, outs=[["Q", "QN"]])
LIBERTY = dict(kind="ff", ins={"D": "DN", "CK": "CKN"}, out=["Q", "QN"], edge="rise", sample="rise")
REPORT = "slice"


def schematic(s, cell):
    lat(s, "XM", "lo", "D", "DN", "CK", "CKN", "M", "MN")   # master open while CK low
    lat(s, "XS", "hi", "M", "MN", "CK", "CKN", "Q", "QN")   # slave open while CK high: rising edge
