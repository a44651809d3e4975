* Shivra block bench: frontend with supplies, reference, mixer and static control levels
* The deck sets the mode levels (tx_level, guard_level, bias_level, lna_level: 0 or 1) and drives board and tx.
.include fixtures.sp
.include ../spice/frontend.sp

.param vdd=1.8 vddh=3.3

* supplies through the package
vvdd vdd_source 0 {vdd}
vvddh vddh_source 0 {vddh}
xfeed_vdd vdd_source vdd feed
xfeed_vddh vddh_source vddh feed

* reference from its own copy of vdd, measured at the pin
vref_supply ref_supply 0 {vdd}
xref iref_source ref_supply reference
viref iref_source iref 0

* static control levels through 100 ohm
vtx_on tx_on_level 0 {tx_level*vdd}
vguard guard_level 0 {guard_level*vdd}
vbias_en bias_level 0 {bias_level*vdd}
vlna_en lna_level 0 {lna_level*vdd}
rtx_on tx_on_level tx_on 100
rguard guard_level guard 100
rbias_en bias_level bias_en 100
rlna_en lna_level lna_en 100

* package and mixer
xbond board ant bondwire
xmixer rx_out mixer

xfe ant tx rx_out vdd vddh 0 iref tx_on guard bias_en lna_en frontend

* The kit's well junctions carry a series resistance of 9e-10 ohm, which joins an inner node by about 1e12 S
* and drowns the floating body's own conductances in round-off. Zero removes that node and keeps the junction.
.control
altermod xfe.xd_pw:diodeint rs=0
altermod xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
.endc
