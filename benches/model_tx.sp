* model fit, TX mode: TX gain to the antenna and the LNA gate's leakage over 1 to 5 GHz
.include static.sp
.include levels.sp
.param tx_level=1 guard_level=1 bias_level=1 lna_level=0

vpa source 0 dc 0 ac 1
rpa source tx 50
rant board 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1001 1e9 5e9
let vload = v(board)
let vgate = v(xfe.xlna.gate)
wrdata tx_ac.txt vload vgate
.endc
