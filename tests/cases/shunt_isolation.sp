* test: a series capacitor from a 50 ohm source into 50 ohm, with a shunt of 8 ohm and 4 pF at the load, swept as
* the tx_switch_isolation bench
vsource source 0 dc 0 ac 1
rsource source ant 50
cseries ant tx 0.4p
rshunt tx shunt 8
cshunt shunt 0 4p
rload tx 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 61 2.38e9 2.5e9
let vtx = v(tx)
wrdata iso.txt vtx
.endc
.end
