* Static control levels of the block benches: tx_level, guard_level, bias_level, lna_level, each 0 or 1
vtx_on tx_on_level 0 {tx_level*vdd}
* the RX-mode shunt is off exactly when M_T is on, in every static mode
vshunt_off shunt_off_level 0 {tx_level*vdd}
vguard guard_level 0 {guard_level*vdd}
vbias_en bias_level 0 {bias_level*vdd}
vlna_en lna_level 0 {lna_level*vdd}
rtx_on tx_on_level tx_on 100
rshunt_off shunt_off_level shunt_off 100
rguard guard_level guard 100
rbias_en bias_level bias_en 100
rlna_en lna_level lna_en 100
