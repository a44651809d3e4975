* pd_current, clock running: the routed sequencer in power-down from reset, en low, with the 32 MHz clock
* running into the closed clock gate
.include pd_sequencer.sp

vclk clk_source 0 pulse(0 {vdd} 15.625n 200p 200p 15.425n 31.25n)
ven en_source 0 0

* The clock's charge into the closed gate is about 10 fC a cycle, which the default reltol left to move by
* 15 % with the step limit; at 1e-4 it held within 0.5 % at half the step.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
option klu
option reltol=1e-4
save i(vvdd) v(clk) v(bias_en) v(guard) v(ready)
tran 100p 640n 0 1n
let idd = -i(vvdd)
let vclock = v(clk)
let vbias_en = v(bias_en)
let vguard = v(guard)
let vready = v(ready)
wrdata clock.txt idd vclock vbias_en vguard vready
.endc
