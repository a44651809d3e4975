* rx_stability: mu of the RX two-port, antenna to LNA output, 0.1 to 10 GHz
.include block.sp
.param tx_level=0 guard_level=0 bias_level=1 lna_level=1

vport1 source1 0 dc 0 ac 1
rport1 source1 board 50
vport2 source2 0 dc 0 ac 0
rport2 source2 port2 50
* DC block into port 2; 1 uF is a short from 0.1 GHz up
cblock port2 rx_out 1u
xpa tx pa_off

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1e8 1e10
let v1 = v(board)
let v2 = v(port2)
wrdata port1.txt v1 v2
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac dec 50 1e8 1e10
let v1 = v(board)
let v2 = v(port2)
wrdata port2.txt v1 v2
.endc
.end
