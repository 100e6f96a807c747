v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: capacitive fast path, fine and coarse charge pumps on C_BIG} -600 -620 0 0 0.4 0.4 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=outp}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=outn}
C {iopin.sym} -600 -460 0 0 {name=p3 lab=cmc}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=vcm}
C {ipin.sym} -600 -420 0 0 {name=p5 lab=phi1e}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=phi1eb}
C {ipin.sym} -600 -380 0 0 {name=p7 lab=phi2}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=phi2b}
C {iopin.sym} -600 -340 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p10 lab=vss}
T {fast path and reservoir} -200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -420 0 0 {name=CFB_P model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -450 0 1 {name=l901 sig_type=std_logic lab=outp}
C {lab_pin.sym} -200 -390 0 1 {name=l902 sig_type=std_logic lab=cmc}
T {fast path, about 4 dB of CM rejection} -140 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -420 0 0 {name=CFB_N model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -450 0 1 {name=l903 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 -390 0 1 {name=l904 sig_type=std_logic lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=CBIG model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l905 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -390 0 1 {name=l906 sig_type=std_logic lab=cmc}
T {holds the steering bias between cycles;
top plate on vss, so that a preset of cmc
holds without the kit's inner node} 460 -430 0 0 0.2 0.2 {}
T {sense caps and replica, zeroed to vcm on phi1e} -200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -220 0 0 {name=CSN_P model=cap_cmim w=4.0u l=4.0u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -250 0 1 {name=l907 sig_type=std_logic lab=outp}
C {lab_pin.sym} -200 -190 0 1 {name=l908 sig_type=std_logic lab=ocm}
T {linear average of the outputs} -140 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -220 0 0 {name=CSN_N model=cap_cmim w=4.0u l=4.0u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -250 0 1 {name=l909 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 -190 0 1 {name=l910 sig_type=std_logic lab=ocm}
C {sg13g2_pr/cap_cmim.sym} 400 -220 0 0 {name=CRF_P model=cap_cmim w=4.0u l=4.0u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -250 0 1 {name=l911 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 -190 0 1 {name=l912 sig_type=std_logic lab=ref}
T {replica: same kickback as the sense side} 460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -220 0 0 {name=CRF_N model=cap_cmim w=4.0u l=4.0u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -250 0 1 {name=l913 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 -190 0 1 {name=l914 sig_type=std_logic lab=ref}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MSZ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l915 sig_type=std_logic lab=ocm}
C {lab_pin.sym} -220 -100 0 0 {name=l916 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -180 -70 0 1 {name=l917 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -180 -100 0 1 {name=l918 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MSZ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l919 sig_type=std_logic lab=ocm}
C {lab_pin.sym} -20 -100 0 0 {name=l920 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 20 -70 0 1 {name=l921 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 -100 0 1 {name=l922 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MSZ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l923 sig_type=std_logic lab=ref}
C {lab_pin.sym} 280 -100 0 0 {name=l924 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 320 -70 0 1 {name=l925 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 -100 0 1 {name=l926 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MSZ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l927 sig_type=std_logic lab=ref}
C {lab_pin.sym} 480 -100 0 0 {name=l928 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 520 -70 0 1 {name=l929 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 -100 0 1 {name=l930 sig_type=std_logic lab=vdd}
T {fine comparator: CM against vcm, fires as phi2 falls} -200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MCTF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l931 sig_type=std_logic lab=ctF}
C {lab_pin.sym} -220 100 0 0 {name=l932 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -180 130 0 1 {name=l933 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 100 0 1 {name=l934 sig_type=std_logic lab=vss}
T {tail, evaluates once phi2 falls} -110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MCIF1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l935 sig_type=std_logic lab=dpF}
C {lab_pin.sym} -20 100 0 0 {name=l936 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 20 130 0 1 {name=l937 sig_type=std_logic lab=ctF}
C {lab_pin.sym} 20 100 0 1 {name=l938 sig_type=std_logic lab=vss}
T {sensed side} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MCIF2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l939 sig_type=std_logic lab=dpF}
C {lab_pin.sym} 180 100 0 0 {name=l940 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 220 130 0 1 {name=l941 sig_type=std_logic lab=ctF}
C {lab_pin.sym} 220 100 0 1 {name=l942 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MCRF1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l943 sig_type=std_logic lab=dnF}
C {lab_pin.sym} 380 100 0 0 {name=l944 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 130 0 1 {name=l945 sig_type=std_logic lab=ctF}
C {lab_pin.sym} 420 100 0 1 {name=l946 sig_type=std_logic lab=vss}
T {replica side} 490 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MCRF2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l947 sig_type=std_logic lab=dnF}
C {lab_pin.sym} 580 100 0 0 {name=l948 sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 130 0 1 {name=l949 sig_type=std_logic lab=ctF}
C {lab_pin.sym} 620 100 0 1 {name=l950 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 220 0 0 {name=MCLF1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 190 0 1 {name=l951 sig_type=std_logic lab=opF}
C {lab_pin.sym} -220 220 0 0 {name=l952 sig_type=std_logic lab=onF}
C {lab_pin.sym} -180 250 0 1 {name=l953 sig_type=std_logic lab=dpF}
C {lab_pin.sym} -180 220 0 1 {name=l954 sig_type=std_logic lab=vss}
T {latch} -110 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MCLF2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l955 sig_type=std_logic lab=onF}
C {lab_pin.sym} -20 220 0 0 {name=l956 sig_type=std_logic lab=opF}
C {lab_pin.sym} 20 250 0 1 {name=l957 sig_type=std_logic lab=dnF}
C {lab_pin.sym} 20 220 0 1 {name=l958 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=MCLF3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l959 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 220 0 0 {name=l960 sig_type=std_logic lab=onF}
C {lab_pin.sym} 220 250 0 1 {name=l961 sig_type=std_logic lab=opF}
C {lab_pin.sym} 220 220 0 1 {name=l962 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=MCLF4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l963 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 220 0 0 {name=l964 sig_type=std_logic lab=opF}
C {lab_pin.sym} 420 250 0 1 {name=l965 sig_type=std_logic lab=onF}
C {lab_pin.sym} 420 220 0 1 {name=l966 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 340 0 0 {name=MCSF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 310 0 1 {name=l967 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 340 0 0 {name=l968 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -180 370 0 1 {name=l969 sig_type=std_logic lab=opF}
C {lab_pin.sym} -180 340 0 1 {name=l970 sig_type=std_logic lab=vdd}
T {reset while phi2 is high} -110 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MCSF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l971 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l972 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 20 370 0 1 {name=l973 sig_type=std_logic lab=onF}
C {lab_pin.sym} 20 340 0 1 {name=l974 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MCSF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l975 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 340 0 0 {name=l976 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 220 370 0 1 {name=l977 sig_type=std_logic lab=dpF}
C {lab_pin.sym} 220 340 0 1 {name=l978 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=MCSF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l979 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 340 0 0 {name=l980 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 420 370 0 1 {name=l981 sig_type=std_logic lab=dnF}
C {lab_pin.sym} 420 340 0 1 {name=l982 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 460 0 0 {name=MIPF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 430 0 1 {name=l983 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 460 0 0 {name=l984 sig_type=std_logic lab=opF}
C {lab_pin.sym} -180 490 0 1 {name=l985 sig_type=std_logic lab=upF}
C {lab_pin.sym} -180 460 0 1 {name=l986 sig_type=std_logic lab=vdd}
T {equal load on op and on} -110 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MINF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l987 sig_type=std_logic lab=upF}
C {lab_pin.sym} -20 460 0 0 {name=l988 sig_type=std_logic lab=opF}
C {lab_pin.sym} 20 490 0 1 {name=l989 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l990 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MIPF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l991 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 460 0 0 {name=l992 sig_type=std_logic lab=onF}
C {lab_pin.sym} 220 490 0 1 {name=l993 sig_type=std_logic lab=dqF}
C {lab_pin.sym} 220 460 0 1 {name=l994 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MINF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l995 sig_type=std_logic lab=dqF}
C {lab_pin.sym} 380 460 0 0 {name=l996 sig_type=std_logic lab=onF}
C {lab_pin.sym} 420 490 0 1 {name=l997 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 460 0 1 {name=l998 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 460 0 0 {name=MIPF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l1211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 460 0 0 {name=l1212 sig_type=std_logic lab=upF}
C {lab_pin.sym} 620 490 0 1 {name=l1213 sig_type=std_logic lab=opbF}
C {lab_pin.sym} 620 460 0 1 {name=l1214 sig_type=std_logic lab=vdd}
T {pump gate buffer, sized as the
output inverters: opF then carries
one inverter, as onF does} 690 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=MINF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l1215 sig_type=std_logic lab=opbF}
C {lab_pin.sym} 880 460 0 0 {name=l1216 sig_type=std_logic lab=upF}
C {lab_pin.sym} 920 490 0 1 {name=l1217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 460 0 1 {name=l1218 sig_type=std_logic lab=vss}
T {coarse up: fires only with CM a window above vcm (narrower sensed side)} -200 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=MCTU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 1 {name=l999 sig_type=std_logic lab=ctU}
C {lab_pin.sym} -220 700 0 0 {name=l1000 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -180 730 0 1 {name=l1001 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 700 0 1 {name=l1002 sig_type=std_logic lab=vss}
T {tail, evaluates once phi2 falls} -110 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MCIU1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l1003 sig_type=std_logic lab=dpU}
C {lab_pin.sym} -20 700 0 0 {name=l1004 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 20 730 0 1 {name=l1005 sig_type=std_logic lab=ctU}
C {lab_pin.sym} 20 700 0 1 {name=l1006 sig_type=std_logic lab=vss}
T {sensed side} 90 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MCIU2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l1007 sig_type=std_logic lab=dpU}
C {lab_pin.sym} 180 700 0 0 {name=l1008 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 220 730 0 1 {name=l1009 sig_type=std_logic lab=ctU}
C {lab_pin.sym} 220 700 0 1 {name=l1010 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MCIU3 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l1011 sig_type=std_logic lab=dpU}
C {lab_pin.sym} 380 700 0 0 {name=l1012 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 420 730 0 1 {name=l1013 sig_type=std_logic lab=ctU}
C {lab_pin.sym} 420 700 0 1 {name=l1014 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MCRU1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l1015 sig_type=std_logic lab=dnU}
C {lab_pin.sym} 580 700 0 0 {name=l1016 sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 730 0 1 {name=l1017 sig_type=std_logic lab=ctU}
C {lab_pin.sym} 620 700 0 1 {name=l1018 sig_type=std_logic lab=vss}
T {replica side} 690 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MCRU2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l1019 sig_type=std_logic lab=dnU}
C {lab_pin.sym} 780 700 0 0 {name=l1020 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 730 0 1 {name=l1021 sig_type=std_logic lab=ctU}
C {lab_pin.sym} 820 700 0 1 {name=l1022 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MCRU3 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l1023 sig_type=std_logic lab=dnU}
C {lab_pin.sym} 980 700 0 0 {name=l1024 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1020 730 0 1 {name=l1025 sig_type=std_logic lab=ctU}
C {lab_pin.sym} 1020 700 0 1 {name=l1026 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MCRU4 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l1027 sig_type=std_logic lab=dnU}
C {lab_pin.sym} 1180 700 0 0 {name=l1028 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 730 0 1 {name=l1029 sig_type=std_logic lab=ctU}
C {lab_pin.sym} 1220 700 0 1 {name=l1030 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 820 0 0 {name=MCLU1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 790 0 1 {name=l1031 sig_type=std_logic lab=opU}
C {lab_pin.sym} -220 820 0 0 {name=l1032 sig_type=std_logic lab=onU}
C {lab_pin.sym} -180 850 0 1 {name=l1033 sig_type=std_logic lab=dpU}
C {lab_pin.sym} -180 820 0 1 {name=l1034 sig_type=std_logic lab=vss}
T {latch} -110 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MCLU2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l1035 sig_type=std_logic lab=onU}
C {lab_pin.sym} -20 820 0 0 {name=l1036 sig_type=std_logic lab=opU}
C {lab_pin.sym} 20 850 0 1 {name=l1037 sig_type=std_logic lab=dnU}
C {lab_pin.sym} 20 820 0 1 {name=l1038 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 820 0 0 {name=MCLU3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l1039 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 820 0 0 {name=l1040 sig_type=std_logic lab=onU}
C {lab_pin.sym} 220 850 0 1 {name=l1041 sig_type=std_logic lab=opU}
C {lab_pin.sym} 220 820 0 1 {name=l1042 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 820 0 0 {name=MCLU4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 790 0 1 {name=l1043 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 820 0 0 {name=l1044 sig_type=std_logic lab=opU}
C {lab_pin.sym} 420 850 0 1 {name=l1045 sig_type=std_logic lab=onU}
C {lab_pin.sym} 420 820 0 1 {name=l1046 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 940 0 0 {name=MCSU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 910 0 1 {name=l1047 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 940 0 0 {name=l1048 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -180 970 0 1 {name=l1049 sig_type=std_logic lab=opU}
C {lab_pin.sym} -180 940 0 1 {name=l1050 sig_type=std_logic lab=vdd}
T {reset while phi2 is high} -110 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=MCSU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l1051 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 940 0 0 {name=l1052 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 20 970 0 1 {name=l1053 sig_type=std_logic lab=onU}
C {lab_pin.sym} 20 940 0 1 {name=l1054 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=MCSU3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=l1055 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 940 0 0 {name=l1056 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 220 970 0 1 {name=l1057 sig_type=std_logic lab=dpU}
C {lab_pin.sym} 220 940 0 1 {name=l1058 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 940 0 0 {name=MCSU4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 910 0 1 {name=l1059 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 940 0 0 {name=l1060 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 420 970 0 1 {name=l1061 sig_type=std_logic lab=dnU}
C {lab_pin.sym} 420 940 0 1 {name=l1062 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1060 0 0 {name=MIPU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1030 0 1 {name=l1063 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1060 0 0 {name=l1064 sig_type=std_logic lab=opU}
C {lab_pin.sym} -180 1090 0 1 {name=l1065 sig_type=std_logic lab=upU}
C {lab_pin.sym} -180 1060 0 1 {name=l1066 sig_type=std_logic lab=vdd}
T {equal load on op and on} -110 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=MINU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l1067 sig_type=std_logic lab=upU}
C {lab_pin.sym} -20 1060 0 0 {name=l1068 sig_type=std_logic lab=opU}
C {lab_pin.sym} 20 1090 0 1 {name=l1069 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l1070 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1060 0 0 {name=MIPU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l1071 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1060 0 0 {name=l1072 sig_type=std_logic lab=onU}
C {lab_pin.sym} 220 1090 0 1 {name=l1073 sig_type=std_logic lab=dqU}
C {lab_pin.sym} 220 1060 0 1 {name=l1074 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1060 0 0 {name=MINU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l1075 sig_type=std_logic lab=dqU}
C {lab_pin.sym} 380 1060 0 0 {name=l1076 sig_type=std_logic lab=onU}
C {lab_pin.sym} 420 1090 0 1 {name=l1077 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1060 0 1 {name=l1078 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1060 0 0 {name=MIPU3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l1219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1060 0 0 {name=l1220 sig_type=std_logic lab=upU}
C {lab_pin.sym} 620 1090 0 1 {name=l1221 sig_type=std_logic lab=opbU}
C {lab_pin.sym} 620 1060 0 1 {name=l1222 sig_type=std_logic lab=vdd}
T {pump gate buffer, sized as the
output inverters: opU then carries
one inverter, as onU does} 690 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1060 0 0 {name=MINU3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l1223 sig_type=std_logic lab=opbU}
C {lab_pin.sym} 880 1060 0 0 {name=l1224 sig_type=std_logic lab=upU}
C {lab_pin.sym} 920 1090 0 1 {name=l1225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1060 0 1 {name=l1226 sig_type=std_logic lab=vss}
T {coarse down: fires only with CM a window below vcm (narrower replica side)} -200 1220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1300 0 0 {name=MCTD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1270 0 1 {name=l1079 sig_type=std_logic lab=ctD}
C {lab_pin.sym} -220 1300 0 0 {name=l1080 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -180 1330 0 1 {name=l1081 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1300 0 1 {name=l1082 sig_type=std_logic lab=vss}
T {tail, evaluates once phi2 falls} -110 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MCID1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l1083 sig_type=std_logic lab=dpD}
C {lab_pin.sym} -20 1300 0 0 {name=l1084 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 20 1330 0 1 {name=l1085 sig_type=std_logic lab=ctD}
C {lab_pin.sym} 20 1300 0 1 {name=l1086 sig_type=std_logic lab=vss}
T {sensed side} 90 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MCID2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l1087 sig_type=std_logic lab=dpD}
C {lab_pin.sym} 180 1300 0 0 {name=l1088 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 220 1330 0 1 {name=l1089 sig_type=std_logic lab=ctD}
C {lab_pin.sym} 220 1300 0 1 {name=l1090 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MCID3 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l1091 sig_type=std_logic lab=dpD}
C {lab_pin.sym} 380 1300 0 0 {name=l1092 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 420 1330 0 1 {name=l1093 sig_type=std_logic lab=ctD}
C {lab_pin.sym} 420 1300 0 1 {name=l1094 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MCID4 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l1095 sig_type=std_logic lab=dpD}
C {lab_pin.sym} 580 1300 0 0 {name=l1096 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 620 1330 0 1 {name=l1097 sig_type=std_logic lab=ctD}
C {lab_pin.sym} 620 1300 0 1 {name=l1098 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MCRD1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l1099 sig_type=std_logic lab=dnD}
C {lab_pin.sym} 780 1300 0 0 {name=l1100 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 1330 0 1 {name=l1101 sig_type=std_logic lab=ctD}
C {lab_pin.sym} 820 1300 0 1 {name=l1102 sig_type=std_logic lab=vss}
T {replica side} 890 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=MCRD2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l1103 sig_type=std_logic lab=dnD}
C {lab_pin.sym} 980 1300 0 0 {name=l1104 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1020 1330 0 1 {name=l1105 sig_type=std_logic lab=ctD}
C {lab_pin.sym} 1020 1300 0 1 {name=l1106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MCRD3 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l1107 sig_type=std_logic lab=dnD}
C {lab_pin.sym} 1180 1300 0 0 {name=l1108 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 1330 0 1 {name=l1109 sig_type=std_logic lab=ctD}
C {lab_pin.sym} 1220 1300 0 1 {name=l1110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1420 0 0 {name=MCLD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1390 0 1 {name=l1111 sig_type=std_logic lab=opD}
C {lab_pin.sym} -220 1420 0 0 {name=l1112 sig_type=std_logic lab=onD}
C {lab_pin.sym} -180 1450 0 1 {name=l1113 sig_type=std_logic lab=dpD}
C {lab_pin.sym} -180 1420 0 1 {name=l1114 sig_type=std_logic lab=vss}
T {latch} -110 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MCLD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l1115 sig_type=std_logic lab=onD}
C {lab_pin.sym} -20 1420 0 0 {name=l1116 sig_type=std_logic lab=opD}
C {lab_pin.sym} 20 1450 0 1 {name=l1117 sig_type=std_logic lab=dnD}
C {lab_pin.sym} 20 1420 0 1 {name=l1118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1420 0 0 {name=MCLD3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 1 {name=l1119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1420 0 0 {name=l1120 sig_type=std_logic lab=onD}
C {lab_pin.sym} 220 1450 0 1 {name=l1121 sig_type=std_logic lab=opD}
C {lab_pin.sym} 220 1420 0 1 {name=l1122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1420 0 0 {name=MCLD4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1390 0 1 {name=l1123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1420 0 0 {name=l1124 sig_type=std_logic lab=opD}
C {lab_pin.sym} 420 1450 0 1 {name=l1125 sig_type=std_logic lab=onD}
C {lab_pin.sym} 420 1420 0 1 {name=l1126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1540 0 0 {name=MCSD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1510 0 1 {name=l1127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1540 0 0 {name=l1128 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -180 1570 0 1 {name=l1129 sig_type=std_logic lab=opD}
C {lab_pin.sym} -180 1540 0 1 {name=l1130 sig_type=std_logic lab=vdd}
T {reset while phi2 is high} -110 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MCSD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l1131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l1132 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 20 1570 0 1 {name=l1133 sig_type=std_logic lab=onD}
C {lab_pin.sym} 20 1540 0 1 {name=l1134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1540 0 0 {name=MCSD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1510 0 1 {name=l1135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1540 0 0 {name=l1136 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 220 1570 0 1 {name=l1137 sig_type=std_logic lab=dpD}
C {lab_pin.sym} 220 1540 0 1 {name=l1138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1540 0 0 {name=MCSD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1510 0 1 {name=l1139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1540 0 0 {name=l1140 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 420 1570 0 1 {name=l1141 sig_type=std_logic lab=dnD}
C {lab_pin.sym} 420 1540 0 1 {name=l1142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1660 0 0 {name=MIPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1630 0 1 {name=l1143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1660 0 0 {name=l1144 sig_type=std_logic lab=opD}
C {lab_pin.sym} -180 1690 0 1 {name=l1145 sig_type=std_logic lab=upD}
C {lab_pin.sym} -180 1660 0 1 {name=l1146 sig_type=std_logic lab=vdd}
T {equal load on op and on} -110 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MIND1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l1147 sig_type=std_logic lab=upD}
C {lab_pin.sym} -20 1660 0 0 {name=l1148 sig_type=std_logic lab=opD}
C {lab_pin.sym} 20 1690 0 1 {name=l1149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1660 0 1 {name=l1150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1660 0 0 {name=MIPD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l1151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1660 0 0 {name=l1152 sig_type=std_logic lab=onD}
C {lab_pin.sym} 220 1690 0 1 {name=l1153 sig_type=std_logic lab=dqD}
C {lab_pin.sym} 220 1660 0 1 {name=l1154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1660 0 0 {name=MIND2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1630 0 1 {name=l1155 sig_type=std_logic lab=dqD}
C {lab_pin.sym} 380 1660 0 0 {name=l1156 sig_type=std_logic lab=onD}
C {lab_pin.sym} 420 1690 0 1 {name=l1157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1660 0 1 {name=l1158 sig_type=std_logic lab=vss}
T {pumps: C_SMALL to a rail on phi1e, shared with cmc on phi2; a coarse cap left alone keeps cmc} -200 1820 0 0 0.3 0.3 {}
T {data device at the rail, clocked device at the cap: a clock edge then
never lifts a node behind an off data device, which would leak into the held cap} -200 1975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1900 0 0 {name=MPUSF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1870 0 1 {name=l1159 sig_type=std_logic lab=puSF}
C {lab_pin.sym} -220 1900 0 0 {name=l1160 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} -180 1930 0 1 {name=l1161 sig_type=std_logic lab=csf}
C {lab_pin.sym} -180 1900 0 1 {name=l1162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MPUSF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l1163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l1164 sig_type=std_logic lab=opbF}
C {lab_pin.sym} 20 1930 0 1 {name=l1165 sig_type=std_logic lab=puSF}
C {lab_pin.sym} 20 1900 0 1 {name=l1166 sig_type=std_logic lab=vdd}
T {up: CM above vcm, raise cmc} 90 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MPDSF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l1167 sig_type=std_logic lab=pdSF}
C {lab_pin.sym} 180 1900 0 0 {name=l1168 sig_type=std_logic lab=dqF}
C {lab_pin.sym} 220 1930 0 1 {name=l1169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1900 0 1 {name=l1170 sig_type=std_logic lab=vss}
T {down: CM below vcm} 290 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=MPDSF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l1171 sig_type=std_logic lab=csf}
C {lab_pin.sym} 380 1900 0 0 {name=l1172 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 420 1930 0 1 {name=l1173 sig_type=std_logic lab=pdSF}
C {lab_pin.sym} 420 1900 0 1 {name=l1174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 1900 0 0 {name=CSF model=cap_cmim w=1.7u l=1.7u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1870 0 1 {name=l1175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1930 0 1 {name=l1176 sig_type=std_logic lab=csf}
T {fine step, about 0.8 % of the cmc node} 760 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1900 0 0 {name=MSHSF1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l1177 sig_type=std_logic lab=csf}
C {lab_pin.sym} 980 1900 0 0 {name=l1178 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1020 1930 0 1 {name=l1179 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1020 1900 0 1 {name=l1180 sig_type=std_logic lab=vss}
T {share switch, L = 0.2 um for drive at mid-rail} 1090 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MSHSF2 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l1181 sig_type=std_logic lab=csf}
C {lab_pin.sym} 1180 1900 0 0 {name=l1182 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1220 1930 0 1 {name=l1183 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1220 1900 0 1 {name=l1184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 2100 0 0 {name=MPUSC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 2070 0 1 {name=l1185 sig_type=std_logic lab=puSC}
C {lab_pin.sym} -220 2100 0 0 {name=l1186 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} -180 2130 0 1 {name=l1187 sig_type=std_logic lab=csc}
C {lab_pin.sym} -180 2100 0 1 {name=l1188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPUSC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l1189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l1190 sig_type=std_logic lab=opbU}
C {lab_pin.sym} 20 2130 0 1 {name=l1191 sig_type=std_logic lab=puSC}
C {lab_pin.sym} 20 2100 0 1 {name=l1192 sig_type=std_logic lab=vdd}
T {up: CM above vcm, raise cmc} 90 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MPDSC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l1193 sig_type=std_logic lab=pdSC}
C {lab_pin.sym} 180 2100 0 0 {name=l1194 sig_type=std_logic lab=dqD}
C {lab_pin.sym} 220 2130 0 1 {name=l1195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2100 0 1 {name=l1196 sig_type=std_logic lab=vss}
T {down: CM below vcm} 290 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MPDSC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l1197 sig_type=std_logic lab=csc}
C {lab_pin.sym} 380 2100 0 0 {name=l1198 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 420 2130 0 1 {name=l1199 sig_type=std_logic lab=pdSC}
C {lab_pin.sym} 420 2100 0 1 {name=l1200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 2100 0 0 {name=CSC model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 700 2070 0 1 {name=l1201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 2130 0 1 {name=l1202 sig_type=std_logic lab=csc}
T {coarse step, about 10 % of the cmc node} 760 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MSHSC1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l1203 sig_type=std_logic lab=csc}
C {lab_pin.sym} 980 2100 0 0 {name=l1204 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1020 2130 0 1 {name=l1205 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1020 2100 0 1 {name=l1206 sig_type=std_logic lab=vss}
T {share switch, L = 0.2 um for drive at mid-rail} 1090 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MSHSC2 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l1207 sig_type=std_logic lab=csc}
C {lab_pin.sym} 1180 2100 0 0 {name=l1208 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1220 2130 0 1 {name=l1209 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1220 2100 0 1 {name=l1210 sig_type=std_logic lab=vdd}
