* tx_switch_il: TX insertion loss of tx_switch alone, PA port to antenna pad between 50 ohm ports
.include fixtures.sp
.include ../build/layout/gate_driver.spice
.include ../build/xschem/shunt_driver.spice

.param vdd=1.8 vddh=3.3

* supplies through the package; the TX gate and the shunt from their own gate drivers, tx_on high through 100 ohm
vvdd vdd_source 0 {vdd}
vvddh vddh_source 0 {vddh}
xfeed_vdd vdd_source vdd feed
xfeed_vddh vddh_source vddh feed
vtx_on tx_level 0 {vdd}
rtx_on tx_level tx_on 100
xdrive tx_on gate vdd vddh 0 gate_driver
xdrive_shunt tx_on gate_shunt bias vdd vddh 0 shunt_driver

xtx ant tx gate vddh 0 body dnw gate_shunt bias body_shunt tx_switch

* well junctions beside the cell, as in the front-end
xd_pw body dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1794.06 perim=192.64
xd_pw_shunt body_shunt dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=663.31 perim=103.04
xd_sub 0 dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=2773.09 perim=257.0

* PA port driven, antenna pad terminated
vpa source 0 dc 0 ac 1
rpa source tx 50
rant ant 0 50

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
ac lin 61 2.38e9 2.5e9
let vload = v(ant)
wrdata il.txt vload
.endc
.end
