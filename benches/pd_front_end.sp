* pd_front_end: the front-end alone in power-down at every corner, for its current and the iref pin
.include ../spice/cells.sp
.param vdd=1.8 vddh=3.3
.include pd_analog.sp
.end
