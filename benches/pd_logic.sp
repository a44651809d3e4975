* pd_current, logic: the routed sequencer in the kit's cell SPICE through a mode change at 32 MHz, then in
* power-down with the clock stopped low and then stopped high
.param t_en=150n t_off=900n t_high=2u
.include pd_sequencer.sp

* the clock runs 35 cycles, stops low in power-down and rises once more at t_high to stop high
vclk clk_low 0 pulse(0 {vdd} 15.625n 200p 200p 15.425n 31.25n 35)
vclk_high clk_source clk_low pwl(0 0 {t_high} 0 {t_high+200p} {vdd})
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd} {t_off} {vdd} {t_off+200p} 0)

* Gear, since a trapezoidal run rang after the clock stopped; KLU for the two thousand transistors
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
option klu
save i(vvdd) v(clk) v(bias_en) v(guard) v(ready)
tran 100p 2.9u 0 1n
let idd = -i(vvdd)
let vclock = v(clk)
let vbias_en = v(bias_en)
let vguard = v(guard)
let vready = v(ready)
wrdata logic.txt idd vclock vbias_en vguard vready
.endc
