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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QV model=npn13G2 spiceprefix=X Nx=2 lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=EV}
C {sg13g2_pr/sub.sym} 20 0 0 0 {name=l4 lab=sub!}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=8 lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=EP}
C {sg13g2_pr/sub.sym} 180 0 0 0 {name=l8 lab=sub!}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RS1 w=2.5e-06 l=1.85e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=219.9}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 30 0 0 {name=l10 sig_type=std_logic lab=S}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RS2 w=2.5e-06 l=3.57e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=398.4}
C {lab_pin.sym} 480 -30 0 0 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 480 30 0 0 {name=l12 sig_type=std_logic lab=R}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RO w=4e-06 l=1.53e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=116.8}
C {lab_pin.sym} 640 -30 0 0 {name=l13 sig_type=std_logic lab=R}
C {lab_pin.sym} 640 30 0 0 {name=l14 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=REV w=8e-06 l=5e-07 model=rppd body=sub! spiceprefix=X b=0 m=1 value=24.99}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=EV}
C {lab_pin.sym} 800 30 0 0 {name=l16 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RBG w=1.3e-06 l=2.73e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=597.3}
C {lab_pin.sym} 960 -30 0 0 {name=l17 sig_type=std_logic lab=R}
C {lab_pin.sym} 960 30 0 0 {name=l18 sig_type=std_logic lab=B}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=RCT w=5e-07 l=3.48e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=1928}
C {lab_pin.sym} 1120 -30 0 0 {name=l19 sig_type=std_logic lab=B}
C {lab_pin.sym} 1120 30 0 0 {name=l20 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RPT w=5e-07 l=1.15e-06 model=rppd body=sub! spiceprefix=X b=0 m=1 value=730.9}
C {lab_pin.sym} 1280 -30 0 0 {name=l21 sig_type=std_logic lab=EP}
C {lab_pin.sym} 1280 30 0 0 {name=l22 sig_type=std_logic lab=VEE}
C {sg13g2_pr/ptap1.sym} 1440 0 0 0 {name=T1 model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 1440 -30 0 0 {name=l23 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sub.sym} 1440 30 0 0 {name=l24 lab=sub!}
