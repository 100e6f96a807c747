v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four-input StrongARM comparator} 0 -900 0 0 0.2 0.2 {}
C {ipin.sym} -300 -800 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -760 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -720 0 0 {name=p3 lab=refp}
C {ipin.sym} -300 -680 0 0 {name=p4 lab=refn}
C {ipin.sym} -300 -640 0 0 {name=p5 lab=clk}
C {opin.sym} -300 -600 0 0 {name=p6 lab=outp}
C {opin.sym} -300 -560 0 0 {name=p7 lab=outn}
C {iopin.sym} -300 -520 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -480 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -730 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=l12 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -700 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -730 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -670 0 1 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -700 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -700 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -730 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -670 0 1 {name=l20 sig_type=std_logic lab=pn}
C {lab_pin.sym} 420 -700 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -700 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 -730 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -670 0 1 {name=l24 sig_type=std_logic lab=pp}
C {lab_pin.sym} 620 -700 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {small, reset only} 690 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=M7 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -550 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -580 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -520 0 1 {name=l28 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -550 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -550 0 0 {name=M8 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -550 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -580 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -520 0 1 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -550 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M5 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -430 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -370 0 1 {name=l36 sig_type=std_logic lab=pn}
C {lab_pin.sym} 20 -400 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M6 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -430 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -370 0 1 {name=l40 sig_type=std_logic lab=pp}
C {lab_pin.sym} 220 -400 0 1 {name=l41 sig_type=std_logic lab=vss}
T {0.6 um2 for offset, short L for speed at ss_cold} 290 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -280 0 1 {name=l43 sig_type=std_logic lab=pn}
C {lab_pin.sym} 20 -220 0 1 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -250 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -250 0 0 {name=l46 sig_type=std_logic lab=refn}
C {lab_pin.sym} 220 -280 0 1 {name=l47 sig_type=std_logic lab=pn}
C {lab_pin.sym} 220 -220 0 1 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -250 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=M3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -250 0 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -280 0 1 {name=l51 sig_type=std_logic lab=pp}
C {lab_pin.sym} 420 -220 0 1 {name=l52 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -250 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l54 sig_type=std_logic lab=refp}
C {lab_pin.sym} 620 -280 0 1 {name=l55 sig_type=std_logic lab=pp}
C {lab_pin.sym} 620 -220 0 1 {name=l56 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -250 0 1 {name=l57 sig_type=std_logic lab=vss}
T {both pairs alike, 2 um2 each for 3 sigma under 30 mV} 690 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -130 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -70 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l61 sig_type=std_logic lab=vss}
T {2u, wider is no faster at ss_cold} 390 -110 0 0 0.2 0.2 {}
C {capa.sym} 900 -550 0 0 {name=cw_outp m=1 value=2f}
C {lab_pin.sym} 900 -580 0 1 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 -520 0 1 {name=l63 sig_type=std_logic lab=vss}
C {capa.sym} 1000 -550 0 0 {name=cw_outn m=1 value=2f}
C {lab_pin.sym} 1000 -580 0 1 {name=l64 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 -520 0 1 {name=l65 sig_type=std_logic lab=vss}
C {capa.sym} 900 -350 0 0 {name=cw_pp m=1 value=1f}
C {lab_pin.sym} 900 -380 0 1 {name=l66 sig_type=std_logic lab=pp}
C {lab_pin.sym} 900 -320 0 1 {name=l67 sig_type=std_logic lab=vss}
C {capa.sym} 1000 -350 0 0 {name=cw_pn m=1 value=1f}
C {lab_pin.sym} 1000 -380 0 1 {name=l68 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1000 -320 0 1 {name=l69 sig_type=std_logic lab=vss}
