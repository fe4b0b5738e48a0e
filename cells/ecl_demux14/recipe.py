"""1:4 DEMUX ("10Gbps Demultiplexer using SiGe HBT", section II.1, Fig. 1(c)), flattened to slices: a first 1:2 stage (ecl_msdff and
ecl_tsdff, as ecl_demux12) on CK/2, two 1:2 stages on CK/4, four ecl_outbuf. The divide chain:
ecl_div2 on CK, followers to the clock level (CKH = CK/2), a second ecl_div2 clocked on CKH's
falling edge (its CK on CKHN), followers (CKD = CK/4). The second stages thus sample the first
stage's outputs one bit period after they change (mid-window), not at the edge where they
change. Word of four input bits b0 (earliest) .. b3: the first stage gives O2 = b0, O1 = b1
(then b2, b3); CH1 = b0, CH2 = b1, CH3 = b2, CH4 = b3."""
from circuits import POWER, RF_CKD, clock_follower

PINS = "D DN CK CKN Q1 Q1N Q2 Q2N Q3 Q3N Q4 Q4N CKD CKDN VBIAS GND VEE"
LAYOUT = "composed"
# The pattern of "10Gbps Demultiplexer using SiGe HBT" (section III, Fig. 7), 110001..., gives CH1 100.., CH2 110.., CH3 010.., CH4 011.. at the
# channels' eye centres, word by word; the rate on a 10 Gb/s grid (a 1:4 run is four times
# the bits of a 1:2 on twice the devices).
BENCH = dict(kind="demux", order={"Q1": 0, "Q2": 1, "Q3": 2, "Q4": 3}, clock=["CKD", "CKDN", 4],
             grid=[10.0, 120.0, 10.0], fixed_phase=False,
             pattern=dict(check="words", bits=[1, 1, 0, 0, 0, 1], want={"Q1": "100", "Q2": "110", "Q3": "010", "Q4": "011"}))
# its rate is judged on the C-only extraction: the schematic and RC benches check its
# function at 10 Gb/s (one RC run of it takes two minutes)
SWEEP = dict(schematic=False, rc=False)
REPORT = "demux"


def schematic(s, cell):
    s.sub("XV1", "ecl_div2", dict(CK="CK", CKN="CKN", Q="H1", QN="H1N", **POWER))
    clock_follower(s, "1", "H1", "CKH", RF_CKD)
    clock_follower(s, "2", "H1N", "CKHN", RF_CKD)
    s.sub("XV2", "ecl_div2", dict(CK="CKHN", CKN="CKH", Q="H2", QN="H2N", **POWER))
    clock_follower(s, "3", "H2", "CKD", RF_CKD)
    clock_follower(s, "4", "H2N", "CKDN", RF_CKD)
    s.sub("XA1", "ecl_msdff", dict(D="D", DN="DN", CK="CKH", CKN="CKHN", Q="O1", QN="O1N", **POWER))
    s.sub("XA2", "ecl_tsdff", dict(D="D", DN="DN", CK="CKH", CKN="CKHN", Q="O2", QN="O2N", **POWER))
    # each second-stage flip-flop beside its output driver (the row follows this order)
    for ff, kind, d, k in (("XC2", "ecl_tsdff", "O2", "1"), ("XB2", "ecl_tsdff", "O1", "2"),
                           ("XC1", "ecl_msdff", "O2", "3"), ("XB1", "ecl_msdff", "O1", "4")):
        s.sub(ff, kind, dict(D=d, DN=d + "N", CK="CKD", CKN="CKDN", Q="P" + k, QN="P%sN" % k, **POWER))
        s.sub("XO" + k, "ecl_outbuf", dict(A="P" + k, AN="P%sN" % k, Y="Q" + k, YN="Q%sN" % k, **POWER))
    s.ptap("T1")
