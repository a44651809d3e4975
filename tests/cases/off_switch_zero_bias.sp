* test: an off 5 V nfet with both ends at the same DC level, driven through 50 ohm at 2.44 GHz
* The kit's models, .temp 125 and the DC level (.param bias) go in after this title line. With both ends
* at 0 V the .ac phase at the drain differs from a 1 mV transient's by about half a degree; the transient
* crosses the point where BSIM4 swaps drain and source on every half cycle. At 0.5 V the two agree.
vs src 0 dc {bias} ac 1 sin({bias} 1m 2.44e9)
rs src d 50
xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=40 ad=50 as=52.5 pd=220 ps=231 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
rg g 0 5k

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
print ph(v(d))*180/pi
tran 2p 10n 0 4p
linearize
fourier 2.44e9 v(d) v(src)
.endc
.end
