* pd_current, analog: the front-end in power-down, its current from vdd, vddh and iref
.include static.sp
.include levels.sp
.param tx_level=0 guard_level=1 bias_level=0 lna_level=0
.include supply.sp
