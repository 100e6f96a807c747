* ramres residue stage

.subckt ramres_stage vinp vinn vout_p vout_n phi2 clk rst_n bias_code[3] bias_code[2] bias_code[1] bias_code[0]
+ d[1] d[0] vrefp vcm vrefn vdd vss

* phases
xphase clk phi1 phi1b phi1e phi1eb clk_cmp phi2 phi2b phi2d phi2db amp_en amp_enb vdd vss phase_gen

* sampling network and flip-around array
xboot_p vinp in_s_p in_f_p phi1 phi1b vdd vss bootstrap_switch
xboot_n vinn in_s_n in_f_n phi1 phi1b vdd vss bootstrap_switch
xmdac in_s_p in_f_p in_s_n in_f_n x_p x_n vout_p vout_n vrefp vcm vrefn sel_p sel_m sel_n
+ phi1 phi1b phi1e phi1eb phi2d phi2db vdd vss mdac_array

* decision and sub-DAC selects
xsubadc vinp vinn vrefp vrefn clk_cmp phi1 phi1e hi lo vdd vss subadc
xctrl hi lo clk_cmp phi2d rst_n sel_p sel_m sel_n d[1] d[0] vdd vss ramres_ctrl

* residue amplifier
xcore x_p x_n vout_p vout_n amp_en amp_enb phi1e phi1eb phi2 phi2b
+ bias_code[3] bias_code[2] bias_code[1] bias_code[0] vcm vdd vss ringamp_core

.ends ramres_stage
