v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 50 -80 50 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=refp dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=refn dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=clk dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {inp} -75 -56 0 0 0.15 0.15 {}
T {inn} -75 -36 0 0 0.15 0.15 {}
T {refp} -75 -16 0 0 0.15 0.15 {}
T {refn} -75 4 0 0 0.15 0.15 {}
T {clk} -75 44 0 0 0.15 0.15 {}
T {outp} 75 -26 0 1 0.15 0.15 {}
T {outn} 75 14 0 1 0.15 0.15 {}
T {vdd} 5 -66 0 0 0.15 0.15 {}
T {vss} 5 54 0 0 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} 20 75 0 0 0.2 0.2 {}
