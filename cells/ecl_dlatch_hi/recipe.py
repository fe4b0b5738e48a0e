"""CML D-latch, transparent while CK is high: ecl_dlatch_lo with its clock pair's bases
exchanged."""
from circuits import latch

BASE = "ecl_dlatch_lo"
LIBERTY = dict(kind="latch", ins={"D": "DN", "CK": "CKN"}, out=["Q", "QN"], open="rise")
RC_SAMPLE = False


def schematic(s, cell):
    latch(s, transparent_on="high")
