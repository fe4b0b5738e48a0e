* Written for the bad-input test: an npn collector on VEE has no place in the slice template.
.GLOBAL sub!
.subckt vee_collector A GND VEE
QQ1 VEE A GND sub! npn13G2 le=900e-9 we=70.0n m=1
.ends
