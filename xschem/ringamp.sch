v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ringamp: two self-resetting three-stage inverter chains} -600 -520 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=cmc}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=dzn}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=dzp}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=amp_en}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=amp_enb}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vss}
T {chain p} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M1P_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -270 0 1 {name=l14 sig_type=std_logic lab=a_p}
C {lab_pin.sym} -180 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {stage 1: 2x PMOS puts the trip near vcm, fastest stage} -110 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1N_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l16 sig_type=std_logic lab=b_p}
C {lab_pin.sym} -220 0 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MS1P_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l20 sig_type=std_logic lab=a_p}
C {lab_pin.sym} -220 -200 0 0 {name=l21 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} -180 -170 0 1 {name=l22 sig_type=std_logic lab=b_p}
C {lab_pin.sym} -180 -200 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {stage-1 gate: open while off, so a and b reset apart} -110 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MS1N_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l24 sig_type=std_logic lab=a_p}
C {lab_pin.sym} -220 -100 0 0 {name=l25 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} -180 -70 0 1 {name=l26 sig_type=std_logic lab=b_p}
C {lab_pin.sym} -180 -100 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MT1_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l29 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 120 -270 0 1 {name=l30 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 120 -300 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {cmfb steering, in parallel so the input pair keeps its headroom} 190 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MT2_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l32 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 80 0 0 0 {name=l33 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 120 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M2P_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l37 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 420 -270 0 1 {name=l38 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 420 -300 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {stage 2: an eighth of stage 1, so its nodes stay light} 490 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MRN_p l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l40 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 380 -200 0 0 {name=l41 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 420 -170 0 1 {name=l42 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 420 -200 0 1 {name=l43 sig_type=std_logic lab=vss}
T {dead-zone CMOS resistor, gates from bias_dac} 490 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MRP_p l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l44 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 380 -100 0 0 {name=l45 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 420 -70 0 1 {name=l46 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 420 -100 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2N_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l48 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 380 0 0 0 {name=l49 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 420 30 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M3P_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l53 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 720 -170 0 1 {name=l54 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 -200 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {output pair kept small: overshoot after slewing stays inside the linear range} 790 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=M3N_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l56 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 -50 0 0 {name=l57 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 720 -20 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -50 0 1 {name=l59 sig_type=std_logic lab=vss}
C {capa.sym} 1000 -150 0 0 {name=cw_a_p value=1f}
C {lab_pin.sym} 1000 -180 0 1 {name=l60 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 1000 -120 0 1 {name=l61 sig_type=std_logic lab=vss}
C {capa.sym} 1080 -150 0 0 {name=cw_b_p value=1f}
C {lab_pin.sym} 1080 -180 0 1 {name=l62 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 1080 -120 0 1 {name=l63 sig_type=std_logic lab=vss}
C {capa.sym} 1160 -150 0 0 {name=cw_e_p value=1f}
C {lab_pin.sym} 1160 -180 0 1 {name=l64 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 1160 -120 0 1 {name=l65 sig_type=std_logic lab=vss}
C {capa.sym} 1240 -150 0 0 {name=cw_f_p value=1f}
C {lab_pin.sym} 1240 -180 0 1 {name=l66 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 1240 -120 0 1 {name=l67 sig_type=std_logic lab=vss}
C {capa.sym} 1320 -150 0 0 {name=cw_outp value=2f}
C {lab_pin.sym} 1320 -180 0 1 {name=l68 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1320 -120 0 1 {name=l69 sig_type=std_logic lab=vss}
T {chain n} -200 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 400 0 0 {name=M1P_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 400 0 0 {name=l71 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 430 0 1 {name=l72 sig_type=std_logic lab=a_n}
C {lab_pin.sym} -180 400 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=M1N_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 1 {name=l74 sig_type=std_logic lab=b_n}
C {lab_pin.sym} -220 700 0 0 {name=l75 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 730 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 700 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=MS1P_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 470 0 1 {name=l78 sig_type=std_logic lab=a_n}
C {lab_pin.sym} -220 500 0 0 {name=l79 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} -180 530 0 1 {name=l80 sig_type=std_logic lab=b_n}
C {lab_pin.sym} -180 500 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=MS1N_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 1 {name=l82 sig_type=std_logic lab=a_n}
C {lab_pin.sym} -220 600 0 0 {name=l83 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} -180 630 0 1 {name=l84 sig_type=std_logic lab=b_n}
C {lab_pin.sym} -180 600 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MT1_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l87 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 120 430 0 1 {name=l88 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 120 400 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MT2_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l90 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 80 700 0 0 {name=l91 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 120 730 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 700 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M2P_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l95 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 420 430 0 1 {name=l96 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 420 400 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MRN_n l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l98 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 380 500 0 0 {name=l99 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 420 530 0 1 {name=l100 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 420 500 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MRP_n l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l102 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 380 600 0 0 {name=l103 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 420 630 0 1 {name=l104 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 420 600 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M2N_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l106 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 380 700 0 0 {name=l107 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 420 730 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=M3P_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 500 0 0 {name=l111 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 720 530 0 1 {name=l112 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 500 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=M3N_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 1 {name=l114 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 650 0 0 {name=l115 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 720 680 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 650 0 1 {name=l117 sig_type=std_logic lab=vss}
C {capa.sym} 1000 550 0 0 {name=cw_a_n value=1f}
C {lab_pin.sym} 1000 520 0 1 {name=l118 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 1000 580 0 1 {name=l119 sig_type=std_logic lab=vss}
C {capa.sym} 1080 550 0 0 {name=cw_b_n value=1f}
C {lab_pin.sym} 1080 520 0 1 {name=l120 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 1080 580 0 1 {name=l121 sig_type=std_logic lab=vss}
C {capa.sym} 1160 550 0 0 {name=cw_e_n value=1f}
C {lab_pin.sym} 1160 520 0 1 {name=l122 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 1160 580 0 1 {name=l123 sig_type=std_logic lab=vss}
C {capa.sym} 1240 550 0 0 {name=cw_f_n value=1f}
C {lab_pin.sym} 1240 520 0 1 {name=l124 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 1240 580 0 1 {name=l125 sig_type=std_logic lab=vss}
C {capa.sym} 1320 550 0 0 {name=cw_outn value=2f}
C {lab_pin.sym} 1320 520 0 1 {name=l126 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 580 0 1 {name=l127 sig_type=std_logic lab=vss}
