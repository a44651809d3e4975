* lna_current: M1's drain current of the LNA alone in RX, the current through L_S
.include lna_block.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(ls)
tran 100p 400n
let im1 = i(ls)
wrdata current.txt im1
.endc
.end
