"""Supply, signal levels, limits and bench settings, as the benches read them. Each limit is
stated with its reason in docs/specification.md (Supply and levels, Corners and extraction);
tests/unit/t_spec_values.py (flow/spec.py check) fails when a value here differs from it."""
VEE = -2.7            # V, single negative supply, GND = 0
VBIAS = -1.57         # V, the ideal tail base bias of run.py's own corners (ecl_biasref gives it at typ)
VBIAS_TOL = 0.05      # V, the spread of ecl_biasref's VBIAS over the cells of one Liberty corner
# Corners: the kit's model sections (cornerHBT.lib, cornerRES.lib, cornerCAP.lib), the
# temperature (C) and VEE as a factor of VEE, and the corner whose rate floors apply.
# typ and wcs are sim/run.py's own (27 C, ngspice's default, ideal VBIAS); the others
# are run by sim/corners.py with VBIAS from an ecl_biasref instance. Liberty: typ, fast, slow.
CORNERS = {
    "typ":     ("hbt_typ", "res_typ", "cap_typ", 27.0, 1.00, "typ"),
    "wcs":     ("hbt_wcs", "res_wcs", "cap_wcs", 27.0, 1.00, "wcs"),
    "fast":    ("hbt_bcs", "res_bcs", "cap_bcs", -40.0, 1.00, "typ"),
    "slow":    ("hbt_wcs", "res_wcs", "cap_wcs", 125.0, 1.00, "wcs"),
    "fast_vl": ("hbt_bcs", "res_bcs", "cap_bcs", -40.0, 0.95, "typ"),   # headroom: cold, |VEE| low
    "fast_vh": ("hbt_bcs", "res_bcs", "cap_bcs", -40.0, 1.05, "typ"),
    "slow_vl": ("hbt_wcs", "res_wcs", "cap_wcs", 125.0, 0.95, "wcs"),
    "slow_vh": ("hbt_wcs", "res_wcs", "cap_wcs", 125.0, 1.05, "wcs"),   # VCE: hot, |VEE| high
    "typ_vl":  ("hbt_typ", "res_typ", "cap_typ", 27.0, 0.95, "typ"),
    "typ_vh":  ("hbt_typ", "res_typ", "cap_typ", 27.0, 1.05, "typ"),
}
VCE_LIMIT = 1.60      # V, npn13G2 BVceo target / model vce_max: every npn, every instant
# signal levels (single-ended; differential swing 2x): D/DN at the CML collector (Q/QN)
# level, CK/CKN one follower step lower, buffer inputs at the 50 ohm terminations
SWING_IN = 0.40       # V per side -> 800 mVp-p differential, as in "10Gbps Demultiplexer using SiGe HBT" (section III, Table 2)
D_CM = -0.20          # V, mid of 0 / -0.4 (CML collector level)
CK_CM = -1.08         # V, one VBE below D/DN (ecl_clkbuf output)
IN_CM = -0.20         # V, 0 / -0.4 at the 50 ohm terminations of the buffers
TERM_TOL = 0.04      # V, input swing with the 50 ohm source and termination
LEVEL_TOL = 0.10      # V, buffer output mid level vs the level the slices expect
MIN_INTERNAL_SWING = 0.30   # V differential p-p, divider "locked" needs at least this
SWING_50_MV = (340, 460)    # mVp-p differential across 2 x 50 ohm (docs/specification.md, Supply and levels)
LINE_OHM = 50.0       # ohm, the line an output driver drives from each output; a drive N
                      # (ecl_outbuf_N) drives N of them in parallel: LINE_OHM / N, the same swing
# bench settings
# ngspice options of every transient bench (the {{OPTIONS}} line of cells/*/tb_*.sp, and
# sim/liberty.py): gear integration, reltol 1e-4, and the KLU sparse solver, which gives
# the same waveforms as ngspice's default solver 1.6x (schematic, C-only) to 2.9x (an RC
# netlist of 1500 nodes) faster
SPICE_OPTIONS = ".option method=gear reltol=1e-4 klu"
# Every ngspice transient is bounded by a count of time points, never by seconds: it stops
# at SPICE_POINTS_PER_TSTEP per print step of its .tran plus SPICE_POINTS_FLOOR (ngspice's
# 'stop after'), and a bench that reaches it fails with that reason. The runs take 1 to 3
# points per print step (read from the waveforms of a full make of commit b2ab1c1: make sim,
# 209 runs; make sim-pex and the RC sample, 455; the Liberty's characterisation, 2043, at
# most 1.1).
SPICE_POINTS_PER_TSTEP = 20
SPICE_POINTS_FLOOR = 2000
F_LOGIC = 10e9        # Hz clock for the model comparison benches
N_LOGIC = 24          # clock cycles
SKIP_CYC = 2          # cycles before the state is defined by the data
TR_FRAC = 0.1         # input edge time as a fraction of the bit/clock period
TSTEP_PS = 0.5
N_DIVRATE = 40        # input cycles per divider rate trial
# Dividers (ecl_div2, ecl_div4): the maximum input frequency is read on a grid (every point
# from the lowest up must stay locked), never bisected. ecl_div4's first stage is an
# ecl_div2 loaded by two follower bases: the same floor.
DIV_GRID = (40.0, 200.0, 5.0)   # GHz: from, to, step (10 GHz: the model comparison)
DIV_MIN_GHZ = {"typ": 80.0, "wcs": 70.0}
RATE_DEMUX = 10e9
N_DEMUX_BITS = 36
DEMUX_STEPS_PER_BIT = 25   # largest time step, per bit period (50 gave eyes within 2 % and took 30 % longer)
SKIP_DEMUX = 3        # divided-clock periods before comparing
# DEMUX rate, as a lab measures it (sim/eye.py): PRBS7 in, every output sampled at its own
# eye centre; a rate passes when the divided clock is locked, every channel decodes every
# bit and its eye is at least EYE_MIN_MV high; the maximum is read on the grid its recipe
# states (cells/<cell>/recipe.py BENCH grid).
EYE_BITS = 24          # bits per channel compared after settling
EYE_SETTLE_BITS = 12   # input bits before the comparison starts
EYE_PHASES = (0.0, 0.5, 0.25, 0.75)   # data delays tried against the clock, in bit periods
EYE_MIN_MV = 40.0      # mV differential at the 50 ohm loads: 10 % of the stated 400 mVp-p
