"""Clock input buffer: 50 ohm terminations to GND, one follower step from 0 / -0.4 V at the
terminations down to the latches' clock-pair level at Y/YN."""
import levels as L
from circuits import RTERM, clock_follower

PINS = "A AN Y YN GND VEE"
ROLE = "clock-buffer"   # the library cell a composed cell's follower pairs are timed as (flow/sta)
KIT_CMOS = "sg13g2_buf_1"
BENCH = dict(kind="buffer", out_mid=L.CK_CM)
LIBERTY = dict(kind="buffer", ins={"A": "AN"}, out=["Y", "YN"], cm=L.IN_CM)
RC_SAMPLE = True
REPORT = "slice"


def schematic(s, cell):
    s.res("RA", "GND", "A", RTERM)
    s.res("RAN", "GND", "AN", RTERM)
    clock_follower(s, "1", "A", "Y")
    clock_follower(s, "2", "AN", "YN")
    s.ptap("T1")
