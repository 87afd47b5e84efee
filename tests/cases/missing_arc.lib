/* The hand-sum library with the A arc of the isolation cell taken out. */
library ("hand_sum") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("two_by_two") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1");
        index_2 ("0.001, 0.1");
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("two_by_two") {
                    values ("0.081, 0.18", "0.081, 0.18");
                }
                rise_transition ("two_by_two") {
                    values ("0.05, 0.05", "0.05, 0.05");
                }
                cell_fall ("two_by_two") {
                    values ("0.0405, 0.09", "0.0405, 0.09");
                }
                fall_transition ("two_by_two") {
                    values ("0.05, 0.05", "0.05, 0.05");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("two_by_two") {
                    values ("0.032, 0.23", "0.032, 0.23");
                }
                rise_transition ("two_by_two") {
                    values ("0.04, 0.04", "0.04, 0.04");
                }
                cell_fall ("two_by_two") {
                    values ("0.021, 0.12", "0.021, 0.12");
                }
                fall_transition ("two_by_two") {
                    values ("0.04, 0.04", "0.04, 0.04");
                }
            }
        }
    }
}
