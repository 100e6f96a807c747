* ramres residue stage

.subckt ramres_stage vinp vinn vout_p vout_n phi2 clk rst_n bias_code[3] bias_code[2] bias_code[1] bias_code[0]
+ d[1] d[0] vrefp vcm vrefn vdd vss

* phases
xphase clk phi1 phi1b phi1e phi1eb clk_cmp phi2 phi2b phi2d phi2db amp_en amp_enb vdd vss phase_gen

* sampling network and flip-around array
xboot_p vinp in_s_p in_f_p phi1 phi1b vdd vss bootstrap_switch
xboot_n vinn in_s_n in_f_n phi1 phi1b vdd vss bootstrap_switch
xmdac in_s_p in_f_p in_s_n in_f_n x_p x_n vout_p vout_n vrefp vcm vrefn drive_p drive_m drive_n
+ phi1 phi1b phi1e phi1eb phi2d phi2db vdd vss mdac_array

* decision and sub-DAC selects
xsubadc vinp vinn vrefp vrefn clk_cmp phi1 phi1e hi lo vdd vss subadc
xctrl hi lo clk_cmp phi2d rst_n sel_p sel_m sel_n d[1] d[0] vdd vss ramres_ctrl

* sub-DAC switch drivers
* Each select drives about 110 fF of switch gates in both halves (an estimate from their gate areas). A size-1 gate took 1.6 ns to
* raise sel_m at ss_cold, a fifth of the amplify window.
xdrive_p drive_p sel_p vdd vss sg13g2_buf_8
xdrive_m drive_m sel_m vdd vss sg13g2_buf_8
xdrive_n drive_n sel_n vdd vss sg13g2_buf_8

* residue amplifier
xcore x_p x_n vout_p vout_n amp_en amp_enb phi1e phi1eb phi2 phi2b
+ bias_code[3] bias_code[2] bias_code[1] bias_code[0] vcm vdd vss ringamp_core

.ends ramres_stage
