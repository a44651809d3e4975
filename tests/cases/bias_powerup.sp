* bias_powerup: review case, vdd, vddh and the reference supply ramp from 0 V in 1 us with bias_en and
* lna_en tied high, so the bias starts with its supply; M1's current at the end against the operating point
.include ../../spice/cells.sp
.include ../../benches/fixtures.sp
.include ../../spice/frontend.sp
.param vdd=1.8 vddh=3.3

vvdd vdd_source 0 pwl(0 0 1u {vdd})
vvddh vddh_source 0 pwl(0 0 1u {vddh})
xfeed_vdd vdd_source vdd feed
xfeed_vddh vddh_source vddh feed
vref_supply ref_supply 0 pwl(0 0 1u {vdd})
xref iref_source ref_supply reference
viref iref_source iref 0
xbond board ant bondwire
xmixer rx_out mixer
rant board 0 50
xpa tx pa_off

vlow low 0 0
rtx_on low tx_on 100
rguard low guard 100
rbias_en vdd_source bias_en 100
rlna_en vdd_source lna_en 100

xfe ant tx rx_out vdd vddh 0 iref tx_on tx_on guard bias_en lna_en frontend

.control
set num_threads=1
altermod xfe.xd_pw:diodeint rs=0
altermod xfe.xd_pw:diodeint cj=0
altermod xfe.xd_pw:diodeint cjsw=0
altermod xfe.xd_pw_shunt:diodeint rs=0
altermod xfe.xd_pw_shunt:diodeint cj=0
altermod xfe.xd_pw_shunt:diodeint cjsw=0
altermod xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cj=0
altermod xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cjsw=0
altermod xfe.xd_rx_top:diodeint rs=0
altermod xfe.xd_rx_top:diodeint cj=0
altermod xfe.xd_rx_top:diodeint cjsw=0
altermod xfe.xd_rx_series:diodeint rs=0
altermod xfe.xd_rx_series:diodeint cj=0
altermod xfe.xd_rx_series:diodeint cjsw=0
altermod xfe.xd_rx_shunt:diodeint rs=0
altermod xfe.xd_rx_shunt:diodeint cj=0
altermod xfe.xd_rx_shunt:diodeint cjsw=0
altermod xfe.xd_rx_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xfe.xd_rx_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cj=0
altermod xfe.xd_rx_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cjsw=0
save i(l.xfe.ls) v(xfe.vbias) v(xfe.vcascode)
tran 1n 3u
let im1 = i(l.xfe.ls)
meas tran ramp_im1_end avg im1 from=2.8u to=3u
meas tran ramp_im1_peak max im1
meas tran ramp_vbias_end avg v(xfe.vbias) from=2.8u to=3u
let ramp_im1_end_ma = 1e3 * ramp_im1_end
let ramp_im1_peak_ma = 1e3 * ramp_im1_peak
print ramp_im1_end_ma ramp_im1_peak_ma
op
let op_im1_ma = 1e3 * i(l.xfe.ls)
print op_im1_ma
.endc
.end
