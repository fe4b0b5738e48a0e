* Written for the bad-input test: a resistor between two signal nets has no row in the slice.
.subckt floating_r A B GND VEE
QQ1 GND A B VEE npn13G2 le=900e-9 we=70.0n m=1
RR1 A B 199.2 $SUB=VEE $[rppd] w=1e-06 l=5e-07 b=0 m=1
.ends
