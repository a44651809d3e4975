/* Two cells of a made-up Liberty file at 100 C, for the flow's leakage and area code */
library ("flow_cells") {
    leakage_power_unit : "1nW";
    nom_temperature : 100.00000000;
    nom_voltage : 1.9500000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 9.0000000000;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 2.0000000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024000000;
        cell_leakage_power : 30.000000000;
        leakage_power () {
            value : 44.298396100;
            when : "RESET_B&CLK&D&!Q";
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
