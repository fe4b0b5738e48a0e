"""Bias tie-off: an rppd from VBIAS to VEE, for a row whose bias line has no reference. A
resistor, not a short: it keeps VBIAS and VEE two nets for LVS, and holds an unused rail
segment at VEE so any tail on it is off."""

PINS = "VBIAS GND VEE"
KIT_CMOS = "sg13g2_tielo"
RTIE = dict(w=0.5e-6, l=4.0e-6)  # ~2.2 kohm (microamps)
BENCH = dict(kind="tie", tol=0.05)
LIBERTY = dict(kind="supply", ins={}, out=None)


def schematic(s, cell):
    s.res("R1", "VBIAS", "VEE", RTIE)
    s.ptap("T1")
