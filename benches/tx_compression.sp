* tx_compression: TX gain at +20 dBm against small signal, with the body and deep n-well swing
.include block.sp
.param tx_level=1 guard_level=1 bias_level=1 lna_level=0
* +20 dBm available from 50 ohm: EMF amplitude sqrt(8 * 50 * 0.1 W)
.param pa_emf=6.3246 t_ramp=3n

* PA: small-signal source, and the +20 dBm tone ramped up in 3 ns as a PA turns on
vpa small 0 dc 0 ac 1
bpa source small v = {pa_emf} * min(time / {t_ramp}, 1) * sin(2 * pi * 2.44e9 * time)
rpa source tx 50
rant board 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2.44e9 2.44e9
let vload = v(board)
wrdata small.txt vload
save v(board) v(source) v(ant) v(xfe.tx_body) v(xfe.xtx.sd) v(xfe.tx_dnw)
* 5 time constants of the body and well networks (5 kohm, near 4 pF) past the ramp
tran 5p 110n 0 5p
let vload = v(board)
let vemf = v(source)
let vbody = v(xfe.tx_body)
let vant = v(ant)
let vsd = v(xfe.xtx.sd)
let vdnw = v(xfe.tx_dnw)
wrdata large.txt vload vemf vbody vant vsd vdnw
.endc
.end
