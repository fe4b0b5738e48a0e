* tests/cases/pex: the active-low latch as flow/pex_netlist.py wrote it, with one damage written into this copy: the tail
* npn XPEX5's emitter cut from RT (XPEX4) and left on a stub pex_99 that only has capacitance.
* post-layout netlist, klayout-pex 2.5D --mode CC (couplings and substrate caps,
* no wire resistance), from the latch's GDS; written by flow/pex_netlist.py
* pins in the schematic's order; .GLOBAL nets as in the schematic
.subckt ecl_dlatch_lo D DN CK CKN Q QN VBIAS GND VEE
XPEX1 VEE sub! ptap1
XPEX2 Q GND sub! rppd w=2e-06 l=1.27e-06 ps=0 b=0 m=1
XPEX3 QN GND sub! rppd w=2e-06 l=1.27e-06 ps=0 b=0 m=1
XPEX4 VEE pex_7 sub! rppd w=2e-06 l=5e-07 ps=0 b=0 m=1
XPEX5 pex_10 VBIAS pex_99 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
XPEX6 pex_12 CK pex_10 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
XPEX7 QN D pex_11 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
XPEX8 pex_11 CKN pex_10 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
XPEX9 Q DN pex_11 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
XPEX10 Q QN pex_12 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
XPEX11 QN Q pex_12 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
Cext_1 pex_10 pex_11 0.711092f
Cext_2 pex_10 pex_12 1.58674f
Cext_3 pex_10 pex_7 0.133994f
Cext_4 pex_10 CK 0.118651f
Cext_5 pex_10 CKN 0.118651f
Cext_6 pex_10 D 0.000213611f
Cext_7 pex_10 GND 0.0209703f
Cext_8 pex_10 Q 2.9951f
Cext_9 pex_10 QN 0.117154f
Cext_10 pex_10 sub! 0.364012f
Cext_11 pex_10 VBIAS 0.0119747f
Cext_12 pex_10 VEE 0.000451055f
Cext_13 pex_10 sub! 1.85472f
Cext_14 pex_11 pex_12 0.013271f
Cext_15 pex_11 pex_7 0.027246f
Cext_16 pex_11 CKN 0.00894383f
Cext_17 pex_11 D 0.119023f
Cext_18 pex_11 DN 0.118932f
Cext_19 pex_11 GND 0.00013364f
Cext_20 pex_11 Q 0.369834f
Cext_21 pex_11 QN 0.351834f
Cext_22 pex_11 sub! 0.283298f
Cext_23 pex_11 VBIAS 0.00383519f
Cext_24 pex_11 VEE 0.000386375f
Cext_25 pex_11 sub! 1.52711f
Cext_26 pex_12 CK 0.00861846f
Cext_27 pex_12 GND 0.000934191f
Cext_28 pex_12 Q 0.364182f
Cext_29 pex_12 QN 0.330756f
Cext_30 pex_12 sub! 0.212977f
Cext_31 pex_12 VBIAS 0.0165957f
Cext_32 pex_12 VEE 0.000451055f
Cext_33 pex_12 sub! 1.32297f
Cext_34 pex_7 CKN 0.0257424f
Cext_35 pex_7 D 0.0239776f
Cext_36 pex_7 DN 0.0448614f
Cext_37 pex_7 GND 0.000251323f
Cext_38 pex_7 Q 2.53354f
Cext_39 pex_7 QN 0.0330264f
Cext_40 pex_7 sub! 0.268033f
Cext_41 pex_7 VBIAS 2.75034f
Cext_42 pex_7 VEE 0.0796075f
Cext_43 pex_7 sub! 1.28253f
Cext_44 CK QN 0.00358619f
Cext_45 CK sub! 0.0157437f
Cext_46 CK VBIAS 0.02409f
Cext_47 CK sub! 0.219689f
Cext_48 CKN D 0.00644637f
Cext_49 CKN Q 0.0289429f
Cext_50 CKN QN 0.145154f
Cext_51 CKN sub! 0.0101473f
Cext_52 CKN VBIAS 0.00826653f
Cext_53 CKN sub! 0.134178f
Cext_54 D Q 0.0339588f
Cext_55 D QN 0.153528f
Cext_56 D sub! 0.0112969f
Cext_57 D VBIAS 0.00182017f
Cext_58 D sub! 0.137501f
Cext_59 DN Q 0.0558727f
Cext_60 DN QN 0.142793f
Cext_61 DN sub! 0.00729283f
Cext_62 DN VBIAS 0.00263477f
Cext_63 DN sub! 0.126959f
Cext_64 GND Q 0.0537157f
Cext_65 GND QN 0.116322f
Cext_66 GND sub! 0.0138148f
Cext_67 GND sub! 4.48324f
Cext_68 Q QN 6.70479f
Cext_69 Q sub! 0.576011f
Cext_70 Q VBIAS 0.179679f
Cext_71 Q sub! 2.20108f
Cext_72 QN sub! 1.14352f
Cext_73 QN VBIAS 0.266976f
Cext_74 QN sub! 3.3802f
Cext_75 VBIAS sub! 1.11519f
Cext_76 VBIAS VEE 0.121093f
Cext_77 VBIAS sub! 2.09474f
Cext_78 VEE sub! 0.001376f
Cext_79 VEE sub! 4.29297f
Cext_cut pex_99 sub! 0.05f
.ends ecl_dlatch_lo
.GLOBAL sub!
