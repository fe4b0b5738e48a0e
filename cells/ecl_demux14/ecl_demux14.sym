v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 340 -80 340 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=inout sim_pinnumber=1}
L 4 -100 0 -80 0 {}
T {D} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DN dir=inout sim_pinnumber=2}
L 4 -100 20 -80 20 {}
T {DN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CK dir=inout sim_pinnumber=3}
L 4 -100 40 -80 40 {}
T {CK} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CKN dir=inout sim_pinnumber=4}
L 4 -100 60 -80 60 {}
T {CKN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=Q1 dir=inout sim_pinnumber=5}
L 4 -100 80 -80 80 {}
T {Q1} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=Q1N dir=inout sim_pinnumber=6}
L 4 -100 100 -80 100 {}
T {Q1N} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=Q2 dir=inout sim_pinnumber=7}
L 4 -100 120 -80 120 {}
T {Q2} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=Q2N dir=inout sim_pinnumber=8}
L 4 -100 140 -80 140 {}
T {Q2N} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=Q3 dir=inout sim_pinnumber=9}
L 4 -100 160 -80 160 {}
T {Q3} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=Q3N dir=inout sim_pinnumber=10}
L 4 -100 180 -80 180 {}
T {Q3N} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=Q4 dir=inout sim_pinnumber=11}
L 4 -100 200 -80 200 {}
T {Q4} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=Q4N dir=inout sim_pinnumber=12}
L 4 -100 220 -80 220 {}
T {Q4N} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=CKD dir=inout sim_pinnumber=13}
L 4 -100 240 -80 240 {}
T {CKD} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=CKDN dir=inout sim_pinnumber=14}
L 4 -100 260 -80 260 {}
T {CKDN} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=VBIAS dir=inout sim_pinnumber=15}
L 4 -100 280 -80 280 {}
T {VBIAS} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=GND dir=inout sim_pinnumber=16}
L 4 -100 300 -80 300 {}
T {GND} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=VEE dir=inout sim_pinnumber=17}
L 4 -100 320 -80 320 {}
T {VEE} -75 314 0 0 0.2 0.2 {}
T {ecl_demux14} -60 345 0 0 0.25 0.25 {}
