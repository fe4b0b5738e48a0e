v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=D}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=DN}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=CK}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=CKN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=Q1}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=Q1N}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=Q2}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=Q2N}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=Q3}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=Q3N}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=Q4}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=Q4N}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=CKD}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=CKDN}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=VBIAS}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=GND}
C {iopin.sym} -400 -80 0 0 {name=p17 lab=VEE}
C {sg13g2_pr/sub.sym} -400 -20 0 0 {name=lsub lab=sub!}
C {ecl_div2/ecl_div2.sym} 0 0 0 0 {name=XV1}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=H1}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=H1N}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=GND}
C {lab_pin.sym} -100 120 0 0 {name=l7 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {lab_pin.sym} 140 0 0 0 {name=l9 sig_type=std_logic lab=H1}
C {lab_pin.sym} 180 30 0 0 {name=l10 sig_type=std_logic lab=CKH}
C {sg13g2_pr/sub.sym} 180 0 0 0 {name=l11 lab=sub!}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 0 {name=l12 sig_type=std_logic lab=CKH}
C {lab_pin.sym} 300 0 0 0 {name=l13 sig_type=std_logic lab=CKH}
C {lab_pin.sym} 340 30 0 0 {name=l14 sig_type=std_logic lab=CKHD}
C {sg13g2_pr/sub.sym} 340 0 0 0 {name=l15 lab=sub!}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RF1 w=3.6e-06 l=3.44e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=267.5}
C {lab_pin.sym} 480 -30 0 0 {name=l16 sig_type=std_logic lab=CKHD}
C {lab_pin.sym} 480 30 0 0 {name=l17 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 0 {name=l18 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 0 0 0 {name=l19 sig_type=std_logic lab=H1N}
C {lab_pin.sym} 660 30 0 0 {name=l20 sig_type=std_logic lab=CKHN}
C {sg13g2_pr/sub.sym} 660 0 0 0 {name=l21 lab=sub!}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l22 sig_type=std_logic lab=CKHN}
C {lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=CKHN}
C {lab_pin.sym} 820 30 0 0 {name=l24 sig_type=std_logic lab=CKHND}
C {sg13g2_pr/sub.sym} 820 0 0 0 {name=l25 lab=sub!}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RF2 w=3.6e-06 l=3.44e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=267.5}
C {lab_pin.sym} 960 -30 0 0 {name=l26 sig_type=std_logic lab=CKHND}
C {lab_pin.sym} 960 30 0 0 {name=l27 sig_type=std_logic lab=VEE}
C {ecl_div2/ecl_div2.sym} 1120 0 0 0 {name=XV2}
C {lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=CKHN}
C {lab_pin.sym} 1020 20 0 0 {name=l29 sig_type=std_logic lab=CKH}
C {lab_pin.sym} 1020 40 0 0 {name=l30 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1020 60 0 0 {name=l31 sig_type=std_logic lab=H2N}
C {lab_pin.sym} 1020 80 0 0 {name=l32 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1020 100 0 0 {name=l33 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 120 0 0 {name=l34 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=QL3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1260 0 0 0 {name=l36 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1300 30 0 0 {name=l37 sig_type=std_logic lab=CKD}
C {sg13g2_pr/sub.sym} 1300 0 0 0 {name=l38 lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l39 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1420 0 0 0 {name=l40 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1460 30 0 0 {name=l41 sig_type=std_logic lab=CKDD}
C {sg13g2_pr/sub.sym} 1460 0 0 0 {name=l42 lab=sub!}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RF3 w=3.6e-06 l=3.44e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=267.5}
C {lab_pin.sym} 1600 -30 0 0 {name=l43 sig_type=std_logic lab=CKDD}
C {lab_pin.sym} 1600 30 0 0 {name=l44 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=QL4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 130 0 0 {name=l45 sig_type=std_logic lab=GND}
C {lab_pin.sym} -20 160 0 0 {name=l46 sig_type=std_logic lab=H2N}
C {lab_pin.sym} 20 190 0 0 {name=l47 sig_type=std_logic lab=CKDN}
C {sg13g2_pr/sub.sym} 20 160 0 0 {name=l48 lab=sub!}
C {sg13g2_pr/npn13G2.sym} 160 160 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 130 0 0 {name=l49 sig_type=std_logic lab=CKDN}
C {lab_pin.sym} 140 160 0 0 {name=l50 sig_type=std_logic lab=CKDN}
C {lab_pin.sym} 180 190 0 0 {name=l51 sig_type=std_logic lab=CKDND}
C {sg13g2_pr/sub.sym} 180 160 0 0 {name=l52 lab=sub!}
C {sg13g2_pr/rppd.sym} 320 160 0 0 {name=RF4 w=3.6e-06 l=3.44e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=267.5}
C {lab_pin.sym} 320 130 0 0 {name=l53 sig_type=std_logic lab=CKDND}
C {lab_pin.sym} 320 190 0 0 {name=l54 sig_type=std_logic lab=VEE}
C {ecl_msdff/ecl_msdff.sym} 480 160 0 0 {name=XA1}
C {lab_pin.sym} 380 160 0 0 {name=l55 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 180 0 0 {name=l56 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 200 0 0 {name=l57 sig_type=std_logic lab=CKH}
C {lab_pin.sym} 380 220 0 0 {name=l58 sig_type=std_logic lab=CKHN}
C {lab_pin.sym} 380 240 0 0 {name=l59 sig_type=std_logic lab=O1}
C {lab_pin.sym} 380 260 0 0 {name=l60 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 380 280 0 0 {name=l61 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 380 300 0 0 {name=l62 sig_type=std_logic lab=GND}
C {lab_pin.sym} 380 320 0 0 {name=l63 sig_type=std_logic lab=VEE}
C {ecl_tsdff/ecl_tsdff.sym} 640 160 0 0 {name=XA2}
C {lab_pin.sym} 540 160 0 0 {name=l64 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 180 0 0 {name=l65 sig_type=std_logic lab=DN}
C {lab_pin.sym} 540 200 0 0 {name=l66 sig_type=std_logic lab=CKH}
C {lab_pin.sym} 540 220 0 0 {name=l67 sig_type=std_logic lab=CKHN}
C {lab_pin.sym} 540 240 0 0 {name=l68 sig_type=std_logic lab=O2}
C {lab_pin.sym} 540 260 0 0 {name=l69 sig_type=std_logic lab=O2N}
C {lab_pin.sym} 540 280 0 0 {name=l70 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 540 300 0 0 {name=l71 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 320 0 0 {name=l72 sig_type=std_logic lab=VEE}
C {ecl_tsdff/ecl_tsdff.sym} 800 160 0 0 {name=XC2}
C {lab_pin.sym} 700 160 0 0 {name=l73 sig_type=std_logic lab=O2}
C {lab_pin.sym} 700 180 0 0 {name=l74 sig_type=std_logic lab=O2N}
C {lab_pin.sym} 700 200 0 0 {name=l75 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 700 220 0 0 {name=l76 sig_type=std_logic lab=CKDN}
C {lab_pin.sym} 700 240 0 0 {name=l77 sig_type=std_logic lab=P1}
C {lab_pin.sym} 700 260 0 0 {name=l78 sig_type=std_logic lab=P1N}
C {lab_pin.sym} 700 280 0 0 {name=l79 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 700 300 0 0 {name=l80 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 320 0 0 {name=l81 sig_type=std_logic lab=VEE}
C {ecl_outbuf/ecl_outbuf.sym} 960 160 0 0 {name=XO1}
C {lab_pin.sym} 860 160 0 0 {name=l82 sig_type=std_logic lab=P1}
C {lab_pin.sym} 860 180 0 0 {name=l83 sig_type=std_logic lab=P1N}
C {lab_pin.sym} 860 200 0 0 {name=l84 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 860 220 0 0 {name=l85 sig_type=std_logic lab=Q1N}
C {lab_pin.sym} 860 240 0 0 {name=l86 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 860 260 0 0 {name=l87 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 280 0 0 {name=l88 sig_type=std_logic lab=VEE}
C {ecl_tsdff/ecl_tsdff.sym} 1120 160 0 0 {name=XB2}
C {lab_pin.sym} 1020 160 0 0 {name=l89 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1020 180 0 0 {name=l90 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1020 200 0 0 {name=l91 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1020 220 0 0 {name=l92 sig_type=std_logic lab=CKDN}
C {lab_pin.sym} 1020 240 0 0 {name=l93 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1020 260 0 0 {name=l94 sig_type=std_logic lab=P2N}
C {lab_pin.sym} 1020 280 0 0 {name=l95 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1020 300 0 0 {name=l96 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 320 0 0 {name=l97 sig_type=std_logic lab=VEE}
C {ecl_outbuf/ecl_outbuf.sym} 1280 160 0 0 {name=XO2}
C {lab_pin.sym} 1180 160 0 0 {name=l98 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1180 180 0 0 {name=l99 sig_type=std_logic lab=P2N}
C {lab_pin.sym} 1180 200 0 0 {name=l100 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1180 220 0 0 {name=l101 sig_type=std_logic lab=Q2N}
C {lab_pin.sym} 1180 240 0 0 {name=l102 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1180 260 0 0 {name=l103 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 280 0 0 {name=l104 sig_type=std_logic lab=VEE}
C {ecl_msdff/ecl_msdff.sym} 1440 160 0 0 {name=XC1}
C {lab_pin.sym} 1340 160 0 0 {name=l105 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1340 180 0 0 {name=l106 sig_type=std_logic lab=O2N}
C {lab_pin.sym} 1340 200 0 0 {name=l107 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1340 220 0 0 {name=l108 sig_type=std_logic lab=CKDN}
C {lab_pin.sym} 1340 240 0 0 {name=l109 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1340 260 0 0 {name=l110 sig_type=std_logic lab=P3N}
C {lab_pin.sym} 1340 280 0 0 {name=l111 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1340 300 0 0 {name=l112 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1340 320 0 0 {name=l113 sig_type=std_logic lab=VEE}
C {ecl_outbuf/ecl_outbuf.sym} 1600 160 0 0 {name=XO3}
C {lab_pin.sym} 1500 160 0 0 {name=l114 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1500 180 0 0 {name=l115 sig_type=std_logic lab=P3N}
C {lab_pin.sym} 1500 200 0 0 {name=l116 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1500 220 0 0 {name=l117 sig_type=std_logic lab=Q3N}
C {lab_pin.sym} 1500 240 0 0 {name=l118 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1500 260 0 0 {name=l119 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 280 0 0 {name=l120 sig_type=std_logic lab=VEE}
C {ecl_msdff/ecl_msdff.sym} 0 320 0 0 {name=XB1}
C {lab_pin.sym} -100 320 0 0 {name=l121 sig_type=std_logic lab=O1}
C {lab_pin.sym} -100 340 0 0 {name=l122 sig_type=std_logic lab=O1N}
C {lab_pin.sym} -100 360 0 0 {name=l123 sig_type=std_logic lab=CKD}
C {lab_pin.sym} -100 380 0 0 {name=l124 sig_type=std_logic lab=CKDN}
C {lab_pin.sym} -100 400 0 0 {name=l125 sig_type=std_logic lab=P4}
C {lab_pin.sym} -100 420 0 0 {name=l126 sig_type=std_logic lab=P4N}
C {lab_pin.sym} -100 440 0 0 {name=l127 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -100 460 0 0 {name=l128 sig_type=std_logic lab=GND}
C {lab_pin.sym} -100 480 0 0 {name=l129 sig_type=std_logic lab=VEE}
C {ecl_outbuf/ecl_outbuf.sym} 160 320 0 0 {name=XO4}
C {lab_pin.sym} 60 320 0 0 {name=l130 sig_type=std_logic lab=P4}
C {lab_pin.sym} 60 340 0 0 {name=l131 sig_type=std_logic lab=P4N}
C {lab_pin.sym} 60 360 0 0 {name=l132 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 60 380 0 0 {name=l133 sig_type=std_logic lab=Q4N}
C {lab_pin.sym} 60 400 0 0 {name=l134 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 60 420 0 0 {name=l135 sig_type=std_logic lab=GND}
C {lab_pin.sym} 60 440 0 0 {name=l136 sig_type=std_logic lab=VEE}
C {sg13g2_pr/ptap1.sym} 320 320 0 0 {name=T1 model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 320 290 0 0 {name=l137 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sub.sym} 320 350 0 0 {name=l138 lab=sub!}
