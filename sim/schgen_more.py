"""Composite, buffer, bias and companion cells for sim/schgen.py."""


def add(cells, g):
    Sch, RL, RT, RF, RREF = g.Sch, g.RL, g.RT, g.RF, g.RREF
    RTERM = dict(w=8.0e-6, l=1.27e-6)  # 50 ohm input termination (~50 ohm typ), 8 mA at -0.4 V
    RTD = dict(w=2.0e-6, l=3.2e-6)     # databuf tail resistor ~450 ohm: 0.9 V -> 2 mA
    NXO = 4                            # ecl_outbuf: 8 mA = 4 emitters x 2 mA (ICmax 3.5 mA each)
    RLO = dict(w=8.0e-6, l=1.27e-6)    # ecl_outbuf back-termination ~50 ohm, Imax 9.6 mA
    RTO = dict(w=8.0e-6, l=0.5e-6)     # ecl_outbuf tail degeneration ~25 ohm = RT / 4
    LP = g.LATCH_PINS
    DECAP_W, DECAP_L = g.DECAP_W, g.DECAP_L

    def lat(s, name, kind, d, dn, ck, ckn, q, qn):
        s.sub(name, "ecl_dlatch_" + kind,
              dict(D=d, DN=dn, CK=ck, CKN=ckn, Q=q, QN=qn, VBIAS="VBIAS", GND="GND", VEE="VEE"))

    # The DEMUX's divided-clock followers drive CKD/CKDN across the row on Metal3 (about
    # 65 fF each after extraction): three times the pull-down width, about 2.1 mA per
    # follower, well under npn13G2's 3.5 mA (Nx=1) and inside rppd's Imax. Extracted DEMUX:
    # 27.5 -> 38.4 Gb/s at typ.
    RF_CKD = dict(w=3 * RF["w"], l=RF["l"])

    def pulldown(s, tag, e, rf=RF):
        # emitter-follower pull-down: a diode-connected npn then a resistor to VEE. The
        # diode takes one VBE of the 1.6 V from the output to VEE, so a resistor of
        # l <= 4 um stays inside the rppd Imax (1.2 mA per um of width); no npn terminal
        # touches VEE.
        s.npn("QP" + tag, e, e, e + "D")
        s.res("RF" + tag, e + "D", "VEE", rf)

    def clock_follower(s, tag, b, e, rf=RF):
        # one emitter-follower step down from the CML (collector) level to the clock
        # level; collector on GND (a base at GND with the collector one VBE lower would
        # saturate), VCE = GND - (0 .. -0.4 V - VBE) <= 1.3 V
        s.npn("QL" + tag, "GND", b, e)
        pulldown(s, tag, e, rf)

    def msdff():
        s = Sch("ecl_msdff", LP)
        lat(s, "XM", "lo", "D", "DN", "CK", "CKN", "M", "MN")   # master open while CK low
        lat(s, "XS", "hi", "M", "MN", "CK", "CKN", "Q", "QN")   # slave open while CK high: rising edge
        return s

    def tsdff():
        s = Sch("ecl_tsdff", LP)
        lat(s, "XA", "hi", "D", "DN", "CK", "CKN", "A", "AN")   # open while CK high
        lat(s, "XB", "lo", "A", "AN", "CK", "CKN", "B", "BN")   # samples at the falling edge
        lat(s, "XC", "hi", "B", "BN", "CK", "CKN", "Q", "QN")   # re-times to the rising edge
        return s

    def div2():
        s = Sch("ecl_div2", "CK CKN Q QN VBIAS GND VEE".split())
        lat(s, "XM", "lo", "QN", "Q", "CK", "CKN", "M", "MN")   # slave QN fed back to master D
        lat(s, "XS", "hi", "M", "MN", "CK", "CKN", "Q", "QN")
        return s

    def demux12():
        s = Sch("ecl_demux12", "D DN CK CKN Q1 Q1N Q2 Q2N CKD CKDN VBIAS GND VEE".split())
        s.sub("XT", "ecl_div2", dict(CK="CK", CKN="CKN", Q="H", QN="HN", VBIAS="VBIAS", GND="GND", VEE="VEE"))
        # divided clock down one follower step to the clock level (paper: one EF stage)
        clock_follower(s, "1", "H", "CKD", RF_CKD)
        clock_follower(s, "2", "HN", "CKDN", RF_CKD)
        s.sub("XD1", "ecl_msdff", dict(D="D", DN="DN", CK="CKD", CKN="CKDN", Q="O1", QN="O1N",
                                       VBIAS="VBIAS", GND="GND", VEE="VEE"))
        s.sub("XD2", "ecl_tsdff", dict(D="D", DN="DN", CK="CKD", CKN="CKDN", Q="O2", QN="O2N",
                                       VBIAS="VBIAS", GND="GND", VEE="VEE"))
        # 50 ohm output drivers: CH1 = Q1/Q1N, CH2 = Q2/Q2N
        s.sub("XB1", "ecl_outbuf", dict(A="O1", AN="O1N", Y="Q1", YN="Q1N", VBIAS="VBIAS", GND="GND", VEE="VEE"))
        s.sub("XB2", "ecl_outbuf", dict(A="O2", AN="O2N", Y="Q2", YN="Q2N", VBIAS="VBIAS", GND="GND", VEE="VEE"))
        s.ptap("T1")
        return s

    def div4():
        # two toggle stages in cascade (paper: the divide chain of the 1:4 DEMUX). The first
        # stage's outputs H/HN sit at the collector level (0 / -0.4 V); the second stage's
        # clock pair wants one VBE lower: one emitter-follower step (as ecl_demux12's
        # divided clock), the pull-down of a clock follower (RF), driving two latches.
        s = Sch("ecl_div4", "CK CKN Q QN VBIAS GND VEE".split())
        s.sub("XD1", "ecl_div2", dict(CK="CK", CKN="CKN", Q="H", QN="HN", VBIAS="VBIAS", GND="GND", VEE="VEE"))
        clock_follower(s, "1", "H", "C2")
        clock_follower(s, "2", "HN", "C2N")
        s.sub("XD2", "ecl_div2", dict(CK="C2", CKN="C2N", Q="Q", QN="QN", VBIAS="VBIAS", GND="GND", VEE="VEE"))
        s.ptap("T1")
        return s

    def demux14():
        # 1:4 DEMUX (paper Fig. 1(c)), flattened to slices: a first 1:2 stage (ecl_msdff and
        # ecl_tsdff, as ecl_demux12) on CK/2, two 1:2 stages on CK/4, four ecl_outbuf. The
        # divide chain: ecl_div2 on CK, followers to the clock level (CKH = CK/2), a second
        # ecl_div2 clocked on CKH's falling edge (its CK on CKHN), followers (CKD = CK/4).
        # The second stages thus sample the first stage's outputs one bit period after
        # they change (mid-window), not at the edge where they change.
        # Word of four input bits b0 (earliest) .. b3: the first stage gives O2 = b0,
        # O1 = b1 (then b2, b3); CH1 = b0, CH2 = b1, CH3 = b2, CH4 = b3.
        s = Sch("ecl_demux14", "D DN CK CKN Q1 Q1N Q2 Q2N Q3 Q3N Q4 Q4N CKD CKDN VBIAS GND VEE".split())
        pw = dict(VBIAS="VBIAS", GND="GND", VEE="VEE")
        s.sub("XV1", "ecl_div2", dict(CK="CK", CKN="CKN", Q="H1", QN="H1N", **pw))
        clock_follower(s, "1", "H1", "CKH", RF_CKD)
        clock_follower(s, "2", "H1N", "CKHN", RF_CKD)
        s.sub("XV2", "ecl_div2", dict(CK="CKHN", CKN="CKH", Q="H2", QN="H2N", **pw))
        clock_follower(s, "3", "H2", "CKD", RF_CKD)
        clock_follower(s, "4", "H2N", "CKDN", RF_CKD)
        s.sub("XA1", "ecl_msdff", dict(D="D", DN="DN", CK="CKH", CKN="CKHN", Q="O1", QN="O1N", **pw))
        s.sub("XA2", "ecl_tsdff", dict(D="D", DN="DN", CK="CKH", CKN="CKHN", Q="O2", QN="O2N", **pw))
        # each second-stage flip-flop beside its output driver (the row follows this order)
        for ff, cell, d, k in (("XC2", "ecl_tsdff", "O2", "1"), ("XB2", "ecl_tsdff", "O1", "2"),
                               ("XC1", "ecl_msdff", "O2", "3"), ("XB1", "ecl_msdff", "O1", "4")):
            s.sub(ff, cell, dict(D=d, DN=d + "N", CK="CKD", CKN="CKDN", Q="P" + k, QN="P%sN" % k, **pw))
            s.sub("XO" + k, "ecl_outbuf", dict(A="P" + k, AN="P%sN" % k, Y="Q" + k, YN="Q%sN" % k, **pw))
        s.ptap("T1")
        return s

    def databuf():
        s = Sch("ecl_databuf", "A AN Y YN GND VEE".split())
        s.res("RA", "GND", "A", RTERM)     # 50 ohm to GND: a CML driver lands at 0 / -0.4 V
        s.res("RAN", "GND", "AN", RTERM)
        # one CML stage (re-amplifies to the slices' collector level, 0 / -0.4 V); tail =
        # diode-connected npn + resistor to VEE (the cell has no VBIAS pin)
        s.npn("Q1", "YN", "A", "E")
        s.npn("Q2", "Y", "AN", "E")
        s.npn("QT", "E", "E", "ED")
        s.res("RT", "ED", "VEE", RTD)
        s.res("RL1", "GND", "YN", RL)
        s.res("RL2", "GND", "Y", RL)
        s.ptap("T1")
        return s

    def clkbuf():
        s = Sch("ecl_clkbuf", "A AN Y YN GND VEE".split())
        s.res("RA", "GND", "A", RTERM)
        s.res("RAN", "GND", "AN", RTERM)
        # one follower step: 0 / -0.4 V at the terminations -> one VBE lower at Y/YN,
        # the level of the latches' clock pairs
        clock_follower(s, "1", "A", "Y")
        clock_follower(s, "2", "AN", "YN")
        s.ptap("T1")
        return s

    def outbuf():
        s = Sch("ecl_outbuf", "A AN Y YN VBIAS GND VEE".split())
        # CML 50 ohm driver: pair with 50 ohm back-termination loads to GND; inputs at the
        # collector level of a slice. The pair's common emitter is one VBE (diode QD)
        # above the tail collector, like the clock pair in a latch, so the tail VCE stays
        # that of a latch tail (~0.6 V) instead of -VBIAS (~1.6 V).
        s.npn("Q1", "YN", "A", "E", nx=NXO)
        s.npn("Q2", "Y", "AN", "E", nx=NXO)
        s.npn("QD", "E", "E", "ET", nx=NXO)
        s.npn("QT", "ET", "VBIAS", "ETR", nx=NXO)
        s.res("RT", "ETR", "VEE", RTO)
        s.res("RL1", "GND", "YN", RLO)
        s.res("RL2", "GND", "Y", RLO)
        s.ptap("T1")
        return s

    def biasref():
        # Tail bias referenced to VEE (docs/levels.md, "The tail bias reference"): every tail
        # (npn13G2, base on VBIAS, RT to VEE) carries (VBIAS - VEE - VBE) / RT, so VBIAS - VEE
        # is made a VBE plus a voltage that holds against VEE and temperature: the tail current
        # is that voltage over RT, and a latch's swing I x RL a ratio of rppd resistors.
        #   QV, the VBE: a shunt on VBIAS whose base B sits one VBE (plus REV's drop) above VEE;
        #   RBG from the regulated node R to B carries a CTAT current (RCT: B's VBE over a
        #   resistor) plus a PTAT one (RPT: QV's VBE at 1.6 mA over Nx=2, and REV's drop, less
        #   QP's at 0.2 mA over Nx=8), so R - B = RBG x (CTAT + PTAT) holds over temperature:
        #   R - VEE = VBE + a flat voltage; the resistors set it as ratios of rppd.
        #   RS1, RS2 feed R from GND (two resistors: 1.4 V at 2.3 mA is beyond one rppd of the
        #   rows' length at its Imax). That current follows VEE and its change lands in QV, which
        #   lifts R by the change times R's output resistance (about 110 ohm); RO, between R and
        #   QV's collector (VBIAS), drops the same change over the same resistance, so VBIAS - VEE
        #   holds (RO also takes up the replica tail's own Early effect).
        #   No start-up: with GND - VEE applied, RS1/RS2 pull R up until QV conducts; there is
        #   no state without current (the bench starts it from a VEE ramp from 0 V).
        s = Sch("ecl_biasref", "VBIAS GND VEE".split())
        s.npn("QV", "VBIAS", "B", "EV", nx=2)
        s.npn("QP", "B", "B", "EP", nx=8)
        s.res("RS1", "GND", "S", dict(w=2.5e-6, l=1.85e-6))     # 220 ohm, supply
        s.res("RS2", "S", "R", dict(w=2.5e-6, l=3.57e-6))       # 400 ohm, supply
        s.res("RO", "R", "VBIAS", dict(w=2e-6, l=0.63e-6))      # 117 ohm = QV's output resistance at R
        s.res("REV", "EV", "VEE", dict(w=8e-6, l=0.5e-6))       # 25 ohm
        s.res("RBG", "R", "B", dict(w=1.3e-6, l=2.74e-6))       # 600 ohm: the flat voltage
        s.res("RCT", "B", "VEE", dict(w=0.5e-6, l=3.48e-6))     # 1.93 kohm: CTAT
        s.res("RPT", "EP", "VEE", dict(w=0.5e-6, l=1.15e-6))    # 730 ohm: PTAT
        s.ptap("T1")
        return s

    def tap():
        s = Sch("ecl_tap", "GND VEE".split())
        s.ptap("T1")
        return s

    def decap():
        s = Sch("ecl_decap", "GND VEE".split())
        # top plate (TopMetal1, c0) on GND, bottom plate (Metal5, c1) on VEE; l (vertical)
        # as tall as the slice's via stacks allow (the generator says so if it is not),
        # w for a whole number of sites (29: the cap is centred on a Metal2 column) with the
        # plate Mn.f - Mn.e/2 from the side edges
        s.cmim("C1", "GND", "VEE", DECAP_W, DECAP_L)
        return s

    def fill(name="ecl_fill"):
        # no devices; the generator reads a filler's width from its name (ecl_fill4: 4 sites)
        return Sch(name, "GND VEE VBIAS".split())

    def tiebias():
        s = Sch("ecl_tiebias", "VBIAS GND VEE".split())
        # a resistor, not a short: keeps VBIAS and VEE two nets for LVS, and holds an
        # unused rail segment at VEE so any tail on it is off
        s.res("R1", "VBIAS", "VEE", g.RTIE)
        s.ptap("T1")
        return s

    def antenna():
        s = Sch("ecl_antenna", "A GND VEE".split())
        # dantenna is an n+ diffusion in the p substrate: its anode d0 IS the substrate
        # (the kit's LVS ties it to the p-well), its cathode d1 the protected net A. The
        # anode goes on the global substrate sub!, which this cell's own ptap1 ties to VEE
        # (on VEE directly the LVS would find the anode on a net the layout cannot draw).
        s.dant("D1", g.SUBNET, "A")
        s.ptap("T1")
        return s

    def spare():
        s = Sch("ecl_spare_latch", "Q QN VBIAS GND VEE".split())
        # the CML latch, flat, inputs tied so the state is defined and held:
        #   D = GND (data high), DN = its own QN (low): Q high (GND), QN low (-0.4 V);
        #   transparent-phase clock transistor Q5 diode-connected (base = collector ED):
        #   it takes the whole tail and puts ET one VBE below ED, the level a real
        #   clock sets; hold-phase clock transistor Q6 base on VBIAS (~0.2 V below ET:
        #   off). The latch is permanently transparent with D = 1.
        s.npn("Q1", "QN", "GND", "ED")
        s.npn("Q2", "Q", "QN", "ED")
        s.npn("Q3", "QN", "Q", "EH")
        s.npn("Q4", "Q", "QN", "EH")
        s.npn("Q5", "ED", "ED", "ET")
        s.npn("Q6", "EH", "VBIAS", "ET")
        s.npn("Q7", "ET", "VBIAS", "ETR")
        s.res("RT", "ETR", "VEE", RT)
        s.res("RL1", "GND", "QN", RL)
        s.res("RL2", "GND", "Q", RL)
        s.ptap("T1")
        return s

    # order matters: a cell's symbol must exist before a parent places it
    for n, f in [("ecl_msdff", msdff), ("ecl_tsdff", tsdff), ("ecl_div2", div2),
                 ("ecl_outbuf", outbuf), ("ecl_demux12", demux12), ("ecl_div4", div4), ("ecl_demux14", demux14), ("ecl_databuf", databuf), ("ecl_clkbuf", clkbuf),
                 ("ecl_biasref", biasref), ("ecl_tap", tap), ("ecl_decap", decap),
                 ("ecl_fill", fill), ("ecl_fill2", lambda: fill("ecl_fill2")),
                 ("ecl_fill4", lambda: fill("ecl_fill4")), ("ecl_fill8", lambda: fill("ecl_fill8")),
                 ("ecl_tiebias", tiebias), ("ecl_antenna", antenna),
                 ("ecl_spare_latch", spare)]:
        cells[n] = f
