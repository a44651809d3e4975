* Shivra macro: front-end and its mode sequencer

.subckt shivra ant tx rx_out vdd vddh vss iref clk rst_n en tx_req pa_en ready
xfe ant tx rx_out vdd vddh vss iref tx_on shunt_off guard bias_en lna_en frontend

* Sequencer RTL under Icarus
aseq_in [clk rst_n en tx_req] [clk_d rst_n_d en_d tx_req_d] seq_in
aseq [clk_d rst_n_d en_d tx_req_d] [tx_on_d shunt_off_d guard_d bias_en_d lna_en_d pa_en_d ready_d] seq_rtl
aseq_out [tx_on_d shunt_off_d guard_d bias_en_d lna_en_d pa_en_d ready_d]
+ [tx_on_l shunt_off_l guard_l bias_en_l lna_en_l pa_en_l ready_l] seq_out

* The compiled RTL is linked into the run folder by the bench.
* The bridges carry fixed 1.8 V levels, so the deck needs no supply parameter. A kit inverter behind
* each restores the vdd level of the corner, and a second one drives the output as the routed block's
* own 1x output cells do (inv_1, and nand2_1 on guard).
.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=300p
.model seq_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p

* Output cells
xlevel_tx_on tx_on_l vss vss vdd vdd tx_on_b sky130_fd_sc_hd__inv_1
xout_tx_on tx_on_b vss vss vdd vdd tx_on sky130_fd_sc_hd__inv_1
xlevel_shunt_off shunt_off_l vss vss vdd vdd shunt_off_b sky130_fd_sc_hd__inv_1
xout_shunt_off shunt_off_b vss vss vdd vdd shunt_off sky130_fd_sc_hd__inv_1
xlevel_guard guard_l vss vss vdd vdd guard_b sky130_fd_sc_hd__inv_1
xout_guard guard_b vss vss vdd vdd guard sky130_fd_sc_hd__inv_1
xlevel_bias_en bias_en_l vss vss vdd vdd bias_en_b sky130_fd_sc_hd__inv_1
xout_bias_en bias_en_b vss vss vdd vdd bias_en sky130_fd_sc_hd__inv_1
xlevel_lna_en lna_en_l vss vss vdd vdd lna_en_b sky130_fd_sc_hd__inv_1
xout_lna_en lna_en_b vss vss vdd vdd lna_en sky130_fd_sc_hd__inv_1
xlevel_pa_en pa_en_l vss vss vdd vdd pa_en_b sky130_fd_sc_hd__inv_1
xout_pa_en pa_en_b vss vss vdd vdd pa_en sky130_fd_sc_hd__inv_1
xlevel_ready ready_l vss vss vdd vdd ready_b sky130_fd_sc_hd__inv_1
xout_ready ready_b vss vss vdd vdd ready sky130_fd_sc_hd__inv_1

* Control routes to the front-end, wire load estimate
xc_tx_on tx_on vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xc_shunt_off shunt_off vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xc_guard guard vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xc_bias_en bias_en vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xc_lna_en lna_en vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends shivra
