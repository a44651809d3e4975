* LNA block bench: the LNA alone in RX with its bias, reference, package feeds, inductors and mixer
* The LNA's input is node B fed from 50 ohm through L_RS, as in the front-end; the deck adds its analysis.
.include fixtures.sp
.include ../build/layout/bias.spice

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

* RX levels through 100 ohm: bias and LNA on
vbias_en bias_level 0 {vdd}
vlna_en lna_level 0 {vdd}
rbias_en bias_level bias_en 100
rlna_en lna_level lna_en 100

* source: 50 ohm through L_RS at Q 5 into node B
vsource source 0 dc 0 ac 1
rsource source ant 50
lrs ant rs_loss {l_rs}
rrs rs_loss nodeb {w0*l_rs/5}

xdut nodeb rx_out src vddl vdd 0 vbias vcascode bias_en vcasc lna
xbias iref vbias vcascode vdd vddh 0 bias_en lna_en vcasc bias

* L_S at Q 10 and L_D at Q 10, as in the front-end, and the mixer
ls src ls_loss {l_s}
rls ls_loss 0 {w0*l_s/10}
ld vddl ld_loss {l_d}
rld ld_loss rx_out {w0*l_d/10}
xmixer rx_out mixer
