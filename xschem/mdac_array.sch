v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flip-around capacitor array with sub-DAC switches} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in_s_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in_f_p}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in_s_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in_f_n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=x_p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=x_n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vout_p}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vout_n}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vrefp}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vcm}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vrefn}
C {ipin.sym} -400 440 0 0 {name=p12 lab=sel_p}
C {ipin.sym} -400 480 0 0 {name=p13 lab=sel_m}
C {ipin.sym} -400 520 0 0 {name=p14 lab=sel_n}
C {ipin.sym} -400 560 0 0 {name=p15 lab=phi1}
C {ipin.sym} -400 600 0 0 {name=p16 lab=phi1b}
C {ipin.sym} -400 640 0 0 {name=p17 lab=phi1e}
C {ipin.sym} -400 680 0 0 {name=p18 lab=phi1eb}
C {ipin.sym} -400 720 0 0 {name=p19 lab=phi2d}
C {ipin.sym} -400 760 0 0 {name=p20 lab=phi2db}
C {iopin.sym} -400 800 0 0 {name=p21 lab=vdd}
C {iopin.sym} -400 840 0 0 {name=p22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cs_p1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=in_s_p}
T {62.5 fF unit, four make Cs} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cs_p2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l3 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 500 30 0 1 {name=l4 sig_type=std_logic lab=in_s_p}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Cs_p3 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1000 30 0 1 {name=l6 sig_type=std_logic lab=in_s_p}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Cs_p4 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l7 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1500 30 0 1 {name=l8 sig_type=std_logic lab=in_s_p}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cf_p1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 0 230 0 1 {name=l10 sig_type=std_logic lab=in_f_p}
T {62.5 fF unit, four make Cf} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=Cf_p2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l11 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 500 230 0 1 {name=l12 sig_type=std_logic lab=in_f_p}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=Cf_p3 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l13 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1000 230 0 1 {name=l14 sig_type=std_logic lab=in_f_p}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=Cf_p4 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l15 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1500 230 0 1 {name=l16 sig_type=std_logic lab=in_f_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mtop_np l=0.3u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sets the sampling instant; L = 0.3 um, whose threshold at ss_cold is 0.38 V against 0.50 V at 0.13 um, so the pair conducts in strong inversion at vcm (414 ohm at ss_cold)} 90 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=Mtop_pp l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l21 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 520 370 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 430 0 1 {name=l23 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 520 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS at 0.13 um; with the NMOS it injects little, and equally on both sides} 590 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mflip_np l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l25 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 1020 370 0 1 {name=l26 sig_type=std_logic lab=in_f_p}
C {lab_pin.sym} 1020 430 0 1 {name=l27 sig_type=std_logic lab=vout_p}
C {lab_pin.sym} 1020 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {in the amplify loop; NMOS at L = 0.3 um carries mid-rail at ss_cold (800 ohm at 0.6 V), small widths keep vout light} 1090 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=Mflip_pp l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l29 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 1520 370 0 1 {name=l30 sig_type=std_logic lab=vout_p}
C {lab_pin.sym} 1520 430 0 1 {name=l31 sig_type=std_logic lab=in_f_p}
C {lab_pin.sym} 1520 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mrst_np l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l33 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2020 370 0 1 {name=l34 sig_type=std_logic lab=vout_p}
C {lab_pin.sym} 2020 430 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {resets vout within track, light load on vout; L = 0.3 / 0.2 um so it settles at ss_cold} 2090 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mrst_pp l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l37 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 20 570 0 1 {name=l38 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=vout_p}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mrefp_p l=0.13u w=32u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l41 sig_type=std_logic lab=sel_pb}
C {lab_pin.sym} 20 770 0 1 {name=l42 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 830 0 1 {name=l43 sig_type=std_logic lab=in_s_p}
C {lab_pin.sym} 20 800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {R x Cs 31 ps at ss_cold, PMOS because vrefp is 0.9 V} 90 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=Mrefn_p l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l45 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 520 770 0 1 {name=l46 sig_type=std_logic lab=in_s_p}
C {lab_pin.sym} 520 830 0 1 {name=l47 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 520 800 0 1 {name=l48 sig_type=std_logic lab=vss}
T {NMOS because vrefn is 0.3 V, 24 ps} 590 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mcm_np l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l49 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 1020 770 0 1 {name=l50 sig_type=std_logic lab=in_s_p}
C {lab_pin.sym} 1020 830 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {vcm gate: NMOS at L = 0.3 um, PMOS at 0.2 um for threshold at ss_cold, 612 ohm there} 1090 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=Mcm_pp l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l53 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 1520 770 0 1 {name=l54 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 830 0 1 {name=l55 sig_type=std_logic lab=in_s_p}
C {lab_pin.sym} 1520 800 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Cs_n1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l57 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 0 1030 0 1 {name=l58 sig_type=std_logic lab=in_s_n}
T {62.5 fF unit, four make Cs} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=Cs_n2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l59 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 500 1030 0 1 {name=l60 sig_type=std_logic lab=in_s_n}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=Cs_n3 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l61 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1000 1030 0 1 {name=l62 sig_type=std_logic lab=in_s_n}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=Cs_n4 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l63 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1500 1030 0 1 {name=l64 sig_type=std_logic lab=in_s_n}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cf_n1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l65 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 0 1230 0 1 {name=l66 sig_type=std_logic lab=in_f_n}
T {62.5 fF unit, four make Cf} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1200 0 0 {name=Cf_n2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l67 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 500 1230 0 1 {name=l68 sig_type=std_logic lab=in_f_n}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=Cf_n3 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l69 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1000 1230 0 1 {name=l70 sig_type=std_logic lab=in_f_n}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=Cf_n4 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l71 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1500 1230 0 1 {name=l72 sig_type=std_logic lab=in_f_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Mtop_nn l=0.3u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l73 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 20 1370 0 1 {name=l74 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 20 1430 0 1 {name=l75 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=Mtop_pn l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1400 0 0 {name=l77 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 520 1370 0 1 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 1430 0 1 {name=l79 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 520 1400 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=Mflip_nn l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1400 0 0 {name=l81 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 1020 1370 0 1 {name=l82 sig_type=std_logic lab=in_f_n}
C {lab_pin.sym} 1020 1430 0 1 {name=l83 sig_type=std_logic lab=vout_n}
C {lab_pin.sym} 1020 1400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=Mflip_pn l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1400 0 0 {name=l85 sig_type=std_logic lab=phi2db}
C {lab_pin.sym} 1520 1370 0 1 {name=l86 sig_type=std_logic lab=vout_n}
C {lab_pin.sym} 1520 1430 0 1 {name=l87 sig_type=std_logic lab=in_f_n}
C {lab_pin.sym} 1520 1400 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=Mrst_nn l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1400 0 0 {name=l89 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2020 1370 0 1 {name=l90 sig_type=std_logic lab=vout_n}
C {lab_pin.sym} 2020 1430 0 1 {name=l91 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 1400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mrst_pn l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l93 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 20 1570 0 1 {name=l94 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1630 0 1 {name=l95 sig_type=std_logic lab=vout_n}
C {lab_pin.sym} 20 1600 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mrefp_n l=0.13u w=32u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l97 sig_type=std_logic lab=sel_nb}
C {lab_pin.sym} 20 1770 0 1 {name=l98 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 1830 0 1 {name=l99 sig_type=std_logic lab=in_s_n}
C {lab_pin.sym} 20 1800 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=Mrefn_n l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=l101 sig_type=std_logic lab=sel_p}
C {lab_pin.sym} 520 1770 0 1 {name=l102 sig_type=std_logic lab=in_s_n}
C {lab_pin.sym} 520 1830 0 1 {name=l103 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 520 1800 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=Mcm_nn l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=l105 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 1020 1770 0 1 {name=l106 sig_type=std_logic lab=in_s_n}
C {lab_pin.sym} 1020 1830 0 1 {name=l107 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 1800 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=Mcm_pn l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1800 0 0 {name=l109 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 1520 1770 0 1 {name=l110 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 1830 0 1 {name=l111 sig_type=std_logic lab=in_s_n}
C {lab_pin.sym} 1520 1800 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=Minv_n_sel_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l113 sig_type=std_logic lab=sel_p}
C {lab_pin.sym} 20 1970 0 1 {name=l114 sig_type=std_logic lab=sel_pb}
C {lab_pin.sym} 20 2030 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l116 sig_type=std_logic lab=vss}
T {drives one 32 um PMOS} 90 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=Minv_p_sel_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2000 0 0 {name=l117 sig_type=std_logic lab=sel_p}
C {lab_pin.sym} 520 1970 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2030 0 1 {name=l119 sig_type=std_logic lab=sel_pb}
C {lab_pin.sym} 520 2000 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=Minv_n_sel_m l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2000 0 0 {name=l121 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 1020 1970 0 1 {name=l122 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 1020 2030 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2000 0 1 {name=l124 sig_type=std_logic lab=vss}
T {drives two 48 um PMOS at L = 0.2 um} 1090 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=Minv_p_sel_m l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2000 0 0 {name=l125 sig_type=std_logic lab=sel_m}
C {lab_pin.sym} 1520 1970 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2030 0 1 {name=l127 sig_type=std_logic lab=sel_mb}
C {lab_pin.sym} 1520 2000 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=Minv_n_sel_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2000 0 0 {name=l129 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 2020 1970 0 1 {name=l130 sig_type=std_logic lab=sel_nb}
C {lab_pin.sym} 2020 2030 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2000 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=Minv_p_sel_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l133 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 20 2170 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l135 sig_type=std_logic lab=sel_nb}
C {lab_pin.sym} 20 2200 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {capa.sym} 0 2400 0 0 {name=cw_x_p m=1 value=8f}
C {lab_pin.sym} 0 2370 0 1 {name=l137 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 0 2430 0 1 {name=l138 sig_type=std_logic lab=vss}
T {estimate, top plates to the ringamp input} 40 2340 0 0 0.2 0.2 {}
C {capa.sym} 500 2400 0 0 {name=cw_x_n m=1 value=8f}
C {lab_pin.sym} 500 2370 0 1 {name=l139 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 500 2430 0 1 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2400 0 0 {name=cw_vout_p m=1 value=10f}
C {lab_pin.sym} 1000 2370 0 1 {name=l141 sig_type=std_logic lab=vout_p}
C {lab_pin.sym} 1000 2430 0 1 {name=l142 sig_type=std_logic lab=vss}
T {estimate, output trunk} 1040 2340 0 0 0.2 0.2 {}
C {capa.sym} 1500 2400 0 0 {name=cw_vout_n m=1 value=10f}
C {lab_pin.sym} 1500 2370 0 1 {name=l143 sig_type=std_logic lab=vout_n}
C {lab_pin.sym} 1500 2430 0 1 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 0 2600 0 0 {name=cw_in_s_p m=1 value=15f}
C {lab_pin.sym} 0 2570 0 1 {name=l145 sig_type=std_logic lab=in_s_p}
C {lab_pin.sym} 0 2630 0 1 {name=l146 sig_type=std_logic lab=vss}
T {estimate, bottom plate to substrate and trunk} 40 2540 0 0 0.2 0.2 {}
C {capa.sym} 500 2600 0 0 {name=cw_in_f_p m=1 value=15f}
C {lab_pin.sym} 500 2570 0 1 {name=l147 sig_type=std_logic lab=in_f_p}
C {lab_pin.sym} 500 2630 0 1 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2600 0 0 {name=cw_in_s_n m=1 value=15f}
C {lab_pin.sym} 1000 2570 0 1 {name=l149 sig_type=std_logic lab=in_s_n}
C {lab_pin.sym} 1000 2630 0 1 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2600 0 0 {name=cw_in_f_n m=1 value=15f}
C {lab_pin.sym} 1500 2570 0 1 {name=l151 sig_type=std_logic lab=in_f_n}
C {lab_pin.sym} 1500 2630 0 1 {name=l152 sig_type=std_logic lab=vss}
