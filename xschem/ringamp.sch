v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ringamp: two self-resetting three-stage inverter chains} -600 -620 0 0 0.4 0.4 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -460 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -440 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -420 0 0 {name=p5 lab=cmc}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=dzn}
C {ipin.sym} -600 -380 0 0 {name=p7 lab=dzp}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=amp_en}
C {ipin.sym} -600 -340 0 0 {name=p9 lab=amp_enb}
C {iopin.sym} -600 -320 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=vss}
T {chain p} -200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=M1P_p l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l901 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -400 0 0 {name=l902 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -370 0 1 {name=l903 sig_type=std_logic lab=a_p}
C {lab_pin.sym} -180 -400 0 1 {name=l904 sig_type=std_logic lab=vdd}
T {stage 1: 2x PMOS puts the trip near vcm; 10 um keeps the input noise at ff_hot under 240 uV with the steering and diode loads} -110 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -280 0 0 {name=M1N_p l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -310 0 1 {name=l905 sig_type=std_logic lab=b_p}
C {lab_pin.sym} -220 -280 0 0 {name=l906 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -250 0 1 {name=l907 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -280 0 1 {name=l908 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MS1P_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l909 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 280 -400 0 0 {name=l910 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 320 -370 0 1 {name=l911 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 320 -400 0 1 {name=l912 sig_type=std_logic lab=vdd}
T {stage-1 gate, open while off; its drop is part of the dead zone} 390 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MS1N_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 1 {name=l913 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 280 -280 0 0 {name=l914 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 320 -250 0 1 {name=l915 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 320 -280 0 1 {name=l916 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MT1_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l917 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l918 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 820 -370 0 1 {name=l919 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 820 -400 0 1 {name=l920 sig_type=std_logic lab=vdd}
T {cmc steering, 40 % of stage 1: cmc settles at 0.62 V (tt) and 0.83 V (ff_hot) in settle} 890 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -280 0 0 {name=MT2_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=l921 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 780 -280 0 0 {name=l922 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 820 -250 0 1 {name=l923 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -280 0 1 {name=l924 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MD1_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l925 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l926 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 1320 -370 0 1 {name=l927 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 1320 -400 0 1 {name=l928 sig_type=std_logic lab=vdd}
T {diode loads, a fifth of stage 1: they bound its gain; tt drift 0.79 mV with 1/0.5 um, 0.20 mV with 2/1 um in the core bench} 1390 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -280 0 0 {name=MD2_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -310 0 1 {name=l929 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 1280 -280 0 0 {name=l930 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 1320 -250 0 1 {name=l931 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -280 0 1 {name=l932 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M2P_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l933 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -100 0 0 {name=l934 sig_type=std_logic lab=b_p}
C {lab_pin.sym} -180 -70 0 1 {name=l935 sig_type=std_logic lab=e_p}
C {lab_pin.sym} -180 -100 0 1 {name=l936 sig_type=std_logic lab=vdd}
T {stage 2: a tenth of stage 1, so its nodes stay light} -110 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MRN_p l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l937 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 280 -100 0 0 {name=l938 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 320 -70 0 1 {name=l939 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 320 -100 0 1 {name=l940 sig_type=std_logic lab=vss}
T {dead-zone CMOS resistor, gates from bias_dac} 390 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MRP_p l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l941 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 780 -100 0 0 {name=l942 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 820 -70 0 1 {name=l943 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 820 -100 0 1 {name=l944 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 20 0 0 {name=M2N_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -10 0 1 {name=l945 sig_type=std_logic lab=f_p}
C {lab_pin.sym} -220 20 0 0 {name=l946 sig_type=std_logic lab=a_p}
C {lab_pin.sym} -180 50 0 1 {name=l947 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 20 0 1 {name=l948 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=M3P_p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l949 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 160 0 0 {name=l950 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 320 190 0 1 {name=l951 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 160 0 1 {name=l952 sig_type=std_logic lab=vdd}
T {output pair small enough that overshoot after slewing stays inside the linear range} 390 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=M3N_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l953 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 280 0 0 {name=l954 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 320 310 0 1 {name=l955 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 280 0 1 {name=l956 sig_type=std_logic lab=vss}
T {chain n} -200 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=M1P_n l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 470 0 1 {name=l967 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 500 0 0 {name=l968 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 530 0 1 {name=l969 sig_type=std_logic lab=a_n}
C {lab_pin.sym} -180 500 0 1 {name=l970 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 620 0 0 {name=M1N_n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 590 0 1 {name=l971 sig_type=std_logic lab=b_n}
C {lab_pin.sym} -220 620 0 0 {name=l972 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 650 0 1 {name=l973 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 620 0 1 {name=l974 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MS1P_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l975 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 280 500 0 0 {name=l976 sig_type=std_logic lab=amp_enb}
C {lab_pin.sym} 320 530 0 1 {name=l977 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 320 500 0 1 {name=l978 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 620 0 0 {name=MS1N_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=l979 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 280 620 0 0 {name=l980 sig_type=std_logic lab=amp_en}
C {lab_pin.sym} 320 650 0 1 {name=l981 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 320 620 0 1 {name=l982 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MT1_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l983 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l984 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 820 530 0 1 {name=l985 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 820 500 0 1 {name=l986 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=MT2_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l987 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 780 620 0 0 {name=l988 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 820 650 0 1 {name=l989 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 620 0 1 {name=l990 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MD1_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l991 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=l992 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 1320 530 0 1 {name=l993 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 1320 500 0 1 {name=l994 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 620 0 0 {name=MD2_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 590 0 1 {name=l995 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 1280 620 0 0 {name=l996 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 1320 650 0 1 {name=l997 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 620 0 1 {name=l998 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 800 0 0 {name=M2P_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 1 {name=l999 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 800 0 0 {name=l1000 sig_type=std_logic lab=b_n}
C {lab_pin.sym} -180 830 0 1 {name=l1001 sig_type=std_logic lab=e_n}
C {lab_pin.sym} -180 800 0 1 {name=l1002 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MRN_n l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l1003 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 280 800 0 0 {name=l1004 sig_type=std_logic lab=dzn}
C {lab_pin.sym} 320 830 0 1 {name=l1005 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 320 800 0 1 {name=l1006 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MRP_n l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l1007 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 780 800 0 0 {name=l1008 sig_type=std_logic lab=dzp}
C {lab_pin.sym} 820 830 0 1 {name=l1009 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 820 800 0 1 {name=l1010 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 920 0 0 {name=M2N_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 890 0 1 {name=l1011 sig_type=std_logic lab=f_n}
C {lab_pin.sym} -220 920 0 0 {name=l1012 sig_type=std_logic lab=a_n}
C {lab_pin.sym} -180 950 0 1 {name=l1013 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 920 0 1 {name=l1014 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1060 0 0 {name=M3P_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l1015 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1060 0 0 {name=l1016 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 320 1090 0 1 {name=l1017 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 1060 0 1 {name=l1018 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=M3N_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1150 0 1 {name=l1019 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 1180 0 0 {name=l1020 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 320 1210 0 1 {name=l1021 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1180 0 1 {name=l1022 sig_type=std_logic lab=vss}
