"""CML 50 ohm output driver: a pair with 50 ohm back-termination loads to GND, inputs at the
collector level of a slice. The pair's common emitter is one VBE (diode QD) above the tail
collector, like the clock pair in a latch, so the tail VCE stays that of a latch tail
(~0.6 V) instead of -VBIAS (~1.6 V)."""
import levels as L
from circuits import RT

PINS = "A AN Y YN VBIAS GND VEE"
NX = 4                                     # 8 mA = 4 emitters x 2 mA (ICmax 3.5 mA each)
RLO = dict(w=8.0e-6, l=1.27e-6)            # back-termination ~50 ohm, Imax 9.6 mA
RTO = dict(w=4 * RT["w"], l=RT["l"])       # tail degeneration ~25 ohm = RT / 4
BENCH = dict(kind="driver", current_mA=4 * 2.0, tol=0.15)
LIBERTY = dict(kind="buffer", ins={"A": "AN"}, out=["Y", "YN"], cm=L.D_CM, load50=True)
RC_SAMPLE = True
REPORT = "slice"


def schematic(s, cell):
    s.npn("Q1", "YN", "A", "E", nx=NX)
    s.npn("Q2", "Y", "AN", "E", nx=NX)
    s.npn("QD", "E", "E", "ET", nx=NX)
    s.npn("QT", "ET", "VBIAS", "ETR", nx=NX)
    s.res("RT", "ETR", "VEE", RTO)
    s.res("RL1", "GND", "YN", RLO)
    s.res("RL2", "GND", "Y", RLO)
    s.ptap("T1")
