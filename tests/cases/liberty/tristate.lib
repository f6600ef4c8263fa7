/* Hand-written library for the tri-state check tests. Every table value is made up; the header is that of the committed sample. */

library ("guts__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        voltage : 1.8000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        values ("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    lu_table_template ("guts_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__ebufn_1") {
        area : 10.0096000000;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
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
            capacitance : 0.0013000000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0023000000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            capacitance : 0.0015000000;
            function : "(A)";
            three_state : "(TE_B)";
            max_capacitance : 0.0800000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("guts_3x3") {
                    index_1 ("0.0100000000, 0.1200000000, 1.5000000000");
                    index_2 ("0.0020000000, 0.0100000000, 0.0800000000");
                    values ("0.0610000000, 0.0950000000, 0.3900000000", \
                        "0.0830000000, 0.1180000000, 0.4130000000", \
                        "0.2010000000, 0.2540000000, 0.5620000000");
                }
                cell_fall ("guts_3x3") {
                    index_1 ("0.0100000000, 0.1200000000, 1.5000000000");
                    index_2 ("0.0020000000, 0.0100000000, 0.0800000000");
                    values ("0.0720000000, 0.1010000000, 0.3500000000", \
                        "0.1020000000, 0.1330000000, 0.3810000000", \
                        "0.2640000000, 0.3050000000, 0.5670000000");
                }
                rise_transition ("guts_3x3") {
                    index_1 ("0.0100000000, 0.1200000000, 1.5000000000");
                    index_2 ("0.0020000000, 0.0100000000, 0.0800000000");
                    values ("0.0250000000, 0.0790000000, 0.5610000000", \
                        "0.0390000000, 0.0860000000, 0.5630000000", \
                        "0.1210000000, 0.1440000000, 0.5740000000");
                }
                fall_transition ("guts_3x3") {
                    index_1 ("0.0100000000, 0.1200000000, 1.5000000000");
                    index_2 ("0.0020000000, 0.0100000000, 0.0800000000");
                    values ("0.0190000000, 0.0530000000, 0.3910000000", \
                        "0.0320000000, 0.0610000000, 0.3940000000", \
                        "0.0980000000, 0.1170000000, 0.4120000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("guts_3x3") {
                    index_1 ("0.0100000000, 0.1200000000, 1.5000000000");
                    index_2 ("0.0020000000, 0.0100000000, 0.0800000000");
                    values ("0.0670000000, 0.1020000000, 0.4010000000", \
                        "0.0960000000, 0.1320000000, 0.4300000000", \
                        "0.2850000000, 0.3240000000, 0.6290000000");
                }
                cell_fall ("guts_3x3") {
                    index_1 ("0.0100000000, 0.1200000000, 1.5000000000");
                    index_2 ("0.0020000000, 0.0100000000, 0.0800000000");
                    values ("0.0410000000, 0.0690000000, 0.3170000000", \
                        "0.0660000000, 0.0950000000, 0.3440000000", \
                        "0.2030000000, 0.2390000000, 0.4960000000");
                }
                rise_transition ("guts_3x3") {
                    index_1 ("0.0100000000, 0.1200000000, 1.5000000000");
                    index_2 ("0.0020000000, 0.0100000000, 0.0800000000");
                    values ("0.0260000000, 0.0800000000, 0.5620000000", \
                        "0.0400000000, 0.0870000000, 0.5650000000", \
                        "0.1290000000, 0.1500000000, 0.5810000000");
                }
                fall_transition ("guts_3x3") {
                    index_1 ("0.0100000000, 0.1200000000, 1.5000000000");
                    index_2 ("0.0020000000, 0.0100000000, 0.0800000000");
                    values ("0.0180000000, 0.0520000000, 0.3900000000", \
                        "0.0300000000, 0.0590000000, 0.3930000000", \
                        "0.0910000000, 0.1110000000, 0.4090000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("guts_3x3") {
                    index_1 ("0.0100000000, 0.1200000000, 1.5000000000");
                    index_2 ("0.0020000000, 0.0100000000, 0.0800000000");
                    values ("0.0380000000, 0.0390000000, 0.0410000000", \
                        "0.0520000000, 0.0530000000, 0.0550000000", \
                        "0.1170000000, 0.1180000000, 0.1200000000");
                }
                cell_fall ("guts_3x3") {
                    index_1 ("0.0100000000, 0.1200000000, 1.5000000000");
                    index_2 ("0.0020000000, 0.0100000000, 0.0800000000");
                    values ("0.0210000000, 0.0220000000, 0.0240000000", \
                        "0.0090000000, 0.0100000000, 0.0120000000", \
                        "-0.0610000000, -0.0600000000, -0.0580000000");
                }
                rise_transition ("scalar") {
                    values ("0.0000000000");
                }
                fall_transition ("scalar") {
                    values ("0.0000000000");
                }
            }
        }
    }
}
