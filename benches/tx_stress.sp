* tx_stress, one case: TX with the PA's EMF pa_emf behind 50 ohm and the antenna load load_r, load_l, load_c
.include static.sp
.include levels.sp
.param tx_level=1 guard_level=1 bias_level=1 lna_level=0

* PA: the tone ramped up in 3 ns as a PA turns on
bpa source 0 v = {pa_emf} * min(time / 3n, 1) * sin(2 * pi * 2.44e9 * time)
rpa source tx 50

* antenna load at the board, R, L and C in series
rload board load_l {load_r}
lload load_l load_c {load_l}
cload load_c 0 {load_c}

.control
set num_threads=1
listing expand
save all
* about 20 time constants of the body and well networks, of which the last 20 ns (49 cycles) are kept
tran 5p 110n 90n 4.9871p
write stress.raw
.endc
