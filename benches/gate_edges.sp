* Gate driver edges in the sequencer's order: tx_on, shunt_off and guard rise together from logic through
* 100 ohm; shunt_off falls first (SHUNT_ON), and tx_on and guard N_SHUNT (156.25 ns) later; bias and LNA off
* as in TX. The RX-mode shunt's gate and both its ends follow shunt_off.
.include static.sp
.param t_on=20n t_shunt=220n t_off=376.25n

vtx_on tx_on_level 0 pwl(0 0 {t_on} 0 {t_on+200p} {vdd} {t_off} {vdd} {t_off+200p} 0)
vshunt_off shunt_off_level 0 pwl(0 0 {t_on} 0 {t_on+200p} {vdd} {t_shunt} {vdd} {t_shunt+200p} 0)
vguard guard_level 0 pwl(0 0 {t_on} 0 {t_on+200p} {vdd} {t_off} {vdd} {t_off+200p} 0)
rtx_on tx_on_level tx_on 100
rshunt_off shunt_off_level shunt_off 100
rguard guard_level guard 100
rbias_en bias_en 0 100
rlna_en lna_en 0 100
rant board 0 50
xpa tx pa_off

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tx_on) v(xfe.xtx.g) v(xfe.xrx.gate_series1) v(xfe.xrx.gate_series2) v(xfe.xrx.gate_shunt1) v(xfe.xrx.gate_shunt2) v(vddh)
save v(shunt_off) v(xfe.xtx.g_shunt) v(xfe.xtx.drain_shunt) v(xfe.shunt_bias)
tran 50p 620n 0 50p
let vcontrol = v(tx_on)
let vswitch = v(xfe.xtx.g)
let vseries1 = v(xfe.xrx.gate_series1)
let vseries2 = v(xfe.xrx.gate_series2)
let vshunt1 = v(xfe.xrx.gate_shunt1)
let vshunt2 = v(xfe.xrx.gate_shunt2)
let vhigh = v(vddh)
wrdata gates.txt vcontrol vswitch vseries1 vseries2 vshunt1 vshunt2 vhigh
let vcontrol = v(shunt_off)
let vgate = v(xfe.xtx.g_shunt)
let vdrain = v(xfe.xtx.drain_shunt)
let vsource = v(xfe.shunt_bias)
wrdata shunt.txt vcontrol vgate vdrain vsource vhigh
.endc
