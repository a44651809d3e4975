* lna_nf: noise figure of the LNA alone from a 50 ohm source through L_RS, at its output into the mixer
.include lna_block.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rx_out) vsource lin 61 2.38e9 2.5e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
