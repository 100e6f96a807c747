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
L 4 -60 170 60 170 {}
L 4 -60 -10 -60 170 {}
L 4 60 -10 60 170 {}
B 5 -82.5 7.5 -77.5 12.5 {name=bias_code[3] dir=in}
L 4 -80 10 -60 10 {}
T {bias_code[3]} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=bias_code[2] dir=in}
L 4 -80 30 -60 30 {}
T {bias_code[2]} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=bias_code[1] dir=in}
L 4 -80 50 -60 50 {}
T {bias_code[1]} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=bias_code[0] dir=in}
L 4 -80 70 -60 70 {}
T {bias_code[0]} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=amp_en dir=in}
L 4 -80 90 -60 90 {}
T {amp_en} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=amp_enb dir=in}
L 4 -80 110 -60 110 {}
T {amp_enb} -55 104 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=dzn dir=out}
L 4 60 10 80 10 {}
T {dzn} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=dzp dir=out}
L 4 60 30 80 30 {}
T {dzp} 55 24 0 1 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vdd dir=inout}
L 4 -80 130 -60 130 {}
T {vdd} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=vss dir=inout}
L 4 -80 150 -60 150 {}
T {vss} -55 144 0 0 0.2 0.2 {}
T {@symname} -50 175 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
