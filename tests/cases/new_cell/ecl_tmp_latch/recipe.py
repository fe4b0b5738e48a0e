"""A throw-away cell for tests/flow/t_new_cell.sh: the active-low latch with 300 ohm loads, a
preset of ecl_dlatch_lo. Added as a folder alone, it must build through DRC and LVS."""
from circuits import latch

BASE = "ecl_dlatch_lo"
KIT_CMOS = None
LIBERTY = None
RC_SAMPLE = False
REPORT = None


def schematic(s, cell):
    latch(s, transparent_on="low", rl=dict(w=2.0e-6, l=2.0e-6))
