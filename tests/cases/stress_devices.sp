* test: kit devices under an instance xfe, driven with known terminal voltages, for the stress figures
* The kit's models go in after this title line. Peaks, against ground unless named:
* thick nfet: gate 2 + 3.5 sin, drain 1 + sin, source and body 0: |Vgs| 5.5, |Vds| 2, no junction forward
* thin nfet: gate 0.9 + 0.9 sin, drain 0.6 + sin, source and body 0: |Vgs| 1.8, |Vds| 1.6, body 0.4 above drain
* driver output pfet, named as an extraction names it: drain 3 + 0.5 sin, n-well 3.3: 0.2 above its supply
* driver's inner pfet, drain and source on the driver's own net at 0.5 sin: 0.5 below ground, which the driver
* figure must not take, since that net is no output
* pw2dn well diode: anode 0.35 sin against its cathode at 0
* source: the EMF of +20 dBm available from 50 ohm
.subckt driver out gate supply inner_drive
x3 out gate supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
rinner inner_drive inner 1
x4 inner supply inner supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
.ends
.subckt front thick_drain thick_gate thin_drain thin_gate out supply well inner
xthick thick_drain thick_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
xthin thin_drain thin_gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xdrive_tx out supply supply inner driver
xd_pw well 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=4
.ends
vthick_drain thick_drain 0 sin(1 1 2.44e9)
vthick_gate thick_gate 0 sin(2 3.5 2.44e9)
vthin_drain thin_drain 0 sin(0.6 1 2.44e9)
vthin_gate thin_gate 0 sin(0.9 0.9 2.44e9)
vout out 0 sin(3 0.5 2.44e9)
vinner inner 0 sin(0 0.5 2.44e9)
vsupply supply 0 3.3
vwell well 0 sin(0 0.35 2.44e9)
vsource source 0 sin(0 6.3246 2.44e9)
rsource source 0 50
xfe thick_drain thick_gate thin_drain thin_gate out supply well inner front

.control
set num_threads=1
listing expand
save all
tran 5p 4.1n 0 5p
write stress.raw
.endc
.end
