* bias_startup: review case, PD to RX with the sequencer's counts, M1's current against its final value
.include ../../spice/cells.sp
.include ../../benches/static.sp
.param vdd=1.8 vddh=3.3

* bias_en at 20 ns, guard off N_BIAS (8 cycles) later, lna_en N_GUARD (2 cycles) after that,
* ready N_LNA (10 cycles) after lna_en, as the sequencer orders them
.param t_bias=20n t_guard=270n t_lna=332.5n t_ready=645n
vtx_on tx_on_level 0 0
vshunt_off shunt_off_level 0 0
vguard guard_level 0 pwl(0 {vdd} {t_guard} {vdd} {t_guard+200p} 0)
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
save i(l.xfe.ls) v(xfe.vbias) v(xfe.vcascode) v(xfe.vcasc) v(xfe.xbias.pgate) v(xfe.xlna.middle)
tran 100p 2u
let im1 = i(l.xfe.ls)
meas tran im1_final_ma avg im1 from=1.8u to=2u
let final = im1_final_ma
meas tran vbias_final avg v(xfe.vbias) from=1.8u to=2u
meas tran vcascode_final avg v(xfe.vcascode) from=1.8u to=2u
meas tran im1_ready find im1 at=645n
meas tran vbias_at_lna find v(xfe.vbias) at=332.5n
meas tran vcascode_ready find v(xfe.vcascode) at=645n
meas tran pgate_at_guard find v(xfe.xbias.pgate) at=270n
meas tran im1_peak max im1 from=332.5n to=2u
let err = abs(im1 / final - 1)
meas tran settle_2pct_s when err=0.02 cross=last
meas tran settle_5pct_s when err=0.05 cross=last
let im1_final_ma = 1e3 * final
let im1_ready_pct = 100 * (im1_ready / final - 1)
let vbias_at_lna_mv = 1e3 * (vbias_at_lna - vbias_final)
let vcascode_ready_mv = 1e3 * (vcascode_ready - vcascode_final)
let settle_2pct_after_lna_ns = 1e9 * (settle_2pct_s - 332.5e-9)
let settle_5pct_after_lna_ns = 1e9 * (settle_5pct_s - 332.5e-9)
let im1_peak_ma = 1e3 * im1_peak
print im1_final_ma im1_ready_pct im1_peak_ma vbias_at_lna_mv vcascode_ready_mv pgate_at_guard
print settle_2pct_after_lna_ns settle_5pct_after_lna_ns
.endc
.end
