* A small netlist written for the reader test (xschem CDL style).
.subckt pair A B Y GND VEE
QQ1 Y A T VEE npn13G2 le=900e-9 we=70.0n m=1
RR1 GND Y 1938 $SUB=VEE $[rppd] w=0.5e-6
+ l=3.5e-6 b=0 m=1
RT1 VEE VEE ptap1 A=6.084e-13 P=3.12e-06
.ends
