v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: capacitive fast path, comparator-driven charge pump on C_BIG} -600 -520 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=outn}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=cmc}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=vcm}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=phi1e}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=phi1eb}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=phi2}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=phi2b}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 -350 0 0 {name=CFB_P model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -380 0 1 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} -200 -320 0 1 {name=l12 sig_type=std_logic lab=cmc}
T {fast path, light load on the outputs} -140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -350 0 0 {name=CFB_N model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -380 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -320 0 1 {name=l14 sig_type=std_logic lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 250 -350 0 0 {name=CBIG model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 250 -380 0 1 {name=l15 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 250 -320 0 1 {name=l16 sig_type=std_logic lab=vss}
T {holds the steering bias between cycles} 310 -360 0 0 0.2 0.2 {}
T {common-mode comparator, fires as phi2 falls, before the ringamp resets} -200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MCT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=ct}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tail} 90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=MCI1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l21 sig_type=std_logic lab=dp}
C {lab_pin.sym} -220 150 0 0 {name=l22 sig_type=std_logic lab=ocm}
C {lab_pin.sym} -180 180 0 1 {name=l23 sig_type=std_logic lab=ct}
C {lab_pin.sym} -180 150 0 1 {name=l24 sig_type=std_logic lab=vss}
T {inputs: sensed common mode against vcm} -110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 150 0 0 {name=MCI2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l25 sig_type=std_logic lab=dp}
C {lab_pin.sym} -120 150 0 0 {name=l26 sig_type=std_logic lab=ocm}
C {lab_pin.sym} -80 180 0 1 {name=l27 sig_type=std_logic lab=ct}
C {lab_pin.sym} -80 150 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MCI3 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l29 sig_type=std_logic lab=dn}
C {lab_pin.sym} 80 150 0 0 {name=l30 sig_type=std_logic lab=ref}
C {lab_pin.sym} 120 180 0 1 {name=l31 sig_type=std_logic lab=ct}
C {lab_pin.sym} 120 150 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MCI4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l33 sig_type=std_logic lab=dn}
C {lab_pin.sym} 180 150 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 180 0 1 {name=l35 sig_type=std_logic lab=ct}
C {lab_pin.sym} 220 150 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -700 -350 0 0 {name=CSN_P model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} -700 -380 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} -700 -320 0 1 {name=l38 sig_type=std_logic lab=ocm}
T {sense caps: linear average of the outputs} -640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 -350 0 0 {name=CSN_N model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} -500 -380 0 1 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} -500 -320 0 1 {name=l40 sig_type=std_logic lab=ocm}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -200 0 0 {name=MSZ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -230 0 1 {name=l41 sig_type=std_logic lab=ocm}
C {lab_pin.sym} -720 -200 0 0 {name=l42 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -680 -170 0 1 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -680 -200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {zeroes ocm on phi1e} -610 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=MSZ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 1 {name=l45 sig_type=std_logic lab=ocm}
C {lab_pin.sym} -520 -200 0 0 {name=l46 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} -480 -170 0 1 {name=l47 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -480 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -300 -350 0 0 {name=CRF_P model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -380 0 1 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -320 0 1 {name=l50 sig_type=std_logic lab=ref}
T {replica of the sense caps} -240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -350 0 0 {name=CRF_N model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -380 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -100 -320 0 1 {name=l52 sig_type=std_logic lab=ref}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=MSZ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l53 sig_type=std_logic lab=ref}
C {lab_pin.sym} -320 -200 0 0 {name=l54 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -280 -170 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -280 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MSZ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l57 sig_type=std_logic lab=ref}
C {lab_pin.sym} -120 -200 0 0 {name=l58 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} -80 -170 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 -200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 0 0 0 {name=MCL1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 1 {name=l61 sig_type=std_logic lab=op}
C {lab_pin.sym} -170 0 0 0 {name=l62 sig_type=std_logic lab=on}
C {lab_pin.sym} -130 30 0 1 {name=l63 sig_type=std_logic lab=dp}
C {lab_pin.sym} -130 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {latch} -60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=MCL2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l65 sig_type=std_logic lab=on}
C {lab_pin.sym} 130 0 0 0 {name=l66 sig_type=std_logic lab=op}
C {lab_pin.sym} 170 30 0 1 {name=l67 sig_type=std_logic lab=dn}
C {lab_pin.sym} 170 0 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -120 0 0 {name=MCL3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -150 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 -120 0 0 {name=l70 sig_type=std_logic lab=on}
C {lab_pin.sym} -130 -90 0 1 {name=l71 sig_type=std_logic lab=op}
C {lab_pin.sym} -130 -120 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -120 0 0 {name=MCL4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -150 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 -120 0 0 {name=l74 sig_type=std_logic lab=op}
C {lab_pin.sym} 170 -90 0 1 {name=l75 sig_type=std_logic lab=on}
C {lab_pin.sym} 170 -120 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -120 0 0 {name=MCR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -150 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -470 -120 0 0 {name=l78 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -430 -90 0 1 {name=l79 sig_type=std_logic lab=op}
C {lab_pin.sym} -430 -120 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {reset while phi2 is high} -360 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -120 0 0 {name=MCR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -150 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 -120 0 0 {name=l82 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 470 -90 0 1 {name=l83 sig_type=std_logic lab=on}
C {lab_pin.sym} 470 -120 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 50 0 0 {name=MCR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 20 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -470 50 0 0 {name=l86 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -430 80 0 1 {name=l87 sig_type=std_logic lab=dp}
C {lab_pin.sym} -430 50 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 50 0 0 {name=MCR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 20 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 50 0 0 {name=l90 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 470 80 0 1 {name=l91 sig_type=std_logic lab=dn}
C {lab_pin.sym} 470 50 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -150 0 0 {name=l94 sig_type=std_logic lab=op}
C {lab_pin.sym} 720 -120 0 1 {name=l95 sig_type=std_logic lab=up}
C {lab_pin.sym} 720 -150 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {output inverters, equal load on op and on} 790 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l97 sig_type=std_logic lab=up}
C {lab_pin.sym} 680 -50 0 0 {name=l98 sig_type=std_logic lab=op}
C {lab_pin.sym} 720 -20 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -50 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=l102 sig_type=std_logic lab=on}
C {lab_pin.sym} 920 -120 0 1 {name=l103 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 920 -150 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -80 0 1 {name=l105 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 880 -50 0 0 {name=l106 sig_type=std_logic lab=on}
C {lab_pin.sym} 920 -20 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -50 0 1 {name=l108 sig_type=std_logic lab=vss}
T {charge pump: C_SMALL to a rail on phi1e, shared with cmc on phi2} -200 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 550 0 0 {name=MPU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 520 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 550 0 0 {name=l110 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} -180 580 0 1 {name=l111 sig_type=std_logic lab=pu}
C {lab_pin.sym} -180 550 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {up: CM above vcm, raise cmc} -110 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 650 0 0 {name=MPU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 620 0 1 {name=l113 sig_type=std_logic lab=pu}
C {lab_pin.sym} -220 650 0 0 {name=l114 sig_type=std_logic lab=op}
C {lab_pin.sym} -180 680 0 1 {name=l115 sig_type=std_logic lab=cs}
C {lab_pin.sym} -180 650 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 750 0 0 {name=MPD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 720 0 1 {name=l117 sig_type=std_logic lab=cs}
C {lab_pin.sym} -220 750 0 0 {name=l118 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} -180 780 0 1 {name=l119 sig_type=std_logic lab=pd}
C {lab_pin.sym} -180 750 0 1 {name=l120 sig_type=std_logic lab=vss}
T {down: CM below vcm} -110 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 850 0 0 {name=MPD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 820 0 1 {name=l121 sig_type=std_logic lab=pd}
C {lab_pin.sym} -220 850 0 0 {name=l122 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -180 880 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 850 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=CSMALL model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 1 {name=l125 sig_type=std_logic lab=cs}
C {lab_pin.sym} 100 730 0 1 {name=l126 sig_type=std_logic lab=vss}
T {step about 4 % of the cmc node} 160 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MSH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l127 sig_type=std_logic lab=cs}
C {lab_pin.sym} 280 650 0 0 {name=l128 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 320 680 0 1 {name=l129 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 320 650 0 1 {name=l130 sig_type=std_logic lab=vss}
T {share switch} 390 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MSH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l131 sig_type=std_logic lab=cs}
C {lab_pin.sym} 280 750 0 0 {name=l132 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 780 0 1 {name=l133 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 320 750 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -400 0 0 {name=lup lab=up}
C {capa.sym} 700 300 0 0 {name=cw_cmc value=3f}
C {lab_pin.sym} 700 270 0 1 {name=l135 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 700 330 0 1 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 780 300 0 0 {name=cw_op value=1f}
C {lab_pin.sym} 780 270 0 1 {name=l137 sig_type=std_logic lab=op}
C {lab_pin.sym} 780 330 0 1 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 860 300 0 0 {name=cw_on value=1f}
C {lab_pin.sym} 860 270 0 1 {name=l139 sig_type=std_logic lab=on}
C {lab_pin.sym} 860 330 0 1 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 940 300 0 0 {name=cw_dp value=1f}
C {lab_pin.sym} 940 270 0 1 {name=l141 sig_type=std_logic lab=dp}
C {lab_pin.sym} 940 330 0 1 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 1020 300 0 0 {name=cw_dn value=1f}
C {lab_pin.sym} 1020 270 0 1 {name=l143 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 330 0 1 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 1100 300 0 0 {name=cw_cs value=1f}
C {lab_pin.sym} 1100 270 0 1 {name=l145 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1100 330 0 1 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 1180 300 0 0 {name=cw_ocm value=1f}
C {lab_pin.sym} 1180 270 0 1 {name=l147 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 1180 330 0 1 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 1260 300 0 0 {name=cw_ref value=1f}
C {lab_pin.sym} 1260 270 0 1 {name=l149 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1260 330 0 1 {name=l150 sig_type=std_logic lab=vss}
