* Shivra front-end: switches, LNA, bias and gate drivers with the lumped inductors

.subckt frontend ant tx rx_out vdd vddh vss iref tx_on shunt_off guard bias_en lna_en

* inductors: series R = 2 pi 2.44 GHz L / Q
.param w0 = 1.5331e10
.param l_rs = 7.5n l_s = 0.3n l_d = 4n
* L_RS at Q 5 sets the RX noise and the TX tank loss
lrs ant rs_loss {l_rs}
rrs rs_loss nodeb {w0*l_rs/5}
ls src ls_loss {l_s}
rls ls_loss vss {w0*l_s/10}
ld vddl ld_loss {l_d}
rld ld_loss rx_out {w0*l_d/10}

* switches
xtx ant tx gate_tx vddh vss tx_body tx_dnw gate_shunt shunt_bias shunt_body tx_switch
* well junctions of M_T's and the shunt's p-wells and of the deep n-well, as diodes, which extraction doesn't
* give; area (um2) and perimeter (um) are those of the drawn p-wells inside their n-well rings and of the drawn
* deep n-well in layout/tx_switch.tcl. The benches keep their currents and take their capacitance from the
* extraction.
xd_pw tx_body tx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1794.06 perim=192.64
xd_pw_shunt shunt_body tx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=663.31 perim=103.04
xd_sub vss tx_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=2773.09 perim=257.0
xrx ant nodeb gate_guard vddh vss rx_body_top rx_body_series rx_body_shunt rx_dnw rx_switch
* the same for rx_switch's three p-wells and their deep n-well, from the areas that layout/rx_switch.tcl prints
xd_rx_top rx_body_top rx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1284.36 perim=200.50
xd_rx_series rx_body_series rx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=559.32 perim=104.34
xd_rx_shunt rx_body_shunt rx_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=702.28 perim=123.30
xd_rx_sub vss rx_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=2960.10 perim=242.50

* LNA and its bias; M1's replica stands in the LNA beside M1, fed from the bias's mirror
xlna nodeb rx_out src vddl vdd vss vbias vcascode bias_en vcasc lna
xbias iref vbias vcascode vdd vddh vss bias_en lna_en vcasc bias

* gate drivers, 1.8 V logic to vddh
xdrive_tx tx_on gate_tx vdd vddh vss gate_driver
xdrive_guard guard gate_guard vdd vddh vss gate_driver
xdrive_shunt shunt_off gate_shunt shunt_bias vdd vddh vss shunt_driver

* antenna DC return, 10 kohm so the antenna loses little
xrd ant vss vss sky130_fd_pr__res_high_po W=0.69 L=6 mult=1 m=1

* decoupling: 108 pF on vdd, with the LNA's 120 pF behind its header, so that the LNA's current at 2.44 GHz
* leaves under 2 mV on the vdd pin with 0 dBm at the antenna: at ff_cold the pin sits only the feed's drop,
* about 3 mV, below the 1.98 V rating of the 1.8 V devices
xcd_vdd vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=60 m=60
* about 36 pF on vddh
xcd_vddh vddh vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=20 m=20
.ends
