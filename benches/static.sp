* Front-end with supplies, reference and mixer, without its leaf cells or its control levels
.include fixtures.sp
.include ../spice/frontend.sp

* supplies through the package
vvdd vdd_source 0 {vdd}
vvddh vddh_source 0 {vddh}
xfeed_vdd vdd_source vdd feed
xfeed_vddh vddh_source vddh feed

* reference from its own copy of vdd, measured at the pin
vref_supply ref_supply 0 {vdd}
xref iref_source ref_supply reference
viref iref_source iref 0

* package and mixer
xbond board ant bondwire
xmixer rx_out mixer

xfe ant tx rx_out vdd vddh 0 iref tx_on shunt_off guard bias_en lna_en frontend

.include well_diodes.sp
