/* A made-up inverter with tables written by hand. Its cell_rise is the 3 by 4 table of
   tests/test_lookup.py. */
library ("hd_lookup") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VNB, 0);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template (delay_3x4) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    power_lut_template (power_3x4) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    cell ("handcell_inv") {
        area : 2.5;
        cell_leakage_power : 0.0105;
        leakage_power () {
            when : "!A";
            value : 0.004;
        }
        leakage_power () {
            when : "A";
            value : 0.017;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
            related_bias_pin : VPB;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
            related_bias_pin : VNB;
        }
        pg_pin (VPB) {
            voltage_name : VPB;
            pg_type : nwell;
        }
        pg_pin (VNB) {
            voltage_name : VNB;
            pg_type : pwell;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0025;
            rise_capacitance : 0.0026;
            fall_capacitance : 0.0024;
            max_transition : 1.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.15;
            max_transition : 1.5;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_3x4) {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.001, 0.01, 0.05, 0.15");
                    values ("0.031, 0.078, 0.262, 0.701", \
                            "0.052, 0.101, 0.289, 0.733", \
                            "0.148, 0.215, 0.418, 0.880");
                }
                rise_transition (delay_3x4) {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.001, 0.01, 0.05, 0.15");
                    values ("0.02, 0.09, 0.4, 1.1", \
                            "0.05, 0.12, 0.43, 1.13", \
                            "0.2, 0.27, 0.58, 1.28");
                }
                cell_fall (delay_3x4) {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.001, 0.01, 0.05, 0.15");
                    values ("0.02, 0.05, 0.17, 0.45", \
                            "0.04, 0.07, 0.19, 0.47", \
                            "0.12, 0.15, 0.27, 0.55");
                }
                fall_transition (delay_3x4) {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.001, 0.01, 0.05, 0.15");
                    values ("0.015, 0.06, 0.25, 0.7", \
                            "0.04, 0.085, 0.275, 0.725", \
                            "0.15, 0.195, 0.385, 0.835");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_3x4) {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.001, 0.01, 0.05, 0.15");
                    values ("0.002, 0.0021, 0.0023, 0.0026", \
                            "0.0022, 0.0023, 0.0025, 0.0028", \
                            "0.003, 0.0031, 0.0033, 0.0036");
                }
                fall_power (power_3x4) {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.001, 0.01, 0.05, 0.15");
                    values ("0.001, 0.0008, 0.0002, -0.0011", \
                            "0.0012, 0.001, 0.0004, -0.0009", \
                            "0.0019, 0.0017, 0.0011, -0.0002");
                }
            }
        }
    }
}
