* model fit, RX mode: S11, gain, PA-port leakage and noise of the transistors over 1 to 5 GHz
.include static.sp
.include levels.sp
.param tx_level=0 guard_level=0 bias_level=1 lna_level=1

vant source 0 dc 0 ac 1
rant source board 50
xpa tx pa_off

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1001 1e9 5e9
let vport = v(board)
let vout = v(rx_out)
let vtx = v(tx)
wrdata rx_ac.txt vport vout vtx
noise v(rx_out) vant lin 1001 1e9 5e9
setplot noise1
wrdata rx_noise.txt inoise_spectrum
.endc
