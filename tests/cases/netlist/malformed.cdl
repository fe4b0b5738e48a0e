* Malformed: the npn has two nets only.
.subckt bad A VEE
QQ1 A VEE npn13G2 le=900e-9 we=70.0n m=1
.ends
