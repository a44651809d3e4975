* Shivra bench models: package, PA, mixer, supplies, reference

* bond wire 1 nH at Q 10 and pad 150 fF
.subckt bondwire board ant
lbond board wire 1n
rbond wire ant 1.533
cpad ant 0 150f
.ends

* PA off: 50 ohm in parallel with 1 pF
.subckt pa_off tx
rterm tx 0 50
cterm tx 0 1p
.ends

* mixer input: 1.7 pF into 250 fF and 5 kohm
.subckt mixer rx_out
cin rx_out mix 1.7p
cmix mix 0 250f
rmix mix 0 5k
.ends

* supply feed: 1 nH and 0.2 ohm
.subckt feed source pin
lfeed source fed 1n
rfeed fed pin 0.2
.ends

* reference: kit pfet mirror on its own copy of vdd, so its current falls to zero when the pin is cut
.subckt reference iref supply
iset diode 0 50u
xdiode diode diode supply supply sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=2.9 pd=12 ps=12 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xout iref diode supply supply sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=2.9 pd=12 ps=12 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends
