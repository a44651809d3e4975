* sequence: PD, RX, TX with a +20 dBm burst gated by pa_en, RX again; -40 dBm tone at the antenna throughout
.include fixtures.sp
.include ../spice/frontend.sp
.include ../spice/shivra.sp

.param vdd=1.8 vddh=3.3
* -40 dBm and +20 dBm available from 50 ohm, as EMF amplitudes
.param tone_emf=6.3246m pa_emf=6.3246
.param t_en=100n t_tx=1.15u t_rx=1.9u

* supplies through the package
vvdd vdd_source 0 {vdd}
vvddh vddh_source 0 {vddh}
xfeed_vdd vdd_source vdd feed
xfeed_vddh vddh_source vddh feed

* reference from its own copy of vdd
vref_supply ref_supply 0 {vdd}
xref iref ref_supply reference

* logic inputs, 200 ps edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
vrst rst_source 0 pwl(0 0 40n 0 40.2n {vdd})
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
vtx tx_source 0 pwl(0 0 {t_tx} 0 {t_tx+200p} {vdd} {t_rx} {vdd} {t_rx+200p} 0)
rclk clk_source clk 100
rrst rst_source rst_n 100
ren en_source en 100
rtx tx_source tx_req 100

* antenna: the RX tone behind 50 ohm, the package
vtone tone 0 dc 0 sin(0 {tone_emf} 2.44e9)
rant tone board 50
xbond board ant bondwire

* PA: the PA-off termination with an EMF behind its 50 ohm that ramps in 50 ns with pa_en
apa_ramp pa_level pa_envelope ramp
.model ramp slew(rise_slope=2e7 fall_slope=2e7)
bpa_level pa_level 0 v = v(pa_en) > {vdd/2} ? 1 : 0
bpa pa_emf 0 v = {pa_emf} * v(pa_envelope) * sin(2 * pi * 2.44e9 * time)
rpa pa_emf tx 50
cpa tx 0 1p

* next stages: mixer input, and a kit inverter on each logic output
xmixer rx_out mixer
xload_pa pa_en 0 0 vdd vdd pa_en_load sky130_fd_sc_hd__inv_1
xload_ready ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1

xsh ant tx rx_out vdd vddh 0 iref clk rst_n en tx_req pa_en ready shivra

* final gain: a copy of the front-end held in RX by static levels from its operating point, supplied on its own,
* with the same tone. An .ac run can't share the deck, because the Icarus co-simulation runs only once.
vfinal_vdd final_vdd_source 0 {vdd}
vfinal_vddh final_vddh_source 0 {vddh}
xfinal_feed_vdd final_vdd_source final_vdd feed
xfinal_feed_vddh final_vddh_source final_vddh feed
vfinal_ref final_ref_supply 0 {vdd}
xfinal_ref final_iref final_ref_supply reference
vfinal_on final_on 0 {vdd}
rfinal_bias final_on final_bias_en 100
rfinal_lna final_on final_lna_en 100
rfinal_off final_off 0 100
rfinal_ant tone final_board 50
xfinal_bond final_board final_ant bondwire
xfinal_pa final_tx pa_off
xfinal_mixer final_out mixer
xfinal final_ant final_tx final_out final_vdd final_vddh 0 final_iref final_off final_off final_bias_en final_lna_en frontend

.control
set num_threads=1
* well junctions without the kit's 9e-10 ohm series resistance, as in block.sp
altermod xsh.xfe.xd_pw:diodeint rs=0
altermod xsh.xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xfinal.xd_pw:diodeint rs=0
altermod xfinal.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
set wr_singlescale
set wr_vecnames
save v(rx_out) v(final_out) v(tone) v(xsh.xfe.xlna.gate) v(en) v(tx_req) v(ready) v(pa_en)
* The step limit, about 41 points a cycle, is no round number. With 5 ps, a co-simulation output that
* fell an exact number of steps after a breakpoint left a gap of 1e-22 s, and the run stopped with a
* timestep too small.
tran 5p 3u 0 9.9871p
let vout = v(rx_out)
let vfinal = v(final_out)
let vemf = v(tone)
let vgate = v(xsh.xfe.xlna.gate)
let ven = v(en)
let vtxreq = v(tx_req)
let vready = v(ready)
let vpaen = v(pa_en)
wrdata sequence.txt vout vfinal vemf vgate ven vtxreq vready vpaen
.endc
.end
