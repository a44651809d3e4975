* sequence, transient: PD, RX, TX with a +20 dBm burst gated by pa_en, RX again; -40 dBm tone at the antenna
.include fixtures.sp
.include ../spice/frontend.sp
.include ../spice/shivra.sp

* -40 dBm and +20 dBm available from 50 ohm, as EMF amplitudes
.param tone_emf=6.3246m pa_emf=6.3246
.param t_en=60n t_tx=0.9u t_rx=1.2u t_stop=2.1u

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* well junctions without the kit's 9e-10 ohm series resistance, their capacitance from the extraction, as in static.sp
altermod xsh.xfe.xd_pw:diodeint rs=0
altermod xsh.xfe.xd_pw:diodeint cj=0
altermod xsh.xfe.xd_pw:diodeint cjsw=0
altermod xsh.xfe.xd_pw_shunt:diodeint rs=0
altermod xsh.xfe.xd_pw_shunt:diodeint cj=0
altermod xsh.xfe.xd_pw_shunt:diodeint cjsw=0
altermod xsh.xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xsh.xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cj=0
altermod xsh.xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cjsw=0
altermod xsh.xfe.xd_rx_top:diodeint rs=0
altermod xsh.xfe.xd_rx_top:diodeint cj=0
altermod xsh.xfe.xd_rx_top:diodeint cjsw=0
altermod xsh.xfe.xd_rx_series:diodeint rs=0
altermod xsh.xfe.xd_rx_series:diodeint cj=0
altermod xsh.xfe.xd_rx_series:diodeint cjsw=0
altermod xsh.xfe.xd_rx_shunt:diodeint rs=0
altermod xsh.xfe.xd_rx_shunt:diodeint cj=0
altermod xsh.xfe.xd_rx_shunt:diodeint cjsw=0
altermod xsh.xfe.xd_rx_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xsh.xfe.xd_rx_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cj=0
altermod xsh.xfe.xd_rx_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cjsw=0
save v(rx_out) v(tone) v(xsh.xfe.xlna.gate) v(en) v(tx_req) v(ready) v(pa_en)
save v(pa_envelope) v(xsh.xfe.xtx.g_shunt) v(xsh.xfe.xtx.drain_shunt) v(xsh.xfe.shunt_bias) v(xsh.xfe.gate_tx)
* The step limit, about 55 points a cycle, is no round number. With 5 ps, a co-simulation output that
* fell an exact number of steps after a breakpoint left a gap of 1e-22 s, and the run stopped with a
* timestep too small.
tran 5p 2.1u 0 7.4903p
let vout = v(rx_out)
let vemf = v(tone)
let vgate = v(xsh.xfe.xlna.gate)
let ven = v(en)
let vtxreq = v(tx_req)
let vready = v(ready)
let vpaen = v(pa_en)
wrdata sequence.txt vout vemf vgate ven vtxreq vready vpaen
let venvelope = v(pa_envelope)
let vshunt_gate = v(xsh.xfe.xtx.g_shunt)
let vshunt_drain = v(xsh.xfe.xtx.drain_shunt)
let vshunt_source = v(xsh.xfe.shunt_bias)
let vtx_drive = v(xsh.xfe.gate_tx)
wrdata switches.txt venvelope vshunt_gate vshunt_drain vshunt_source vtx_drive
.endc
