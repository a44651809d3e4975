* test: 375 uA through a 0 V source into 4 kohm from 1.5 V, with 1.6 V and 1.2 V on the two gate nodes, as the bias_replica_current deck writes them
vsupply supply 0 dc 1.5
vsense supply load 0
rload load 0 4k
cload load 0 1p
vgate_replica vcasc 0 dc 1.6
vgate_lna vcascode 0 dc 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 400n
let ireplica = i(vsense)
let vcasc_v = v(vcasc)
let vcascode_v = v(vcascode)
wrdata replica.txt ireplica vcasc_v vcascode_v
.endc
.end
