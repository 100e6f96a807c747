v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ringamp_core: ringamp, cmfb and bias_dac} -600 -520 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=amp_en}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=amp_enb}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=phi1e}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=phi1eb}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=phi2}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=phi2b}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=bias_code[3]}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=bias_code[2]}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=bias_code[1]}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=bias_code[0]}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=vcm}
C {iopin.sym} -600 -100 0 0 {name=p16 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p17 lab=vss}
C {ringamp.sym} 0 -300 0 0 {name=xamp}
C {lab_pin.sym} -80 -290 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 -270 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 80 -290 0 1 {name=l20 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -270 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} -80 -250 0 0 {name=l22 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -80 -230 0 0 {name=l23 sig_type=std_logic lab=dzn}
C {lab_pin.sym} -80 -210 0 0 {name=l24 sig_type=std_logic lab=dzp}
C {lab_pin.sym} -80 -190 0 0 {name=l25 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} -80 -170 0 0 {name=l26 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} -80 -150 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -130 0 0 {name=l28 sig_type=std_logic lab=vss}
C {bias_dac.sym} 0 100 0 0 {name=xdac}
C {lab_pin.sym} -80 110 0 0 {name=l29 sig_type=std_logic lab=bias_code[3]}
C {lab_pin.sym} -80 130 0 0 {name=l30 sig_type=std_logic lab=bias_code[2]}
C {lab_pin.sym} -80 150 0 0 {name=l31 sig_type=std_logic lab=bias_code[1]}
C {lab_pin.sym} -80 170 0 0 {name=l32 sig_type=std_logic lab=bias_code[0]}
C {lab_pin.sym} -80 190 0 0 {name=l33 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} -80 210 0 0 {name=l34 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 80 110 0 1 {name=l35 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 80 130 0 1 {name=l36 sig_type=std_logic lab=dzp}
C {lab_pin.sym} -80 230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 250 0 0 {name=l38 sig_type=std_logic lab=vss}
C {cmfb.sym} 400 -300 0 0 {name=xcmfb}
C {lab_pin.sym} 320 -290 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -270 0 0 {name=l40 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 -290 0 1 {name=l41 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 320 -250 0 0 {name=l42 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 -230 0 0 {name=l43 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 320 -210 0 0 {name=l44 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 320 -190 0 0 {name=l45 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 320 -170 0 0 {name=l46 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 -150 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -130 0 0 {name=l48 sig_type=std_logic lab=vss}
