* rx_blocker: RX with the largest stated in-band tone at the antenna, 0 dBm available at 2.44 GHz
.include block.sp
.param tx_level=0 guard_level=0 bias_level=1 lna_level=1

* antenna: an EMF of amplitude v(level) behind 50 ohm, ramped up in 3 ns
vlevel level 0 dc 0.63246
bant source 0 v = v(level) * min(time / 3n, 1) * sin(2 * pi * 2.44e9 * time)
rant source board 50
xpa tx pa_off

.control
set num_threads=1
listing expand
save all
tran 5p 110n 90n 4.9871p
write blocker.raw
.endc
.end
