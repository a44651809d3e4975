* test: series R then shunt C and R between two 50 ohm ports, driven one port at a time
vport1 source1 0 dc 0 ac 1
rport1 source1 p1 50
rseries p1 p2 {r_series}
cshunt p2 0 {c_shunt}
rshunt p2 0 {r_shunt}
vport2 source2 0 dc 0 ac 0
rport2 source2 p2 50
.param r_series=30 c_shunt=1p r_shunt=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 11 1e9 3e9
let v1 = v(p1)
let v2 = v(p2)
wrdata port1.txt v1 v2
let vport = v(p1)
wrdata s11.txt vport
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 11 1e9 3e9
let v1 = v(p1)
let v2 = v(p2)
wrdata port2.txt v1 v2
.endc
.end
