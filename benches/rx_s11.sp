* rx_s11: RX input match at the antenna, and the off rx_switch's capacitance at node B
.include block.sp
.param tx_level=0 guard_level=0 bias_level=1 lna_level=1

vant source 0 dc 0 ac 1
rant source board 50
xpa tx pa_off

* node B probe: a second rx_switch, off, its antenna side at AC ground, its bodies and deep n-well on their
* own resistors inside the cell
vnodeb probe 0 dc 0 ac 1
xprobe 0 probe 0 0 0 probe_top probe_series probe_shunt probe_dnw rx_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 61 2.38e9 2.5e9
let vport = v(board)
let ynodeb = -i(vnodeb)
wrdata s11.txt vport
wrdata nodeb.txt ynodeb
.endc
.end
