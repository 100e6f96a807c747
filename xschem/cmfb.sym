v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 190 60 190 {}
L 4 -60 -10 -60 190 {}
L 4 60 -10 60 190 {}
B 5 -82.5 7.5 -77.5 12.5 {name=outp dir=in}
L 4 -80 10 -60 10 {}
T {outp} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=outn dir=in}
L 4 -80 30 -60 30 {}
T {outn} -55 24 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=cmc dir=inout}
L 4 60 10 80 10 {}
T {cmc} 55 4 0 1 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vcm dir=in}
L 4 -80 50 -60 50 {}
T {vcm} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=phi1e dir=in}
L 4 -80 70 -60 70 {}
T {phi1e} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=phi1eb dir=in}
L 4 -80 90 -60 90 {}
T {phi1eb} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=phi2 dir=in}
L 4 -80 110 -60 110 {}
T {phi2} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=phi2b dir=in}
L 4 -80 130 -60 130 {}
T {phi2b} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=vdd dir=inout}
L 4 -80 150 -60 150 {}
T {vdd} -55 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=vss dir=inout}
L 4 -80 170 -60 170 {}
T {vss} -55 164 0 0 0.2 0.2 {}
T {@symname} -50 195 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
