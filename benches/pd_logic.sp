* pd_current, logic: the routed sequencer in the kit's cell SPICE through a mode change at 32 MHz, then in
* power-down with the clock stopped low, then stopped high
.param t_en=150n t_off=900n t_high=2u
.include fixtures.sp

* supply through the package's 0.2 ohm
* The feed's 1 nH rings at every clock edge and more than doubled the time steps (8882 against 4027 accepted
* points at ff 125 C) for the same idle current and the same level at every node.
vvdd vdd_source 0 {vdd}
rfeed vdd_source vdd 0.2

* logic inputs, 200 ps edges through 100 ohm: the clock runs 35 cycles, stops low in power-down, and rises
* once at t_high to stop high
vclk clk_low 0 pulse(0 {vdd} 15.625n 200p 200p 15.425n 31.25n 35)
vclk_high clk_source clk_low pwl(0 0 {t_high} 0 {t_high+200p} {vdd})
vrst rst_source 0 pwl(0 0 40n 0 40.2n {vdd})
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd} {t_off} {vdd} {t_off+200p} 0)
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

* Gear, since a trapezoidal run rang after the clock stopped; KLU for the two thousand transistors
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
option klu
save i(vvdd) v(clk) v(bias_en) v(guard) v(ready)
tran 100p 2.9u 0 1n
let idd = -i(vvdd)
let vclock = v(clk)
let vbias_en = v(bias_en)
let vguard = v(guard)
let vready = v(ready)
wrdata logic.txt idd vclock vbias_en vguard vready
.endc
