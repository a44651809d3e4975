* rx_current: RX supply current from vdd, vddh and iref
.include block.sp
.param tx_level=0 guard_level=0 bias_level=1 lna_level=1
.include supply.sp
.end
