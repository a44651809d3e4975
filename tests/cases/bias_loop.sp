* bias_loop: review case, impedance of the bias nodes in RX from a unit AC current, for peaking
.include ../../spice/cells.sp
.include ../../benches/static.sp
.include ../../benches/levels.sp
.param vdd=1.8 vddh=3.3
.param tx_level=0 guard_level=0 bias_level=1 lna_level=1
rant board 0 50
xpa tx pa_off
iprobe_bias 0 xfe.vbias dc 0 ac 0
iprobe_casc 0 xfe.vcascode dc 0 ac 0
iprobe_repl 0 xfe.vcasc dc 0 ac 0

.control
set num_threads=1
alter @iprobe_bias[acmag] = 1
ac dec 50 1e3 1e10
let z = abs(v(xfe.vbias))
meas ac vbias_z_low find z at=1e3
meas ac vbias_z_peak max z
meas ac vbias_z_peak_hz when z=vbias_z_peak
alter @iprobe_bias[acmag] = 0
alter @iprobe_casc[acmag] = 1
ac dec 50 1e3 1e10
let z = abs(v(xfe.vcascode))
meas ac vcascode_z_low find z at=1e3
meas ac vcascode_z_peak max z
alter @iprobe_casc[acmag] = 0
alter @iprobe_repl[acmag] = 1
ac dec 50 1e3 1e10
let z = abs(v(xfe.vcasc))
meas ac vcasc_z_low find z at=1e3
meas ac vcasc_z_peak max z
.endc
.end
