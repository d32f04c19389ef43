library ("small") {
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 2.0;
            when : "A";
        }
        leakage_power () {
            value : 5.0;
            when : "!A";
        }
        cell_leakage_power : 3.5;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.1");
                    values("0.01, 0.30", \
                        "0.02, 0.40");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.1");
                    values("0.03, 0.50", \
                        "0.04, 0.60");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 30.0;
        pin ("CLK") {
            capacitance : 0.004;
            clock : "true";
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.01, 1.5");
                    values("0.02, 0.05");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.01, 1.5");
                    values("0.03, 0.07");
                }
            }
        }
    }
}
