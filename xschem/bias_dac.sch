v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac: trapped-charge dead-zone bias, dzn and dzp} -600 -520 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=bias_code[3]}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=bias_code[2]}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=bias_code[1]}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=bias_code[0]}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=amp_en}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=amp_enb}
C {opin.sym} -600 -280 0 0 {name=p7 lab=dzn}
C {opin.sym} -600 -260 0 0 {name=p8 lab=dzp}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -650 0 0 {name=MBP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -680 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -650 0 0 {name=l12 sig_type=std_logic lab=bias_code[0]}
C {lab_pin.sym} -280 -620 0 1 {name=l13 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} -280 -650 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {code inverter, static} -210 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -550 0 0 {name=MBN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -580 0 1 {name=l15 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} -320 -550 0 0 {name=l16 sig_type=std_logic lab=bias_code[0]}
C {lab_pin.sym} -280 -520 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -550 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -650 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -680 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -650 0 0 {name=l20 sig_type=std_logic lab=bias_code[1]}
C {lab_pin.sym} -80 -620 0 1 {name=l21 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} -80 -650 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -550 0 0 {name=MBN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -580 0 1 {name=l23 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} -120 -550 0 0 {name=l24 sig_type=std_logic lab=bias_code[1]}
C {lab_pin.sym} -80 -520 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -550 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -650 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -680 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -650 0 0 {name=l28 sig_type=std_logic lab=bias_code[2]}
C {lab_pin.sym} 120 -620 0 1 {name=l29 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 120 -650 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -550 0 0 {name=MBN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -580 0 1 {name=l31 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 80 -550 0 0 {name=l32 sig_type=std_logic lab=bias_code[2]}
C {lab_pin.sym} 120 -520 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -550 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -650 0 0 {name=MBP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -680 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -650 0 0 {name=l36 sig_type=std_logic lab=bias_code[3]}
C {lab_pin.sym} 320 -620 0 1 {name=l37 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 320 -650 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -550 0 0 {name=MBN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l39 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 280 -550 0 0 {name=l40 sig_type=std_logic lab=bias_code[3]}
C {lab_pin.sym} 320 -520 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -550 0 1 {name=l42 sig_type=std_logic lab=vss}
T {dzn side: bits precharge to vdd when set, share onto dzn at amplify} -300 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -350 0 0 {name=MHN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -380 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -350 0 0 {name=l44 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} -280 -320 0 1 {name=l45 sig_type=std_logic lab=vh_n}
C {lab_pin.sym} -280 -350 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {gated vdd for the bit drivers} -210 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -250 0 0 {name=MLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l47 sig_type=std_logic lab=vl_n}
C {lab_pin.sym} -320 -250 0 0 {name=l48 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} -280 -220 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -250 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=MZN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l51 sig_type=std_logic lab=dzn}
C {lab_pin.sym} -320 -150 0 0 {name=l52 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} -280 -120 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -150 0 1 {name=l54 sig_type=std_logic lab=vss}
T {resets dzn: resistor open while off} -210 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MBH_N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -350 0 0 {name=l56 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 20 -320 0 1 {name=l57 sig_type=std_logic lab=tb_n}
C {lab_pin.sym} 20 -350 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MSB_N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l59 sig_type=std_logic lab=tb_n}
C {lab_pin.sym} -20 -250 0 0 {name=l60 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 20 -220 0 1 {name=l61 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 20 -250 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MSBP_N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l63 sig_type=std_logic lab=tb_n}
C {lab_pin.sym} -20 -150 0 0 {name=l64 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 20 -120 0 1 {name=l65 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 20 -150 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 250 -300 0 0 {name=CB_N model=cap_cmim w=1.15u l=1.15u m=98 spiceprefix=X}
C {lab_pin.sym} 250 -330 0 1 {name=l67 sig_type=std_logic lab=tb_n}
C {lab_pin.sym} 250 -270 0 1 {name=l68 sig_type=std_logic lab=vss}
T {base, 98 units to vdd} 310 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=MBL_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l69 sig_type=std_logic lab=tl_n}
C {lab_pin.sym} 380 -350 0 0 {name=l70 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 420 -320 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -350 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MSL_N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l73 sig_type=std_logic lab=tl_n}
C {lab_pin.sym} 380 -250 0 0 {name=l74 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 420 -220 0 1 {name=l75 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 420 -250 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MSLP_N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l77 sig_type=std_logic lab=tl_n}
C {lab_pin.sym} 380 -150 0 0 {name=l78 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 420 -120 0 1 {name=l79 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 420 -150 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 650 -300 0 0 {name=CL_N model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 650 -330 0 1 {name=l81 sig_type=std_logic lab=tl_n}
C {lab_pin.sym} 650 -270 0 1 {name=l82 sig_type=std_logic lab=vss}
T {floor, 1 unit to vss} 710 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MDP_N0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l83 sig_type=std_logic lab=vh_n}
C {lab_pin.sym} -320 0 0 0 {name=l84 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} -280 30 0 1 {name=l85 sig_type=std_logic lab=tn0}
C {lab_pin.sym} -280 0 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {bit driver} -210 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MDN_N0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l87 sig_type=std_logic lab=tn0}
C {lab_pin.sym} -320 100 0 0 {name=l88 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} -280 130 0 1 {name=l89 sig_type=std_logic lab=vl_n}
C {lab_pin.sym} -280 100 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MS_N0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l91 sig_type=std_logic lab=tn0}
C {lab_pin.sym} -320 200 0 0 {name=l92 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} -280 230 0 1 {name=l93 sig_type=std_logic lab=dzn}
C {lab_pin.sym} -280 200 0 1 {name=l94 sig_type=std_logic lab=vss}
T {share switch} -210 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=MSP_N0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l95 sig_type=std_logic lab=tn0}
C {lab_pin.sym} -320 300 0 0 {name=l96 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} -280 330 0 1 {name=l97 sig_type=std_logic lab=dzn}
C {lab_pin.sym} -280 300 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -150 150 0 0 {name=C_N0 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} -150 120 0 1 {name=l99 sig_type=std_logic lab=tn0}
C {lab_pin.sym} -150 180 0 1 {name=l100 sig_type=std_logic lab=vss}
T {1 unit(s)} -90 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDP_N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l101 sig_type=std_logic lab=vh_n}
C {lab_pin.sym} -20 0 0 0 {name=l102 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 20 30 0 1 {name=l103 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 20 0 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MDN_N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l105 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -20 100 0 0 {name=l106 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 20 130 0 1 {name=l107 sig_type=std_logic lab=vl_n}
C {lab_pin.sym} 20 100 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS_N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l109 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -20 200 0 0 {name=l110 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 20 230 0 1 {name=l111 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 20 200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MSP_N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l113 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -20 300 0 0 {name=l114 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 20 330 0 1 {name=l115 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 20 300 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 150 150 0 0 {name=C_N1 model=cap_cmim w=1.15u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 150 120 0 1 {name=l117 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 150 180 0 1 {name=l118 sig_type=std_logic lab=vss}
T {2 unit(s)} 210 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MDP_N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l119 sig_type=std_logic lab=vh_n}
C {lab_pin.sym} 280 0 0 0 {name=l120 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 320 30 0 1 {name=l121 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 320 0 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MDN_N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l123 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 280 100 0 0 {name=l124 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 320 130 0 1 {name=l125 sig_type=std_logic lab=vl_n}
C {lab_pin.sym} 320 100 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MS_N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l127 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 280 200 0 0 {name=l128 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 320 230 0 1 {name=l129 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 320 200 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MSP_N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l131 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 280 300 0 0 {name=l132 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 320 330 0 1 {name=l133 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 320 300 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 450 150 0 0 {name=C_N2 model=cap_cmim w=1.15u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 450 120 0 1 {name=l135 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 450 180 0 1 {name=l136 sig_type=std_logic lab=vss}
T {4 unit(s)} 510 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MDP_N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l137 sig_type=std_logic lab=vh_n}
C {lab_pin.sym} 580 0 0 0 {name=l138 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 620 30 0 1 {name=l139 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 620 0 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MDN_N3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l141 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 580 100 0 0 {name=l142 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 620 130 0 1 {name=l143 sig_type=std_logic lab=vl_n}
C {lab_pin.sym} 620 100 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MS_N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l145 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 580 200 0 0 {name=l146 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 620 230 0 1 {name=l147 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 620 200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MSP_N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l149 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 580 300 0 0 {name=l150 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 620 330 0 1 {name=l151 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 620 300 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 750 150 0 0 {name=C_N3 model=cap_cmim w=1.15u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 750 120 0 1 {name=l153 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 750 180 0 1 {name=l154 sig_type=std_logic lab=vss}
T {8 unit(s)} 810 140 0 0 0.2 0.2 {}
T {dzp side: bits precharge to vss when set, share onto dzp at amplify} -300 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 550 0 0 {name=MHP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 520 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 550 0 0 {name=l156 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} -280 580 0 1 {name=l157 sig_type=std_logic lab=vh_p}
C {lab_pin.sym} -280 550 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 650 0 0 {name=MLP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 620 0 1 {name=l159 sig_type=std_logic lab=vl_p}
C {lab_pin.sym} -320 650 0 0 {name=l160 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} -280 680 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 650 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 750 0 0 {name=MZP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 720 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 750 0 0 {name=l164 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} -280 780 0 1 {name=l165 sig_type=std_logic lab=dzp}
C {lab_pin.sym} -280 750 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {resets dzp: resistor open while off} -210 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MBH_P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l167 sig_type=std_logic lab=tb_p}
C {lab_pin.sym} -20 550 0 0 {name=l168 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 20 580 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MSB_P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l171 sig_type=std_logic lab=tb_p}
C {lab_pin.sym} -20 650 0 0 {name=l172 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 20 680 0 1 {name=l173 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 20 650 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MSBP_P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l175 sig_type=std_logic lab=tb_p}
C {lab_pin.sym} -20 750 0 0 {name=l176 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 20 780 0 1 {name=l177 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 20 750 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 250 600 0 0 {name=CB_P model=cap_cmim w=1.15u l=1.15u m=98 spiceprefix=X}
C {lab_pin.sym} 250 570 0 1 {name=l179 sig_type=std_logic lab=tb_p}
C {lab_pin.sym} 250 630 0 1 {name=l180 sig_type=std_logic lab=vss}
T {base, 98 units to vss} 310 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 550 0 0 {name=MBL_P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 550 0 0 {name=l182 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 420 580 0 1 {name=l183 sig_type=std_logic lab=tl_p}
C {lab_pin.sym} 420 550 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 650 0 0 {name=MSL_P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=l185 sig_type=std_logic lab=tl_p}
C {lab_pin.sym} 380 650 0 0 {name=l186 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 420 680 0 1 {name=l187 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 420 650 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=MSLP_P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l189 sig_type=std_logic lab=tl_p}
C {lab_pin.sym} 380 750 0 0 {name=l190 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 420 780 0 1 {name=l191 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 420 750 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 650 600 0 0 {name=CL_P model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 650 570 0 1 {name=l193 sig_type=std_logic lab=tl_p}
C {lab_pin.sym} 650 630 0 1 {name=l194 sig_type=std_logic lab=vss}
T {ceiling, 1 unit to vdd} 710 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 900 0 0 {name=MDP_P0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 870 0 1 {name=l195 sig_type=std_logic lab=vh_p}
C {lab_pin.sym} -320 900 0 0 {name=l196 sig_type=std_logic lab=bias_code[0]}
C {lab_pin.sym} -280 930 0 1 {name=l197 sig_type=std_logic lab=tp0}
C {lab_pin.sym} -280 900 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1000 0 0 {name=MDN_P0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 970 0 1 {name=l199 sig_type=std_logic lab=tp0}
C {lab_pin.sym} -320 1000 0 0 {name=l200 sig_type=std_logic lab=bias_code[0]}
C {lab_pin.sym} -280 1030 0 1 {name=l201 sig_type=std_logic lab=vl_p}
C {lab_pin.sym} -280 1000 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1100 0 0 {name=MS_P0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1070 0 1 {name=l203 sig_type=std_logic lab=tp0}
C {lab_pin.sym} -320 1100 0 0 {name=l204 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} -280 1130 0 1 {name=l205 sig_type=std_logic lab=dzp}
C {lab_pin.sym} -280 1100 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1200 0 0 {name=MSP_P0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1170 0 1 {name=l207 sig_type=std_logic lab=tp0}
C {lab_pin.sym} -320 1200 0 0 {name=l208 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} -280 1230 0 1 {name=l209 sig_type=std_logic lab=dzp}
C {lab_pin.sym} -280 1200 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -150 1050 0 0 {name=C_P0 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} -150 1020 0 1 {name=l211 sig_type=std_logic lab=tp0}
C {lab_pin.sym} -150 1080 0 1 {name=l212 sig_type=std_logic lab=vss}
T {1 unit(s)} -90 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MDP_P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l213 sig_type=std_logic lab=vh_p}
C {lab_pin.sym} -20 900 0 0 {name=l214 sig_type=std_logic lab=bias_code[1]}
C {lab_pin.sym} 20 930 0 1 {name=l215 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 20 900 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MDN_P1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l217 sig_type=std_logic lab=tp1}
C {lab_pin.sym} -20 1000 0 0 {name=l218 sig_type=std_logic lab=bias_code[1]}
C {lab_pin.sym} 20 1030 0 1 {name=l219 sig_type=std_logic lab=vl_p}
C {lab_pin.sym} 20 1000 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MS_P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l221 sig_type=std_logic lab=tp1}
C {lab_pin.sym} -20 1100 0 0 {name=l222 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 20 1130 0 1 {name=l223 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 20 1100 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSP_P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l225 sig_type=std_logic lab=tp1}
C {lab_pin.sym} -20 1200 0 0 {name=l226 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 20 1230 0 1 {name=l227 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 20 1200 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 150 1050 0 0 {name=C_P1 model=cap_cmim w=1.15u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 150 1020 0 1 {name=l229 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 150 1080 0 1 {name=l230 sig_type=std_logic lab=vss}
T {2 unit(s)} 210 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MDP_P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l231 sig_type=std_logic lab=vh_p}
C {lab_pin.sym} 280 900 0 0 {name=l232 sig_type=std_logic lab=bias_code[2]}
C {lab_pin.sym} 320 930 0 1 {name=l233 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 320 900 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MDN_P2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l235 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 280 1000 0 0 {name=l236 sig_type=std_logic lab=bias_code[2]}
C {lab_pin.sym} 320 1030 0 1 {name=l237 sig_type=std_logic lab=vl_p}
C {lab_pin.sym} 320 1000 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MS_P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l239 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 280 1100 0 0 {name=l240 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 320 1130 0 1 {name=l241 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 320 1100 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MSP_P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l243 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 280 1200 0 0 {name=l244 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 320 1230 0 1 {name=l245 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 320 1200 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 450 1050 0 0 {name=C_P2 model=cap_cmim w=1.15u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 450 1020 0 1 {name=l247 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 450 1080 0 1 {name=l248 sig_type=std_logic lab=vss}
T {4 unit(s)} 510 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MDP_P3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l249 sig_type=std_logic lab=vh_p}
C {lab_pin.sym} 580 900 0 0 {name=l250 sig_type=std_logic lab=bias_code[3]}
C {lab_pin.sym} 620 930 0 1 {name=l251 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 620 900 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MDN_P3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l253 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 580 1000 0 0 {name=l254 sig_type=std_logic lab=bias_code[3]}
C {lab_pin.sym} 620 1030 0 1 {name=l255 sig_type=std_logic lab=vl_p}
C {lab_pin.sym} 620 1000 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MS_P3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l257 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 580 1100 0 0 {name=l258 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 620 1130 0 1 {name=l259 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 620 1100 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MSP_P3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l261 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 580 1200 0 0 {name=l262 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 620 1230 0 1 {name=l263 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 620 1200 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 750 1050 0 0 {name=C_P3 model=cap_cmim w=1.15u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 750 1020 0 1 {name=l265 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 750 1080 0 1 {name=l266 sig_type=std_logic lab=vss}
T {8 unit(s)} 810 1040 0 0 0.2 0.2 {}
