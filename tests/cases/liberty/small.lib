/* Hand-written library for the reader tests. Every number is made up. */
library ("demo_lib") {
    define(demo_option,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 2.0;
    default_operating_conditions : "slow_demo";
    operating_conditions ("fast_demo") {
        process : 0.9;
        voltage : 1.9;
        temperature : -10;
    }
    operating_conditions ("slow_demo") {
        process : 1.1;
        voltage : 1.6;
        temperature : 90;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("slew_3") {
        variable_1 : "input_net_transition";
        index_1("0.05, 0.5, 1.5");
    }
    power_lut_template ("power_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("demo_waveform") {
        index_1("0.02, 0.4");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.011, 0.023", \
               "0.0, 0.21, 0.47");
    }
    voltage_map("VPWR", 1.7);
    voltage_map("VGND", 0.0);
    voltage_map("VPB", 1.75);
    input_threshold_pct_rise : 45.0;
    input_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 48.0;
    output_threshold_pct_fall : 52.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 15.0;
    slew_upper_threshold_pct_fall : 85.0;
    slew_derate_from_library : 0.6;
    nom_process : 1.05;
    nom_voltage : 1.7;
    nom_temperature : 30.0;

    cell ("tbuf_demo") {
        area : 4.25;
        leakage_power () {
            value : 0.5;
            when : "A&!EN_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            physical_connection : "device_layer";
            pg_type : "primary_power";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
            rise_capacitance : 0.0022;
            fall_capacitance : 0.0020;
            max_transition : 1.4;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("EN_B") {
            direction : "input";
            capacitance : 0.0033;
        }
        pin ("Y") {
            direction : "output";
            function : "(A)";
            three_state : "(EN_B)";
            max_capacitance : 0.08;
            internal_power () {
                related_pin : "A";
                rise_power ("power_2x2") {
                    index_1("0.01, 0.9");
                    index_2("0.001, 0.07");
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x3") {
                    index_1("0.01, 0.9");
                    index_2("0.002, 0.02, 0.09");
                    values("0.11, 0.13, 0.19", \
                           "0.31, 0.37, 0.43");
                }
                cell_fall ("delay_2x3") {
                    index_1("0.01, 0.9");
                    values("0.12, 0.14, 0.2", "0.32, 0.38, 0.44");
                }
                rise_transition ("delay_2x3") {
                    index_1("0.01, 0.9");
                    index_2("0.002, 0.02, 0.09");
                    values("0.05, 0.09, 0.27", "0.06, 0.1, 0.28");
                }
            }
            timing () {
                related_pin : "EN_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                when : "A";
                cell_rise ("slew_3") {
                    values("0.21, 0.25, 0.4");
                }
            }
            timing () {
                related_pin : "EN_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                rise_transition ("scalar") {
                    values("0.0");
                }
                fall_transition ("scalar") {
                }
            }
        }
    }

    cell ("flop_demo") {
        area : 9.5;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        statetable ("CLK D","IQ") {
            table : "R H : - : H,\
                     R L : - : L";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
