/* Made-up library of the direct Monte Carlo tests: one nand2 with LVF groups of 10 ps everywhere */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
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
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.0083333333, 0.016666667", \
            "0, 0.41666667, 0.83333333", \
            "0, 1.25, 2.5");
    }
    lu_table_template ("fsig_delay_4x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    cell ("sky130_fd_sc_hd__made_up_nand2") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.02, 0.03, 0.08, 0.3", \
                        "0.04, 0.05, 0.1, 0.32", \
                        "0.09, 0.11, 0.17, 0.4", \
                        "0.15, 0.19, 0.3, 0.58");
                }
                cell_fall ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.015, 0.02, 0.05, 0.18", \
                        "0.035, 0.04, 0.07, 0.2", \
                        "0.08, 0.09, 0.13, 0.27", \
                        "0.12, 0.15, 0.22, 0.4");
                }
                rise_transition ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.02, 0.04, 0.12, 0.55", \
                        "0.04, 0.05, 0.13, 0.56", \
                        "0.1, 0.11, 0.17, 0.58", \
                        "0.25, 0.26, 0.3, 0.66");
                }
                fall_transition ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.015, 0.03, 0.08, 0.35", \
                        "0.03, 0.04, 0.09, 0.36", \
                        "0.08, 0.09, 0.12, 0.38", \
                        "0.2, 0.21, 0.24, 0.44");
                }
                ocv_sigma_cell_rise ("fsig_delay_4x4") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_cell_rise ("fsig_delay_4x4") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_cell_fall ("fsig_delay_4x4") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_cell_fall ("fsig_delay_4x4") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_rise_transition ("fsig_delay_4x4") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_rise_transition ("fsig_delay_4x4") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_fall_transition ("fsig_delay_4x4") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_fall_transition ("fsig_delay_4x4") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.02, 0.03, 0.08, 0.3", \
                        "0.04, 0.05, 0.1, 0.32", \
                        "0.09, 0.11, 0.17, 0.4", \
                        "0.15, 0.19, 0.3, 0.58");
                }
                cell_fall ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.015, 0.02, 0.05, 0.18", \
                        "0.035, 0.04, 0.07, 0.2", \
                        "0.08, 0.09, 0.13, 0.27", \
                        "0.12, 0.15, 0.22, 0.4");
                }
                rise_transition ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.02, 0.04, 0.12, 0.55", \
                        "0.04, 0.05, 0.13, 0.56", \
                        "0.1, 0.11, 0.17, 0.58", \
                        "0.25, 0.26, 0.3, 0.66");
                }
                fall_transition ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.015, 0.03, 0.08, 0.35", \
                        "0.03, 0.04, 0.09, 0.36", \
                        "0.08, 0.09, 0.12, 0.38", \
                        "0.2, 0.21, 0.24, 0.44");
                }
                ocv_sigma_cell_rise ("fsig_delay_4x4") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_cell_rise ("fsig_delay_4x4") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_cell_fall ("fsig_delay_4x4") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_cell_fall ("fsig_delay_4x4") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_rise_transition ("fsig_delay_4x4") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_rise_transition ("fsig_delay_4x4") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_fall_transition ("fsig_delay_4x4") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
                ocv_sigma_fall_transition ("fsig_delay_4x4") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.05");
                    values ("0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01", "0.01, 0.01, 0.01, 0.01");
                }
            }
        }
    }
}
