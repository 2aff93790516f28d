/* Reader case: a pad cell with five pins and made-up figures. */
library(reader_case_small) {
    delay_model: table_lookup;
    time_unit: "1ns";
    capacitive_load_unit(1, \
        pf);
    voltage_map(VCCD, 1.75);
    voltage_map(VSSD, 0.0);

    type(dm_three) {
        base_type: array;
        data_type: bit;
        bit_width: 3;
        bit_from: 2;
        bit_to: 0;
        downto: true;
    }

    cell(sky130_fd_io__top_gpiov2) {
        area: 4321.5;

        /* drive mode bits, the lowest without figures */
        bus("DM") {
            bus_type: dm_three;
            direction: input;
            pin("DM[2]") {
                capacitance: 0.0042;
                rise_capacitance: 0.0045;
                fall_capacitance: 0.0039;
            }
            pin("DM[1]") {
                fall_capacitance: 0.0028;
                rise_capacitance: 0.0034;
                capacitance: 0.0031;
            }
            pin("DM[0]") {
                related_power_pin: VCCD;
            }
        }

        pin(OUT) {
            direction: input;
            capacitance: 0.0125;
            fall_capacitance: 0.0119;
            rise_capacitance: 0.0131;
            timing("hold_after_oe") {
                related_pin: "OE_N";
                timing_type: hold_rising;
                fall_constraint(scalar) {
                    values("0.125");
                }
            }
        }

        pin(PAD) {
            direction: inout;
            capacitance: 2.25;
        }

        pin("IN") {
            direction: output;
            function: "PAD";
        }
    }
}
