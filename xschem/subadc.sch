v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sub-ADC, two comparators at plus and minus Vref/4} 0 -1000 0 0 0.2 0.2 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=vinp}
C {ipin.sym} -400 -860 0 0 {name=p2 lab=vinn}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=vrefp}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -400 -740 0 0 {name=p5 lab=clk_cmp}
C {ipin.sym} -400 -540 0 0 {name=p10 lab=phi1}
C {ipin.sym} -400 -500 0 0 {name=p11 lab=phi1e}
C {opin.sym} -400 -700 0 0 {name=p6 lab=hi}
C {opin.sym} -400 -660 0 0 {name=p7 lab=lo}
C {iopin.sym} -400 -620 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -880 0 0 {name=R1 w=1e-6 l=46.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -910 0 1 {name=l10 sig_type=std_logic lab=ladder_top}
C {lab_pin.sym} 0 -850 0 1 {name=l11 sig_type=std_logic lab=ladder1}
C {sg13g2_pr/rppd.sym} 0 -780 0 0 {name=R2 w=1e-6 l=47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -810 0 1 {name=l12 sig_type=std_logic lab=ladder1}
C {lab_pin.sym} 0 -750 0 1 {name=l13 sig_type=std_logic lab=ladder2}
C {sg13g2_pr/rppd.sym} 0 -680 0 0 {name=R3 w=1e-6 l=47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -710 0 1 {name=l14 sig_type=std_logic lab=ladder2}
C {lab_pin.sym} 0 -650 0 1 {name=l15 sig_type=std_logic lab=ladder_tapp}
C {sg13g2_pr/rppd.sym} 0 -580 0 0 {name=R4 w=1e-6 l=47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -610 0 1 {name=l16 sig_type=std_logic lab=ladder_tapp}
C {lab_pin.sym} 0 -550 0 1 {name=l17 sig_type=std_logic lab=ladder3}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R5 w=1e-6 l=47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 1 {name=l18 sig_type=std_logic lab=ladder3}
C {lab_pin.sym} 0 -450 0 1 {name=l19 sig_type=std_logic lab=ladder_tapn}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=R6 w=1e-6 l=47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -410 0 1 {name=l20 sig_type=std_logic lab=ladder_tapn}
C {lab_pin.sym} 0 -350 0 1 {name=l21 sig_type=std_logic lab=ladder4}
C {sg13g2_pr/rppd.sym} 0 -280 0 0 {name=R7 w=1e-6 l=47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -310 0 1 {name=l22 sig_type=std_logic lab=ladder4}
C {lab_pin.sym} 0 -250 0 1 {name=l23 sig_type=std_logic lab=ladder5}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=R8 w=1e-6 l=46.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -210 0 1 {name=l24 sig_type=std_logic lab=ladder5}
C {lab_pin.sym} 0 -150 0 1 {name=l25 sig_type=std_logic lab=ladder_bottom}
T {eight 12 k units, 6 uA at tt in track; the end units are shortened by their switches} 30 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -630 0 1 {name=l26 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 200 -570 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=C2 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 1 {name=l28 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 200 -370 0 1 {name=l29 sig_type=std_logic lab=vss}
T {4 pF a tap keeps the kick under 2 mV} 230 -390 0 0 0.2 0.2 {}
C {strongarm.sym} 600 -700 0 0 {name=xhi}
C {lab_pin.sym} 500 -750 0 0 {name=l30 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 500 -730 0 0 {name=l31 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 500 -710 0 0 {name=l32 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 500 -690 0 0 {name=l33 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 500 -650 0 0 {name=l34 sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} 700 -720 0 1 {name=l35 sig_type=std_logic lab=outp_hi}
C {lab_pin.sym} 700 -680 0 1 {name=l36 sig_type=std_logic lab=outn_hi}
C {lab_pin.sym} 600 -790 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -610 0 1 {name=l38 sig_type=std_logic lab=vss}
C {strongarm.sym} 600 -300 0 0 {name=xlo}
C {lab_pin.sym} 500 -350 0 0 {name=l39 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 500 -330 0 0 {name=l40 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 500 -310 0 0 {name=l41 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 500 -290 0 0 {name=l42 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 500 -250 0 0 {name=l43 sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} 700 -320 0 1 {name=l44 sig_type=std_logic lab=outp_lo}
C {lab_pin.sym} 700 -280 0 1 {name=l45 sig_type=std_logic lab=outn_lo}
C {lab_pin.sym} 600 -390 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -210 0 1 {name=l47 sig_type=std_logic lab=vss}
T {lower comparator takes the taps crossed} 450 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -900 0 0 {name=l48 sig_type=std_logic lab=outn_hi}
C {lab_pin.sym} 1020 -930 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -870 0 1 {name=l50 sig_type=std_logic lab=set_hi}
C {lab_pin.sym} 1020 -900 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -800 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -800 0 0 {name=l52 sig_type=std_logic lab=outn_hi}
C {lab_pin.sym} 1020 -830 0 1 {name=l53 sig_type=std_logic lab=set_hi}
C {lab_pin.sym} 1020 -770 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -800 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -900 0 0 {name=l56 sig_type=std_logic lab=outp_hi}
C {lab_pin.sym} 1220 -930 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -870 0 1 {name=l58 sig_type=std_logic lab=reset_hi}
C {lab_pin.sym} 1220 -900 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -800 0 0 {name=l60 sig_type=std_logic lab=outp_hi}
C {lab_pin.sym} 1220 -830 0 1 {name=l61 sig_type=std_logic lab=reset_hi}
C {lab_pin.sym} 1220 -770 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -800 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l64 sig_type=std_logic lab=outn_lo}
C {lab_pin.sym} 1020 -430 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -370 0 1 {name=l66 sig_type=std_logic lab=set_lo}
C {lab_pin.sym} 1020 -400 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l68 sig_type=std_logic lab=outn_lo}
C {lab_pin.sym} 1020 -330 0 1 {name=l69 sig_type=std_logic lab=set_lo}
C {lab_pin.sym} 1020 -270 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l72 sig_type=std_logic lab=outp_lo}
C {lab_pin.sym} 1220 -430 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l74 sig_type=std_logic lab=reset_lo}
C {lab_pin.sym} 1220 -400 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l76 sig_type=std_logic lab=outp_lo}
C {lab_pin.sym} 1220 -330 0 1 {name=l77 sig_type=std_logic lab=reset_lo}
C {lab_pin.sym} 1220 -270 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l79 sig_type=std_logic lab=vss}
T {equal inverters keep both comparator outputs loaded alike in every latch state} 1000 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -900 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -900 0 0 {name=l80 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1520 -930 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -870 0 1 {name=l82 sig_type=std_logic lab=hi_stack}
C {lab_pin.sym} 1520 -900 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -800 0 0 {name=l84 sig_type=std_logic lab=reset_hi}
C {lab_pin.sym} 1520 -830 0 1 {name=l85 sig_type=std_logic lab=hi_stack}
C {lab_pin.sym} 1520 -770 0 1 {name=l86 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1520 -800 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -650 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -650 0 0 {name=l88 sig_type=std_logic lab=reset_hi}
C {lab_pin.sym} 1520 -680 0 1 {name=l89 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1520 -620 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -650 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -650 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -650 0 0 {name=l92 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1720 -680 0 1 {name=l93 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1720 -620 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -650 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -900 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -900 0 0 {name=l96 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1820 -930 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -870 0 1 {name=l98 sig_type=std_logic lab=hib_stack}
C {lab_pin.sym} 1820 -900 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -800 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -800 0 0 {name=l100 sig_type=std_logic lab=set_hi}
C {lab_pin.sym} 1820 -830 0 1 {name=l101 sig_type=std_logic lab=hib_stack}
C {lab_pin.sym} 1820 -770 0 1 {name=l102 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1820 -800 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -650 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -650 0 0 {name=l104 sig_type=std_logic lab=set_hi}
C {lab_pin.sym} 1820 -680 0 1 {name=l105 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1820 -620 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -650 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -650 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -650 0 0 {name=l108 sig_type=std_logic lab=hi}
C {lab_pin.sym} 2020 -680 0 1 {name=l109 sig_type=std_logic lab=hib}
C {lab_pin.sym} 2020 -620 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -650 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l112 sig_type=std_logic lab=lob}
C {lab_pin.sym} 1520 -430 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -370 0 1 {name=l114 sig_type=std_logic lab=lo_stack}
C {lab_pin.sym} 1520 -400 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l116 sig_type=std_logic lab=reset_lo}
C {lab_pin.sym} 1520 -330 0 1 {name=l117 sig_type=std_logic lab=lo_stack}
C {lab_pin.sym} 1520 -270 0 1 {name=l118 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1520 -300 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l120 sig_type=std_logic lab=reset_lo}
C {lab_pin.sym} 1520 -180 0 1 {name=l121 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1520 -120 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -150 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -150 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -150 0 0 {name=l124 sig_type=std_logic lab=lob}
C {lab_pin.sym} 1720 -180 0 1 {name=l125 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1720 -120 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -150 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l128 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1820 -430 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -370 0 1 {name=l130 sig_type=std_logic lab=lob_stack}
C {lab_pin.sym} 1820 -400 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M82 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l132 sig_type=std_logic lab=set_lo}
C {lab_pin.sym} 1820 -330 0 1 {name=l133 sig_type=std_logic lab=lob_stack}
C {lab_pin.sym} 1820 -270 0 1 {name=l134 sig_type=std_logic lab=lob}
C {lab_pin.sym} 1820 -300 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l136 sig_type=std_logic lab=set_lo}
C {lab_pin.sym} 1820 -180 0 1 {name=l137 sig_type=std_logic lab=lob}
C {lab_pin.sym} 1820 -120 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -150 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=M84 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -150 0 0 {name=l140 sig_type=std_logic lab=lo}
C {lab_pin.sym} 2020 -180 0 1 {name=l141 sig_type=std_logic lab=lob}
C {lab_pin.sym} 2020 -120 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -150 0 1 {name=l143 sig_type=std_logic lab=vss}
T {NOR latch holds while both comparators sit in reset} 1500 -960 0 0 0.2 0.2 {}
T {inverters minimum, NOR sized for 10 fF} 1000 -200 0 0 0.2 0.2 {}
C {capa.sym} 2300 -800 0 0 {name=cw_tapp m=1 value=5f}
C {lab_pin.sym} 2300 -830 0 1 {name=l144 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 2300 -770 0 1 {name=l145 sig_type=std_logic lab=vss}
C {capa.sym} 2400 -800 0 0 {name=cw_tapn m=1 value=5f}
C {lab_pin.sym} 2400 -830 0 1 {name=l146 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 2400 -770 0 1 {name=l147 sig_type=std_logic lab=vss}
C {capa.sym} 2300 -600 0 0 {name=cw_vinp m=1 value=5f}
C {lab_pin.sym} 2300 -630 0 1 {name=l148 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 2300 -570 0 1 {name=l149 sig_type=std_logic lab=vss}
C {capa.sym} 2400 -600 0 0 {name=cw_vinn m=1 value=5f}
C {lab_pin.sym} 2400 -630 0 1 {name=l150 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 2400 -570 0 1 {name=l151 sig_type=std_logic lab=vss}
C {capa.sym} 2300 -400 0 0 {name=cw_hi m=1 value=3f}
C {lab_pin.sym} 2300 -430 0 1 {name=l152 sig_type=std_logic lab=hi}
C {lab_pin.sym} 2300 -370 0 1 {name=l153 sig_type=std_logic lab=vss}
C {capa.sym} 2400 -400 0 0 {name=cw_lo m=1 value=3f}
C {lab_pin.sym} 2400 -430 0 1 {name=l154 sig_type=std_logic lab=lo}
C {lab_pin.sym} 2400 -370 0 1 {name=l155 sig_type=std_logic lab=vss}
C {capa.sym} 2500 -400 0 0 {name=cw_clk_cmp m=1 value=5f}
C {lab_pin.sym} 2500 -430 0 1 {name=l156 sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} 2500 -370 0 1 {name=l157 sig_type=std_logic lab=vss}
T {Ladder on the references only in track, taps held on their capacitors in amplify} -400 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -1400 0 0 {name=MS1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -1400 0 0 {name=l_ms1_g sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} -280 -1430 0 1 {name=l_ms1_t sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -280 -1370 0 1 {name=l_ms1_b sig_type=std_logic lab=ladder_top}
C {lab_pin.sym} -280 -1400 0 1 {name=l_ms1_x sig_type=std_logic lab=vdd}
T {about 200 ohm, R1 is shortened by as much} -250 -1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -1300 0 0 {name=MS2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -1300 0 0 {name=l_ms2_g sig_type=std_logic lab=phi1}
C {lab_pin.sym} -280 -1330 0 1 {name=l_ms2_t sig_type=std_logic lab=ladder_bottom}
C {lab_pin.sym} -280 -1270 0 1 {name=l_ms2_b sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -280 -1300 0 1 {name=l_ms2_x sig_type=std_logic lab=vss}
T {about 180 ohm at tt, 400 ohm at ss_cold, R8 is shortened} -250 -1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1400 0 0 {name=MS3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -1400 0 0 {name=l_ms3_g sig_type=std_logic lab=tap_en}
C {lab_pin.sym} 320 -1430 0 1 {name=l_ms3_t sig_type=std_logic lab=ladder_tapp}
C {lab_pin.sym} 320 -1370 0 1 {name=l_ms3_b sig_type=std_logic lab=tapp}
C {lab_pin.sym} 320 -1400 0 1 {name=l_ms3_x sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1400 0 0 {name=MS4 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -1400 0 0 {name=l_ms4_g sig_type=std_logic lab=tap_enb}
C {lab_pin.sym} 520 -1430 0 1 {name=l_ms4_t sig_type=std_logic lab=ladder_tapp}
C {lab_pin.sym} 520 -1370 0 1 {name=l_ms4_b sig_type=std_logic lab=tapp}
C {lab_pin.sym} 520 -1400 0 1 {name=l_ms4_x sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1300 0 0 {name=MS5 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -1300 0 0 {name=l_ms5_g sig_type=std_logic lab=tap_en}
C {lab_pin.sym} 320 -1330 0 1 {name=l_ms5_t sig_type=std_logic lab=ladder_tapn}
C {lab_pin.sym} 320 -1270 0 1 {name=l_ms5_b sig_type=std_logic lab=tapn}
C {lab_pin.sym} 320 -1300 0 1 {name=l_ms5_x sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1300 0 0 {name=MS6 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -1300 0 0 {name=l_ms6_g sig_type=std_logic lab=tap_enb}
C {lab_pin.sym} 520 -1330 0 1 {name=l_ms6_t sig_type=std_logic lab=ladder_tapn}
C {lab_pin.sym} 520 -1270 0 1 {name=l_ms6_b sig_type=std_logic lab=tapn}
C {lab_pin.sym} 520 -1300 0 1 {name=l_ms6_x sig_type=std_logic lab=vdd}
T {no DC through the tap gates, so small for little charge; L = 0.3 um keeps 0.53 to 0.68 V within reach at ss_cold} 300 -1240 0 0 0.2 0.2 {}
T {Tap gates close once the ladder has settled after phi1 rises, and open as phi1e falls} 900 -1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1400 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -1400 0 0 {name=l_md1_g sig_type=std_logic lab=phi1}
C {lab_pin.sym} 920 -1430 0 1 {name=l_md1_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -1370 0 1 {name=l_md1_b sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 920 -1400 0 1 {name=l_md1_x sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1300 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -1300 0 0 {name=l_md2_g sig_type=std_logic lab=phi1}
C {lab_pin.sym} 920 -1330 0 1 {name=l_md2_t sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 920 -1270 0 1 {name=l_md2_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -1300 0 1 {name=l_md2_x sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -1350 0 0 {name=RD1 w=0.5e-6 l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -1380 0 1 {name=l_rd1_t sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1100 -1320 0 1 {name=l_rd1_b sig_type=std_logic lab=late_rc}
C {sg13g2_pr/cap_cmim.sym} 1200 -1350 0 0 {name=CD1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -1380 0 1 {name=l_cd1_t sig_type=std_logic lab=late_rc}
C {lab_pin.sym} 1200 -1320 0 1 {name=l_cd1_b sig_type=std_logic lab=vss}
T {49 k and 100 fF, 3.3 ns at tt, about five ladder time constants} 1100 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1400 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -1400 0 0 {name=l_md3_g sig_type=std_logic lab=late_rc}
C {lab_pin.sym} 1420 -1430 0 1 {name=l_md3_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -1370 0 1 {name=l_md3_b sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1420 -1400 0 1 {name=l_md3_x sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1300 0 0 {name=MD4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -1300 0 0 {name=l_md4_g sig_type=std_logic lab=late_rc}
C {lab_pin.sym} 1420 -1330 0 1 {name=l_md4_t sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1420 -1270 0 1 {name=l_md4_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -1300 0 1 {name=l_md4_x sig_type=std_logic lab=vss}
T {long gates limit the through current on the slow edge} 1450 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1400 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -1400 0 0 {name=l_md5_g sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1620 -1430 0 1 {name=l_md5_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -1370 0 1 {name=l_md5_b sig_type=std_logic lab=late}
C {lab_pin.sym} 1620 -1400 0 1 {name=l_md5_x sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1300 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -1300 0 0 {name=l_md6_g sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1620 -1330 0 1 {name=l_md6_t sig_type=std_logic lab=late}
C {lab_pin.sym} 1620 -1270 0 1 {name=l_md6_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -1300 0 1 {name=l_md6_x sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1400 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -1400 0 0 {name=l_md7_g sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1820 -1430 0 1 {name=l_md7_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -1370 0 1 {name=l_md7_b sig_type=std_logic lab=tap_enb}
C {lab_pin.sym} 1820 -1400 0 1 {name=l_md7_x sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1400 0 0 {name=MD8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -1400 0 0 {name=l_md8_g sig_type=std_logic lab=late}
C {lab_pin.sym} 2020 -1430 0 1 {name=l_md8_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -1370 0 1 {name=l_md8_b sig_type=std_logic lab=tap_enb}
C {lab_pin.sym} 2020 -1400 0 1 {name=l_md8_x sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1300 0 0 {name=MD9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -1300 0 0 {name=l_md9_g sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1820 -1330 0 1 {name=l_md9_t sig_type=std_logic lab=tap_enb}
C {lab_pin.sym} 1820 -1270 0 1 {name=l_md9_b sig_type=std_logic lab=tap_stack}
C {lab_pin.sym} 1820 -1300 0 1 {name=l_md9_x sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1300 0 0 {name=MD10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -1300 0 0 {name=l_md10_g sig_type=std_logic lab=late}
C {lab_pin.sym} 2020 -1330 0 1 {name=l_md10_t sig_type=std_logic lab=tap_stack}
C {lab_pin.sym} 2020 -1270 0 1 {name=l_md10_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -1300 0 1 {name=l_md10_x sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1400 0 0 {name=MD11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -1400 0 0 {name=l_md11_g sig_type=std_logic lab=tap_enb}
C {lab_pin.sym} 2220 -1430 0 1 {name=l_md11_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -1370 0 1 {name=l_md11_b sig_type=std_logic lab=tap_en}
C {lab_pin.sym} 2220 -1400 0 1 {name=l_md11_x sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1300 0 0 {name=MD12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -1300 0 0 {name=l_md12_g sig_type=std_logic lab=tap_enb}
C {lab_pin.sym} 2220 -1330 0 1 {name=l_md12_t sig_type=std_logic lab=tap_en}
C {lab_pin.sym} 2220 -1270 0 1 {name=l_md12_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -1300 0 1 {name=l_md12_x sig_type=std_logic lab=vss}
C {capa.sym} 2500 -600 0 0 {name=cw_phi1 m=1 value=3f}
C {lab_pin.sym} 2500 -630 0 1 {name=l_cw_phi1_t sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2500 -570 0 1 {name=l_cw_phi1_b sig_type=std_logic lab=vss}
C {capa.sym} 2600 -600 0 0 {name=cw_phi1e m=1 value=3f}
C {lab_pin.sym} 2600 -630 0 1 {name=l_cw_phi1e_t sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 2600 -570 0 1 {name=l_cw_phi1e_b sig_type=std_logic lab=vss}
