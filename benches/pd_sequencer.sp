* pd_current, the routed sequencer's surroundings: its supply, reset, tx_req and loads; the deck that
* includes this gives the clock and en
.include fixtures.sp

* supply through the package's 0.2 ohm
* The feed's 1 nH rings at every clock edge and more than doubled the time steps (8882 against 4027 accepted
* points at ff 125 C) for the same idle current and the same level at every node.
vvdd vdd_source 0 {vdd}
rfeed vdd_source vdd 0.2

* logic inputs, 200 ps edges through 100 ohm
vrst rst_source 0 pwl(0 0 40n 0 40.2n {vdd})
vtx tx_source 0 0
rclk clk_source clk 100
rrst rst_source rst_n 100
ren en_source en 100
rtx tx_source tx_req 100

* next stages on a supply of their own: the drivers' inputs and routes, and a kit inverter on each
* chip output
xload_tx_on tx_on 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xload_shunt_off shunt_off 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xload_guard guard 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xload_bias_en bias_en 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
xload_lna_en lna_en 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
vload load_supply 0 {vdd}
xload_pa pa_en 0 0 load_supply load_supply pa_en_load sky130_fd_sc_hd__inv_1
xload_ready ready 0 0 load_supply load_supply ready_load sky130_fd_sc_hd__inv_1

xseq bias_en clk en guard lna_en pa_en ready rst_n shunt_off tx_on tx_req 0 vdd sequencer
