* rx_gain: RX voltage gain, antenna incident wave to the LNA output into the mixer
.include block.sp
.param tx_level=0 guard_level=0 bias_level=1 lna_level=1

vant source 0 dc 0 ac 1
rant source board 50
xpa tx pa_off

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 61 2.38e9 2.5e9
let vout = v(rx_out)
wrdata gain.txt vout
.endc
.end
