* sequence, final gain: the static RX front-end with the transient's tone and bench models
.include static.sp
.include levels.sp
.param tx_level=0 guard_level=0 bias_level=1 lna_level=1
.param tone_emf=6.3246m

vtone tone 0 dc 0 ac 1 sin(0 {tone_emf} 2.44e9)
rant tone board 50
xpa tx pa_off

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2.44e9 2.44e9
let vout = v(rx_out)
wrdata final_ac.txt vout
* same step limit as the sequence, since BSIM4's off switches at 0 V drain-source read differently in .ac
tran 5p 50n 0 7.4903p
let vout = v(rx_out)
let vemf = v(tone)
wrdata final.txt vout vemf
.endc
