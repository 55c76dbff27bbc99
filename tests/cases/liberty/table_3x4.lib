/*
 * Lookup test library
 *
 * The entries are made-up test values with no two alike, not characterised
 * timing. cell_rise holds the numbers of the lookup tests' hand-worked
 * table, in ns and pF.
 */
library ("jetra_table") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    lu_table_template ("table_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    cell ("jetra_table_inv") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("table_3_4") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.01, 0.03");
                    values ("0.020, 0.031, 0.052, 0.120", \
                        "0.028, 0.040, 0.063, 0.135", \
                        "0.050, 0.066, 0.094, 0.180");
                }
                rise_transition ("table_3_4") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.01, 0.03");
                    values ("0.015, 0.028, 0.055, 0.150", \
                        "0.022, 0.034, 0.061, 0.158", \
                        "0.047, 0.058, 0.083, 0.176");
                }
            }
        }
    }
}
