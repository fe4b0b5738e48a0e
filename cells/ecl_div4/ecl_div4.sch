v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=CK}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=CKN}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=QN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VBIAS}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=GND}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VEE}
C {sg13g2_pr/sub.sym} -400 -220 0 0 {name=lsub lab=sub!}
C {ecl_div2/ecl_div2.sym} 0 0 0 0 {name=XD1}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=H}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=HN}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=GND}
C {lab_pin.sym} -100 120 0 0 {name=l7 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {lab_pin.sym} 140 0 0 0 {name=l9 sig_type=std_logic lab=H}
C {lab_pin.sym} 180 30 0 0 {name=l10 sig_type=std_logic lab=C2}
C {sg13g2_pr/sub.sym} 180 0 0 0 {name=l11 lab=sub!}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 0 {name=l12 sig_type=std_logic lab=C2}
C {lab_pin.sym} 300 0 0 0 {name=l13 sig_type=std_logic lab=C2}
C {lab_pin.sym} 340 30 0 0 {name=l14 sig_type=std_logic lab=C2D}
C {sg13g2_pr/sub.sym} 340 0 0 0 {name=l15 lab=sub!}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RF1 w=1.2e-06 l=3.44e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=800}
C {lab_pin.sym} 480 -30 0 0 {name=l16 sig_type=std_logic lab=C2D}
C {lab_pin.sym} 480 30 0 0 {name=l17 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 0 {name=l18 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 0 0 0 {name=l19 sig_type=std_logic lab=HN}
C {lab_pin.sym} 660 30 0 0 {name=l20 sig_type=std_logic lab=C2N}
C {sg13g2_pr/sub.sym} 660 0 0 0 {name=l21 lab=sub!}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l22 sig_type=std_logic lab=C2N}
C {lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=C2N}
C {lab_pin.sym} 820 30 0 0 {name=l24 sig_type=std_logic lab=C2ND}
C {sg13g2_pr/sub.sym} 820 0 0 0 {name=l25 lab=sub!}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RF2 w=1.2e-06 l=3.44e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=800}
C {lab_pin.sym} 960 -30 0 0 {name=l26 sig_type=std_logic lab=C2ND}
C {lab_pin.sym} 960 30 0 0 {name=l27 sig_type=std_logic lab=VEE}
C {ecl_div2/ecl_div2.sym} 1120 0 0 0 {name=XD2}
C {lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1020 20 0 0 {name=l29 sig_type=std_logic lab=C2N}
C {lab_pin.sym} 1020 40 0 0 {name=l30 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 60 0 0 {name=l31 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1020 80 0 0 {name=l32 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1020 100 0 0 {name=l33 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 120 0 0 {name=l34 sig_type=std_logic lab=VEE}
C {sg13g2_pr/ptap1.sym} 1280 0 0 0 {name=T1 model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 1280 -30 0 0 {name=l35 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sub.sym} 1280 30 0 0 {name=l36 lab=sub!}
