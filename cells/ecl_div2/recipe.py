"""Master-slave toggle divider (the MS_TFF of "10Gbps Demultiplexer using SiGe HBT", section II.2.3, Fig. 5): the slave's QN fed back to the master's
D; Q toggles at each rising edge of CK. Its start state is pinned at its own pins (Q low),
as the model starts."""
from circuits import lat

PINS = "CK CKN Q QN VBIAS GND VEE"
BENCH = dict(kind="divider", ins={"CK": "CKN"}, outs=[["Q", "QN"]], ratio=2, start_at_pins=True)
LIBERTY = dict(kind="div", ins={"CK": "CKN"}, out=["Q", "QN"], edge="rise")
RC_SAMPLE = True
REPORT = "slice"


def schematic(s, cell):
    lat(s, "XM", "lo", "QN", "Q", "CK", "CKN", "M", "MN")   # slave QN fed back to master D
    lat(s, "XS", "hi", "M", "MN", "CK", "CKN", "Q", "QN")
