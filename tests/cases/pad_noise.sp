* test: matched 6.02 dB T pad between 50 ohm ports; its noise figure at 290 K equals its loss
vsource source 0 dc 0 ac 1
rsource source in 50
rseries1 in mid 16.67
rshunt mid 0 66.67
rseries2 mid out 16.67
rload out 0 1e12 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsource lin 61 2.38e9 2.5e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
