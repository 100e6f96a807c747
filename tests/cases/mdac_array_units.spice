* array of unequal units: Cs 0.30 pF and Cf 0.20 pF a side
.subckt mdac_array in_s_p in_f_p in_s_n in_f_n x_p x_n vout_p vout_n vrefp vcm vrefn sel_p sel_m sel_n phi1 phi1b
+ phi1e phi1eb phi2d phi2db vdd vss
XCs_p1 x_p in_s_p cap_cmim w=6u l=5u m=1
XCs_p2 x_p in_s_p cap_cmim w=6u l=5u m=2
XCf_p1 x_p in_f_p cap_cmim w=4u l=5u m=3
XCs_n1 in_s_n x_n cap_cmim w=6u l=5u m=3
XCf_n1 x_n in_f_n cap_cmim w=6u l=5u m=1
XCf_n2 x_n in_f_n cap_cmim w=6u l=5u m=1
XMtop x_p phi1e vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
.ends
