* Well diodes of the extracted switches under the instance xfe: their currents only
* The kit's well junctions carry a series resistance of 9e-10 ohm, which joins an inner node by about 1e12 S
* and drowns the floating body's own conductances in round-off. Zero removes that node and keeps the junction.
* Their capacitance is already in the extracted tx_switch and rx_switch (Magic's p-well over deep n-well and
* deep n-well over substrate), so the diodes keep only their currents. altermod takes one parameter a line.
.control
altermod xfe.xd_pw:diodeint rs=0
altermod xfe.xd_pw:diodeint cj=0
altermod xfe.xd_pw:diodeint cjsw=0
altermod xfe.xd_pw_shunt:diodeint rs=0
altermod xfe.xd_pw_shunt:diodeint cj=0
altermod xfe.xd_pw_shunt:diodeint cjsw=0
altermod xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cj=0
altermod xfe.xd_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cjsw=0
altermod xfe.xd_rx_top:diodeint rs=0
altermod xfe.xd_rx_top:diodeint cj=0
altermod xfe.xd_rx_top:diodeint cjsw=0
altermod xfe.xd_rx_series:diodeint rs=0
altermod xfe.xd_rx_series:diodeint cj=0
altermod xfe.xd_rx_series:diodeint cjsw=0
altermod xfe.xd_rx_shunt:diodeint rs=0
altermod xfe.xd_rx_shunt:diodeint cj=0
altermod xfe.xd_rx_shunt:diodeint cjsw=0
altermod xfe.xd_rx_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xfe.xd_rx_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cj=0
altermod xfe.xd_rx_sub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode cjsw=0
.endc
