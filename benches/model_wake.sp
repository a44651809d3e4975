* model fit, enables: bias_en, then lna_en 500 ns later, in RX with no RF
.include static.sp
.param t_bias=20n t_lna=520n

vtx_on tx_on_level 0 0
vshunt_off shunt_off_level 0 0
vguard guard_level 0 0
vbias_en bias_level 0 pwl(0 0 {t_bias} 0 {t_bias+200p} {vdd})
vlna_en lna_level 0 pwl(0 0 {t_lna} 0 {t_lna+200p} {vdd})
rtx_on tx_on_level tx_on 100
rshunt_off shunt_off_level shunt_off 100
rguard guard_level guard 100
rbias_en bias_level bias_en 100
rlna_en lna_level lna_en 100
rant board 0 50
xpa tx pa_off

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bias_en) v(lna_en) v(xfe.vbias) i(l.xfe.ls)
tran 100p 1.12u
let vbias_en = v(bias_en)
let vlna_en = v(lna_en)
let vbias = v(xfe.vbias)
* M1's drain current, through the source inductor
let im1 = i(l.xfe.ls)
wrdata wake.txt vbias_en vlna_en vbias im1
.endc
