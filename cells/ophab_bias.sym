v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 380 60 380 {}
L 4 -60 -20 -60 380 {}
L 4 60 -20 60 380 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=iref dir=inout}
L 4 -80 0 -60 0 {}
T {iref} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=mode dir=inout}
L 4 -80 20 -60 20 {}
T {mode} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=pda dir=inout}
L 4 -80 40 -60 40 {}
T {pda} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=pdab dir=inout}
L 4 -80 60 -60 60 {}
T {pdab} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vbpt dir=inout}
L 4 -80 80 -60 80 {}
T {vbpt} -55 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vb1 dir=inout}
L 4 -80 100 -60 100 {}
T {vb1} -55 95 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vbn dir=inout}
L 4 -80 120 -60 120 {}
T {vbn} -55 115 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vbnc dir=inout}
L 4 -80 140 -60 140 {}
T {vbnc} -55 135 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=vbpl dir=inout}
L 4 -80 160 -60 160 {}
T {vbpl} -55 155 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=vref1 dir=inout}
L 4 -80 180 -60 180 {}
T {vref1} -55 175 0 0 0.15 0.15 {}
B 5 -62.5 197.5 -57.5 202.5 {name=vb2 dir=inout}
L 4 -80 200 -60 200 {}
T {vb2} -55 195 0 0 0.15 0.15 {}
B 5 -62.5 217.5 -57.5 222.5 {name=vcmo dir=inout}
L 4 -80 220 -60 220 {}
T {vcmo} -55 215 0 0 0.15 0.15 {}
B 5 -62.5 237.5 -57.5 242.5 {name=vcmi dir=inout}
L 4 -80 240 -60 240 {}
T {vcmi} -55 235 0 0 0.15 0.15 {}
B 5 -62.5 257.5 -57.5 262.5 {name=vb1gate dir=inout}
L 4 -80 260 -60 260 {}
T {vb1gate} -55 255 0 0 0.15 0.15 {}
B 5 -62.5 277.5 -57.5 282.5 {name=vcmisource dir=inout}
L 4 -80 280 -60 280 {}
T {vcmisource} -55 275 0 0 0.15 0.15 {}
B 5 -62.5 297.5 -57.5 302.5 {name=vdd dir=inout}
L 4 -80 300 -60 300 {}
T {vdd} -55 295 0 0 0.15 0.15 {}
B 5 -62.5 317.5 -57.5 322.5 {name=vss dir=inout}
L 4 -80 320 -60 320 {}
T {vss} -55 315 0 0 0.15 0.15 {}
B 5 -62.5 337.5 -57.5 342.5 {name=vclamp dir=inout}
L 4 -80 340 -60 340 {}
T {vclamp} -55 335 0 0 0.15 0.15 {}
