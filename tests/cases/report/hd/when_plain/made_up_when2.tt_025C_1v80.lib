/* Made-up cell with two conditioned arcs of one pin and sense, for the policy shift tests, plain */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    define (driver_model, library, string);
    technology (cmos);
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
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    driver_model : "ramp";
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.0083333333, 0.016666667", \
            "0, 0.019208818, 0.038417635", \
            "0, 0.04427744, 0.088554881", \
            "0, 0.10206207, 0.20412415", \
            "0, 0.23525901, 0.47051801", \
            "0, 0.41666667, 0.83333333", \
            "0, 0.54228568, 1.0845714", \
            "0, 1.25, 2.5");
    }
    lu_table_template ("fsig_delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("made_up_when2") {
        area : 5.0;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
            rise_capacitance : 0.00205;
            fall_capacitance : 0.00215;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
            rise_capacitance : 0.00225;
            fall_capacitance : 0.00235;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0024;
            rise_capacitance : 0.00235;
            fall_capacitance : 0.00245;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&(B|C))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.04;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B&!C|!B&C";
                cell_rise ("fsig_delay_2x3") {
                    index_1 ("0.01, 0.4");
                    index_2 ("0.001, 0.01, 0.04");
                    values ("0.103, 0.153, 0.303", \
                        "0.203, 0.263, 0.803");
                }
                cell_fall ("fsig_delay_2x3") {
                    index_1 ("0.01, 0.4");
                    index_2 ("0.001, 0.01, 0.04");
                    values ("0.051, 0.081, 0.201", \
                        "0.091, 0.121, 0.241");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B&C";
                cell_rise ("fsig_delay_2x3") {
                    index_1 ("0.01, 0.4");
                    index_2 ("0.001, 0.01, 0.04");
                    values ("0.1, 0.15, 0.3", \
                        "0.2, 0.26, 0.8");
                }
                cell_fall ("fsig_delay_2x3") {
                    index_1 ("0.01, 0.4");
                    index_2 ("0.001, 0.01, 0.04");
                    values ("0.05, 0.08, 0.2", \
                        "0.09, 0.12, 0.24");
                }
            }
        }
    }
}
