* model fit, TX compression: one level of the power sweep, set by pa_emf in the calling deck
.include static.sp
.include levels.sp
.param tx_level=1 guard_level=1 bias_level=1 lna_level=0
.param t_ramp=3n

* PA tone ramped up in 3 ns, as in tx_compression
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
save v(board) v(source)
* With a 5 ps limit, which divides the stop time, the run at +32 dBm at tt never ended; 4.9871 ps divides
* no stop time here.
tran 5p 110n 0 4.9871p
let vload = v(board)
let vemf = v(source)
wrdata large.txt vload vemf
.endc
