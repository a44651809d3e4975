* switch_stress, one case: the front-end through mode changes or a power-up, antenna idle and PA off
* The case sets the supplies' start levels and ramps and the control levels, and runs the transient.
.include fixtures.sp
.include ../spice/frontend.sp

* supplies through the package, each from its start level to its level in 200 ns from its own time
vvdd vdd_source 0 pwl(0 {vdd_start} {t_vdd} {vdd_start} {t_vdd+200n} {vdd})
vvddh vddh_source 0 pwl(0 {vddh_start} {t_vddh} {vddh_start} {t_vddh+200n} {vddh})
xfeed_vdd vdd_source vdd feed
xfeed_vddh vddh_source vddh feed

* reference from its own copy of vdd
vref_supply ref_supply 0 pwl(0 {vdd_start} {t_vdd} {vdd_start} {t_vdd+200n} {vdd})
xref iref_source ref_supply reference
viref iref_source iref 0

* antenna idle behind the package, PA off, mixer load
rant board 0 50
xbond board ant bondwire
xpa tx pa_off
xmixer rx_out mixer

* each control from its logic level through 100 ohm, as the sequencer's buffers drive them
rtx_on tx_on_level tx_on 100
rshunt_off shunt_off_level shunt_off 100
rguard guard_level guard 100
rbias_en bias_level bias_en 100
rlna_en lna_level lna_en 100
xfe ant tx rx_out vdd vddh 0 iref tx_on shunt_off guard bias_en lna_en frontend
.include well_diodes.sp
