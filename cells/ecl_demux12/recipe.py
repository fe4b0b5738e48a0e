"""1:2 DEMUX ("10Gbps Demultiplexer using SiGe HBT", section II.1, Fig. 1(a)): ecl_div2 halves the full-rate clock, two followers bring the
divided clock down to the clock level, ecl_msdff (CH1) and ecl_tsdff (CH2) take the data at
its rising edge, two ecl_outbuf drive 2 x 50 ohm. Composed from its slices."""
from circuits import POWER, RF_CKD, clock_follower

PINS = "D DN CK CKN Q1 Q1N Q2 Q2N CKD CKDN VBIAS GND VEE"
LAYOUT = "composed"
# The pattern of "10Gbps Demultiplexer using SiGe HBT" (section III, Fig. 6), 00111000..., gives CH1 011.., CH2 010..: CH1 takes the bit at the divided
# clock's rising edge, CH2 the bit before it; sampled 1.5 bit periods after that edge (the
# former rule, also the fixed-phase figure); the rate at eye centre on a 5 Gb/s grid.
BENCH = dict(kind="demux", order={"Q1": 1, "Q2": 0}, clock=["CKD", "CKDN", 2], grid=[10.0, 120.0, 5.0],
             fixed_phase=True, pattern=dict(check="sampled", bits=[0, 0, 1, 1, 1, 0], want=[[0, 0], [1, 0], [1, 1]]))
REPORT = "demux"


def schematic(s, cell):
    s.sub("XT", "ecl_div2", dict(CK="CK", CKN="CKN", Q="H", QN="HN", **POWER))
    # divided clock down one follower step to the clock level (one emitter-follower stage, as in "10Gbps Demultiplexer using SiGe HBT", section II.1)
    clock_follower(s, "1", "H", "CKD", RF_CKD)
    clock_follower(s, "2", "HN", "CKDN", RF_CKD)
    s.sub("XD1", "ecl_msdff", dict(D="D", DN="DN", CK="CKD", CKN="CKDN", Q="O1", QN="O1N", **POWER))
    s.sub("XD2", "ecl_tsdff", dict(D="D", DN="DN", CK="CKD", CKN="CKDN", Q="O2", QN="O2N", **POWER))
    # 50 ohm output drivers: CH1 = Q1/Q1N, CH2 = Q2/Q2N
    s.sub("XB1", "ecl_outbuf", dict(A="O1", AN="O1N", Y="Q1", YN="Q1N", **POWER))
    s.sub("XB2", "ecl_outbuf", dict(A="O2", AN="O2N", Y="Q2", YN="Q2N", **POWER))
    s.ptap("T1")
