* pd_current: power-down current from vdd, vddh and iref
.include block.sp
.param tx_level=0 guard_level=1 bias_level=0 lna_level=0
.include supply.sp
.end
