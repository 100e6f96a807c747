v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped bottom-plate switch} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {opin.sym} -400 40 0 0 {name=p2 lab=out_s}
C {opin.sym} -400 80 0 0 {name=p3 lab=out_f}
C {ipin.sym} -400 120 0 0 {name=p4 lab=phi1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=phi1b}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Ms l=0.13u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=out_s}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=boost_bot}
T {in the isolated p-well (Diso), body on boost_bot: Ron 15 to 16 ohm over 0.3 to 0.9 V at ss_cold (limit 30)} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mf l=0.13u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 520 -30 0 1 {name=l6 sig_type=std_logic lab=vin}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=out_f}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=boost_bot}
T {same as Ms, Cf side} 590 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Min l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=boost_bot}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=boost_bot}
T {small, so Mbot overpowers it when phi1 falls} 1090 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cboost model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 sig_type=std_logic lab=boost_top}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=boost_bot}
T {3 pF, six times the gate load, boost about 0.9 vdd} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=Cbot model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l15 sig_type=std_logic lab=boost_bot}
C {lab_pin.sym} 500 230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {0.94 pF, keeps boost_bot above -30 mV while the gate starts} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Mchg l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 170 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=l19 sig_type=std_logic lab=boost_top}
C {lab_pin.sym} 1020 200 0 1 {name=l20 sig_type=std_logic lab=boost_top}
T {recharges Cboost in hold, wide to hold boost_top at vdd as the gate starts} 1090 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=Mbot l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l21 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1520 170 0 1 {name=l22 sig_type=std_logic lab=boost_bot}
C {lab_pin.sym} 1520 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2x Min, pulls boost_bot down against it at phi1 fall; in the substrate, since in the well its vss source would be forward biased by vin} 1590 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=Mtop l=0.13u w=16u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l25 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2020 170 0 1 {name=l26 sig_type=std_logic lab=boost_top}
C {lab_pin.sym} 2020 230 0 1 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2020 200 0 1 {name=l28 sig_type=std_logic lab=boost_top}
T {gate follows boost_top down at phi1 fall} 2090 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mgpu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l29 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 370 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {lifts gate_p at phi1 fall, stronger than Mgp2} 90 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=Mgp1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l33 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 520 370 0 1 {name=l34 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 520 430 0 1 {name=l35 sig_type=std_logic lab=boost_bot}
C {lab_pin.sym} 520 400 0 1 {name=l36 sig_type=std_logic lab=boost_bot}
T {starts Mtop at track; L = 0.3 um for its lower threshold, so that with Mgp3 it holds gate_p at mid-rail at ss_cold} 590 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mgp2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 370 0 1 {name=l38 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1020 430 0 1 {name=l39 sig_type=std_logic lab=boost_bot}
C {lab_pin.sym} 1020 400 0 1 {name=l40 sig_type=std_logic lab=boost_bot}
T {weak keeper, gate_p = boost_bot in track} 1090 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cgp model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l41 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 0 630 0 1 {name=l42 sig_type=std_logic lab=vss}
T {0.1 pF, absorbs the phi1 kick on gate_p} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mgd l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l43 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 770 0 1 {name=l44 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 830 0 1 {name=l45 sig_type=std_logic lab=boost_bot}
C {lab_pin.sym} 20 800 0 1 {name=l46 sig_type=std_logic lab=boost_bot}
T {gate pull-down into boost_bot, so Mbot is its cascode; gate - boost_bot stays under 1.32 V} 90 740 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=cw_gate m=1 value=10f}
C {lab_pin.sym} 0 970 0 1 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} 0 1030 0 1 {name=l48 sig_type=std_logic lab=vss}
T {estimate, gate trunk to two switches} 40 940 0 0 0.2 0.2 {}
C {capa.sym} 500 1000 0 0 {name=cw_boost_top m=1 value=20f}
C {lab_pin.sym} 500 970 0 1 {name=l49 sig_type=std_logic lab=boost_top}
C {lab_pin.sym} 500 1030 0 1 {name=l50 sig_type=std_logic lab=vss}
T {estimate, includes n-well of Mchg and Mtop} 540 940 0 0 0.2 0.2 {}
C {capa.sym} 1000 1000 0 0 {name=cw_boost_bot m=1 value=10f}
C {lab_pin.sym} 1000 970 0 1 {name=l51 sig_type=std_logic lab=boost_bot}
C {lab_pin.sym} 1000 1030 0 1 {name=l52 sig_type=std_logic lab=vss}
T {estimate} 1040 940 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=cw_out_s m=1 value=5f}
C {lab_pin.sym} 1500 970 0 1 {name=l53 sig_type=std_logic lab=out_s}
C {lab_pin.sym} 1500 1030 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 2000 1000 0 0 {name=cw_out_f m=1 value=5f}
C {lab_pin.sym} 2000 970 0 1 {name=l55 sig_type=std_logic lab=out_f}
C {lab_pin.sym} 2000 1030 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/isolbox.sym} 2500 200 0 0 {name=Diso model=isolbox l=15u w=18u spiceprefix=X}
C {lab_pin.sym} 2500 140 0 1 {name=l57 sig_type=std_logic lab=boost_bot}
C {lab_pin.sym} 2500 200 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 260 0 1 {name=l59 sig_type=std_logic lab=vss}
T {isolated p-well of Ms, Mf, Min, Mgp1, Mgp2 and Mgd: the well is boost_bot, at vin in track and at vss in hold; n-isolation at vdd} 2590 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=Mgp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l60 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1520 370 0 1 {name=l61 sig_type=std_logic lab=boost_bot}
C {lab_pin.sym} 1520 430 0 1 {name=l62 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1520 400 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {with Mgp1 a transmission gate that holds gate_p on boost_bot through track at every input; without it gate_p lagged boost_bot by up to 0.2 V at high vin and drew a slow, signal-dependent current from the input (sampler -108 dBc at tt)} 1590 340 0 0 0.2 0.2 {}
