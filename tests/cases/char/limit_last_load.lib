/* figures_limit.tcl as char::liberty writes it, but with the last load as max_capacitance */
library ("imvt_f__tt") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    default_cell_leakage_power : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_imvt_f__inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 1.5");
        index_2 ("0.01, 0.03");
    }
    power_lut_template ("energy_imvt_f__inv_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 1.5");
        index_2 ("0.01, 0.03");
    }

    cell ("imvt_f__inv_1") {
        area : 3.2844;
        cell_leakage_power : 0.1775;
        leakage_power () {
            when : "!A";
            value : 0.005;
        }
        leakage_power () {
            when : "A";
            value : 0.35;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00245;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0024;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.03;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_imvt_f__inv_1") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.01, 0.03");
                    values ("0.06, 0.12", \
                        "0.3, 0.5");
                }
                rise_transition ("delay_imvt_f__inv_1") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.01, 0.03");
                    values ("0.3, 0.9", \
                        "0.7, 1.5001");
                }
                cell_fall ("delay_imvt_f__inv_1") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.01, 0.03");
                    values ("0.05, 0.1", \
                        "0.2, 0.4");
                }
                fall_transition ("delay_imvt_f__inv_1") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.01, 0.03");
                    values ("0.25, 0.8", \
                        "0.6, 1.2");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_imvt_f__inv_1") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.01, 0.03");
                    values ("0.0035, 0.0033", \
                        "0.0041, 0.0039");
                }
                fall_power ("energy_imvt_f__inv_1") {
                    index_1 ("0.1, 1.5");
                    index_2 ("0.01, 0.03");
                    values ("-0.0019, -0.0018", \
                        "-0.0012, -0.0011");
                }
            }
        }
    }
}
