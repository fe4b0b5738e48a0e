"""Divide-by-4: two toggle stages in cascade (the divide chain of the 1:4 DEMUX of "10Gbps Demultiplexer using SiGe HBT", section II.2.3). The
first stage's outputs H/HN sit at the collector level (0 / -0.4 V); the second stage's clock
pair wants one VBE lower: one emitter-follower step (as ecl_demux12's divided clock), the
pull-down of a clock follower (RF), driving two latches. The inner stage has no pin to pin
its start state: it starts where the operating point leaves it (the bench finds the phase)."""
from circuits import POWER, clock_follower

PINS = "CK CKN Q QN VBIAS GND VEE"
LAYOUT = "composed"
BENCH = dict(kind="divider", ins={"CK": "CKN"}, outs=[["Q", "QN"]], ratio=4, start_at_pins=False)
# two state bits, which one Liberty ff group cannot state: Q/QN carry the CK->Q arcs (every
# second rising edge moves Q) and no function
LIBERTY = dict(kind="div", ins={"CK": "CKN"}, out=["Q", "QN"], edge="rise", ratio=4)
REPORT = "slice"


def schematic(s, cell):
    s.sub("XD1", "ecl_div2", dict(CK="CK", CKN="CKN", Q="H", QN="HN", **POWER))
    clock_follower(s, "1", "H", "C2")
    clock_follower(s, "2", "HN", "C2N")
    s.sub("XD2", "ecl_div2", dict(CK="C2", CKN="C2N", Q="Q", QN="QN", **POWER))
    s.ptap("T1")
