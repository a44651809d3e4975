* rx_switch_isolation: TX-mode isolation of the rx_switch alone, antenna node to node B
.include fixtures.sp
.include ../build/layout/lna.spice
.include ../build/layout/bias.spice
.include ../build/layout/gate_driver.spice

.param vdd=1.8 vddh=3.3
.param w0=1.5331e10 l_rs=7.5n l_s=0.3n l_d=4n

* supplies through the package
vvdd vdd_source 0 {vdd}
vvddh vddh_source 0 {vddh}
xfeed_vdd vdd_source vdd feed
xfeed_vddh vddh_source vddh feed

* reference from its own copy of vdd
vref_supply ref_supply 0 {vdd}
xref iref ref_supply reference

* TX levels through 100 ohm: guard and bias on, LNA cut
vguard guard_level 0 {vdd}
vbias_en bias_level 0 {vdd}
vlna_en lna_level 0 0
rguard guard_level guard 100
rbias_en bias_level bias_en 100
rlna_en lna_level lna_en 100

* antenna node from 50 ohm
vant source 0 dc 0 ac 1
rant source ant 50

* L_RS at Q 5, as in the front-end
lrs ant rs_loss {l_rs}
rrs rs_loss nodeb {w0*l_rs/5}

xdut ant nodeb gate_guard vddh 0 body_top body_series body_shunt dnw rx_switch
xdrive guard gate_guard vdd vddh 0 gate_driver

* node B load: the LNA with its bias, inductors and mixer
xlna nodeb rx_out src vddl vdd 0 vbias vcascode bias_en vcasc lna
xbias iref vbias vcascode vdd vddh 0 bias_en lna_en vcasc bias
ls src ls_loss {l_s}
rls ls_loss 0 {w0*l_s/10}
ld vddl ld_loss {l_d}
rld ld_loss rx_out {w0*l_d/10}
xmixer rx_out mixer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 61 2.38e9 2.5e9
let vnodeb = v(nodeb)
wrdata iso.txt vnodeb
.endc
.end
