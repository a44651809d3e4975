* tx_il: TX insertion loss, PA port to antenna
.include block.sp
.param tx_level=1 guard_level=1 bias_level=1 lna_level=0

vpa source 0 dc 0 ac 1
rpa source tx 50
rant board 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 61 2.38e9 2.5e9
let vload = v(board)
wrdata il.txt vload
.endc
.end
