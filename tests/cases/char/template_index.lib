library ("small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.04, 0.1, 0.4");
        index_2 ("0.0025, 0.01, 0.03");
    }
    power_lut_template ("energy_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.04, 0.1, 0.4");
        index_2 ("0.0025, 0.01, 0.03");
    }

    cell ("imvt_f__inv_1") {
        area : 3.2844;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.05, 0.13", \
                        "0.03, 0.06, 0.14", \
                        "0.07, 0.1, 0.18");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.04, 0.1, 0.4");
                    index_2 ("0.0025, 0.01, 0.03");
                    values ("0.01, 0.03, 0.09", \
                        "0.02, 0.04, 0.1", \
                        "0.05, 0.07, 0.13");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values ("0.001, 0.002, 0.003", \
                        "0.004, 0.005, 0.006", \
                        "0.007, 0.008, 0.009");
                }
            }
        }
    }
}
