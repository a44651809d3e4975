* test: a series capacitor from a 50 ohm source into 50 ohm, swept as the rx_switch bench
vsource source 0 dc 0 ac 1
rsource source ant 50
cseries ant nodeb 0.2p
rload nodeb 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 61 2.38e9 2.5e9
let vnodeb = v(nodeb)
wrdata iso.txt vnodeb
.endc
.end
