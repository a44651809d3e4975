* test: a negative resistor in series between two 50 ohm ports, a known unstable two-port
vport1 source1 0 dc 0 ac 1
rport1 source1 p1 50
rseries p1 p2 -30
vport2 source2 0 dc 0 ac 0
rport2 source2 p2 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 11 1e9 3e9
let v1 = v(p1)
let v2 = v(p2)
wrdata port1.txt v1 v2
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 11 1e9 3e9
let v1 = v(p1)
let v2 = v(p2)
wrdata port2.txt v1 v2
.endc
.end
