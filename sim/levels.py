"""Supply, signal levels, limits and bench settings: the one place they are typed.
README.md (Supply and levels) states the same numbers; docs/levels.md says why."""
VEE = -2.7            # V, single negative supply, GND = 0
VBIAS = -1.57         # V, the ideal tail base bias of run.py's own corners (ecl_biasref gives it at typ)
VBIAS_TOL = 0.05      # V, the spread of ecl_biasref's VBIAS over the cells of one Liberty corner
# ecl_biasref is checked by what it is for: the current of a replica latch tail (npn13G2 Nx=1,
# base on VBIAS, RT rppd w=2 l=0.5 um to VEE, collector two VBE below GND where a latch tail's
# sits), not by a VBIAS level, which follows VEE by design. Window 2.0 mA +- 15 %: ecl_outbuf's
# tail is four of these (Nx=4, RT/4) and is held to 8 mA +- 15 % (OUTBUF_MA/OUTBUF_TOL), and
# its swing window 340..460 mVp-p (SWING_50_MV) is the same 400 mV +- 15 % of I x (RL || 50 ohm);
# a latch's swing 2 I RL (0.8 Vp-p at 2 mA) keeps the divider's 0.30 V (MIN_INTERNAL_SWING) with
# far more room. The window holds unloaded, with the base current of the tails a block hangs
# on VBIAS drawn from it, and after a start-up from a VEE ramp from 0 V.
TAIL_MA = 2.0         # replica latch tail on VBIAS
TAIL_TOL = 0.15
BIAS_LOAD_UA = 100.0  # a DEMUX: ~20 latch tails at 2 mA and four 8 mA output tails, 72 mA at beta ~700
                      # (npn13G2 at 2 mA: beta 490 at 27 C, ~870 at -40 C, ~280 at 125 C)
STARTUP_US = 1.0      # VEE ramp 0 V -> VEE in this time, then as long again at VEE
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
SWING_IN = 0.40       # V per side -> 800 mVp-p differential, as in the paper
D_CM = -0.20          # V, mid of 0 / -0.4 (CML collector level)
CK_CM = -1.08         # V, one VBE below D/DN (ecl_clkbuf output)
IN_CM = -0.20         # V, 0 / -0.4 at the 50 ohm terminations of the buffers
TERM_TOL = 0.04      # V, input swing with the 50 ohm source and termination
LEVEL_TOL = 0.10      # V, buffer output mid level vs the level the slices expect
MIN_INTERNAL_SWING = 0.30   # V differential p-p, divider "locked" needs at least this
SWING_50_MV = (340, 460)    # mVp-p differential across 2 x 50 ohm (stated 400 nominal in supply.md)
OUTBUF_MA = 8.0             # ecl_outbuf tail: 4 x the 2 mA latch tail
OUTBUF_TOL = 0.15
# bench settings
# ngspice options of every transient bench (the {{OPTIONS}} line of cells/*/tb_*.sp, and
# sim/liberty.py): gear integration, reltol 1e-4, and the KLU sparse solver, which gives
# the same waveforms as ngspice's default solver 1.6x (schematic, C-only) to 2.9x (an RC
# netlist of 1500 nodes) faster
SPICE_OPTIONS = ".option method=gear reltol=1e-4 klu"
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
# bit and its eye is at least EYE_MIN_MV high; the maximum is read on a grid.
# Gb/s: from, to, step. The 1:4 runs four times the bits of a 1:2 on twice the devices:
# its grid is coarser so that CI keeps within its hour.
DEMUX_GRID = {"ecl_demux12": (10.0, 120.0, 5.0), "ecl_demux14": (10.0, 120.0, 10.0)}
EYE_BITS = 24          # bits per channel compared after settling
EYE_SETTLE_BITS = 12   # input bits before the comparison starts
EYE_PHASES = (0.0, 0.5, 0.25, 0.75)   # data delays tried against the clock, in bit periods
EYE_MIN_MV = 40.0      # mV differential at the 50 ohm loads: 10 % of the stated 400 mVp-p
# companions
TAP_OHM = (150.0, 400.0)     # ptap1 0.78 x 0.78 um: 262.8 ohm in the kit model
# ecl_decap: C(GND, VEE) from an AC sweep against the drawn cap_cmim (w, l from the netlist
# under test, the kit's Cspec area and perimeter values): every point within DECAP_TOL
DECAP_SWEEP = (4, 1e6, 1e10)  # points per decade, from, to (Hz)
DECAP_TOL = 0.15
TIE_TOL = 0.05
SPARE_MA = 2.0               # the latch tail alone (no followers in the CML latch)
SPARE_TOL = 0.25
