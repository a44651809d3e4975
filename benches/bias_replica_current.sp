* bias_replica_current: the bias's current into M1's replica in RX, on the bias alone with the LNA as its load
.include fixtures.sp
.include ../build/layout/lna.spice

.param vdd=1.8 vddh=3.3
.param w0=1.5331e10 l_s=0.3n l_d=4n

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

xdut iref vbias vcascode vdd vddh 0 bias_en lna_en vcasc bias

* the replica's current, from the bias's vbias to the LNA's
vsense vbias vbias_lna 0

* the LNA with its inductors as in the front-end, its input at the antenna's 50 ohm
xlna in rx_out src vddl vdd 0 vbias_lna vcascode bias_en vcasc lna
rin in 0 50
ls src ls_loss {l_s}
rls ls_loss 0 {w0*l_s/10}
ld vddl ld_loss {l_d}
rld ld_loss rx_out {w0*l_d/10}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) v(vcasc) v(vcascode)
tran 100p 400n
let ireplica = i(vsense)
let vcasc_v = v(vcasc)
let vcascode_v = v(vcascode)
wrdata replica.txt ireplica vcasc_v vcascode_v
.endc
.end
