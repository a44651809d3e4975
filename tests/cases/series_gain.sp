* test: 30 ohm and 2 pF in series between 50 ohm ports, as the rx_gain deck writes it
vpa source 0 dc 0 ac 1
rpa source tx 50
rseries tx mid 30
cseries mid ant 2p
rant ant 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 61 2.38e9 2.5e9
let vout = v(ant)
wrdata gain.txt vout
.endc
.end
