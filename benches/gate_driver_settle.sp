* gate_driver_settle: the gate driver alone turning M_T of the extracted tx_switch on and off
.include fixtures.sp
.include ../build/layout/tx_switch.spice
.include ../build/xschem/shunt_driver.spice

.param vdd=1.8 vddh=3.3
.param t_on=20n t_shunt=220n t_off=376.25n

* supplies through the package
vvdd vdd_source 0 {vdd}
vvddh vddh_source 0 {vddh}
xfeed_vdd vdd_source vdd feed
xfeed_vddh vddh_source vddh feed

* tx_on and shunt_off from logic through 100 ohm with 200 ps edges, in the sequencer's order: both rise
* together, shunt_off falls N_SHUNT (156.25 ns) before tx_on
vtx_on tx_on_level 0 pwl(0 0 {t_on} 0 {t_on+200p} {vdd} {t_off} {vdd} {t_off+200p} 0)
vshunt_off shunt_off_level 0 pwl(0 0 {t_on} 0 {t_on+200p} {vdd} {t_shunt} {vdd} {t_shunt+200p} 0)
rtx_on tx_on_level tx_on 100
rshunt_off shunt_off_level shunt_off 100

xdrive tx_on gate vdd vddh 0 gate_driver
xdrive_shunt shunt_off gate_shunt bias vdd vddh 0 shunt_driver
xtx ant tx gate vddh 0 body dnw gate_shunt bias body_shunt tx_switch

* well junctions beside the switch, as in the front-end
xd_pw body dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1794.06 perim=192.64
xd_pw_shunt body_shunt dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=663.31 perim=103.04
xd_sub 0 dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=2773.09 perim=257.0

* antenna pad and PA port terminated
rant ant 0 50
rpa tx 0 50

* The kit's 9e-10 ohm series resistance of these junctions drowns the floating body in round-off, and their
* capacitance is already in the extracted cell (see static.sp); altermod takes one parameter a line.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
altermod xd_pw:diodeint rs=0
altermod xd_pw:diodeint cj=0
altermod xd_pw:diodeint cjsw=0
altermod xd_pw_shunt:diodeint rs=0
altermod xd_pw_shunt:diodeint cj=0
altermod xd_pw_shunt:diodeint cjsw=0
altermod xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cj=0
altermod xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cjsw=0
save v(tx_on) v(shunt_off) v(xtx.g) v(vddh)
tran 50p 620n 0 50p
let vcontrol = v(tx_on)
let vshunt_control = v(shunt_off)
let vswitch = v(xtx.g)
let vhigh = v(vddh)
wrdata gate.txt vcontrol vshunt_control vswitch vhigh
.endc
.end
