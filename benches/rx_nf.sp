* rx_nf: RX noise figure, antenna to LNA output
.include block.sp
.param tx_level=0 guard_level=0 bias_level=1 lna_level=1

vant source 0 dc 0 ac 1
rant source board 50
xpa tx pa_off

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rx_out) vant lin 61 2.38e9 2.5e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
