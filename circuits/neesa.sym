v {xschem version=3.4.4 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -180 130 -180 {}
L 4 130 -180 130 180 {}
L 4 130 180 -130 180 {}
L 4 -130 180 -130 -180 {}
L 7 -170 -140 -130 -140 {}
B 5 -172.5 -142.5 -167.5 -137.5 {name=inp dir=in}
L 7 -170 -100 -130 -100 {}
B 5 -172.5 -102.5 -167.5 -97.5 {name=inn dir=in}
L 7 170 -140 130 -140 {}
B 5 167.5 -142.5 172.5 -137.5 {name=outp dir=out}
L 7 170 -100 130 -100 {}
B 5 167.5 -102.5 172.5 -97.5 {name=outn dir=out}
L 7 -170 -60 -130 -60 {}
B 5 -172.5 -62.5 -167.5 -57.5 {name=clk dir=in}
L 7 -170 -20 -130 -20 {}
B 5 -172.5 -22.5 -167.5 -17.5 {name=pd dir=in}
L 7 170 -60 130 -60 {}
B 5 167.5 -62.5 172.5 -57.5 {name=f1 dir=out}
L 7 170 -20 130 -20 {}
B 5 167.5 -22.5 172.5 -17.5 {name=f1b dir=out}
L 7 170 20 130 20 {}
B 5 167.5 17.5 172.5 22.5 {name=f2 dir=out}
L 7 170 60 130 60 {}
B 5 167.5 57.5 172.5 62.5 {name=f2b dir=out}
L 7 170 100 130 100 {}
B 5 167.5 97.5 172.5 102.5 {name=f2e dir=out}
L 7 170 140 130 140 {}
B 5 167.5 137.5 172.5 142.5 {name=f2eb dir=out}
L 7 -170 20 -130 20 {}
B 5 -172.5 17.5 -167.5 22.5 {name=iref dir=in}
L 7 -170 60 -130 60 {}
B 5 -172.5 57.5 -167.5 62.5 {name=vcm dir=in}
L 7 0 -200 0 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
L 7 0 200 0 180 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {inp} -125 -146 0 0 0.2 0.2 {}
T {inn} -125 -106 0 0 0.2 0.2 {}
T {outp} 125 -146 0 1 0.2 0.2 {}
T {outn} 125 -106 0 1 0.2 0.2 {}
T {clk} -125 -66 0 0 0.2 0.2 {}
T {pd} -125 -26 0 0 0.2 0.2 {}
T {f1} 125 -66 0 1 0.2 0.2 {}
T {f1b} 125 -26 0 1 0.2 0.2 {}
T {f2} 125 14 0 1 0.2 0.2 {}
T {f2b} 125 54 0 1 0.2 0.2 {}
T {f2e} 125 94 0 1 0.2 0.2 {}
T {f2eb} 125 134 0 1 0.2 0.2 {}
T {iref} -125 14 0 0 0.2 0.2 {}
T {vcm} -125 54 0 0 0.2 0.2 {}
T {vdd} 5 -175 0 0 0.2 0.2 {}
T {vss} 5 160 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 135 -200 0 0 0.2 0.2 {}
