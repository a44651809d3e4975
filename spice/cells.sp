* Shivra leaf cells from their xschem netlists (make netlist)
.include ../build/xschem/tx_switch.spice
.include ../build/xschem/rx_switch.spice
.include ../build/xschem/lna.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/gate_driver.spice
.include ../build/xschem/shunt_driver.spice
