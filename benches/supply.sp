* Supply current run, shared by rx_current and pd_current: no RF, antenna and PA ports terminated
rant board 0 50
xpa tx pa_off

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vvdd) i(vvddh) i(viref) v(iref) i(l.xfe.ls)
tran 100p 400n
let ivdd = -i(vvdd)
let ivddh = -i(vvddh)
let iiref = i(viref)
let viref_pin = v(iref)
* M1's drain current, through the source inductor
let im1 = i(l.xfe.ls)
wrdata supply.txt ivdd ivddh iiref viref_pin im1
.endc
