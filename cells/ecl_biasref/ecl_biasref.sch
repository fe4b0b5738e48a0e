v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VBIAS}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=GND}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VEE}
C {sg13g2_pr/sub.sym} -400 -300 0 0 {name=lsub lab=sub!}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=GND}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VR}
C {sg13g2_pr/sub.sym} 20 0 0 0 {name=l4 lab=sub!}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=RREF w=2e-06 l=2.2e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=320.1}
C {lab_pin.sym} 160 -30 0 0 {name=l5 sig_type=std_logic lab=VR}
C {lab_pin.sym} 160 30 0 0 {name=l6 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 340 30 0 0 {name=l9 sig_type=std_logic lab=ER}
C {sg13g2_pr/sub.sym} 340 0 0 0 {name=l10 lab=sub!}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RT w=2e-06 l=5e-07 model=rppd body=sub! spiceprefix=X b=0 m=1 value=99.81}
C {lab_pin.sym} 480 -30 0 0 {name=l11 sig_type=std_logic lab=ER}
C {lab_pin.sym} 480 30 0 0 {name=l12 sig_type=std_logic lab=VEE}
C {sg13g2_pr/ptap1.sym} 640 0 0 0 {name=T1 model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 640 -30 0 0 {name=l13 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sub.sym} 640 30 0 0 {name=l14 lab=sub!}
