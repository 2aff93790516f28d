/* Pad Liberty in the kit's layout, with made-up values. */
library ("small_pad_tt") {
	define(driver_model,library,string);
	technology("cmos");
	delay_model : "table_lookup";
	bus_naming_style : "%s[%d]";
	capacitive_load_unit(1.000000, \
	  "pf");
	voltage_map("VCCD",1.800000);
	voltage_map("VSSD",0.000000);
	 type (sky130_fd_io__top_gpiov2_dm_bus) {
		 base_type : array; 
		 data_type : bit; 
		 bit_width : 3 ; 
		 bit_from  : 2; 
		 bit_to    : 0; 
		 downto    : true; 
	 } 
	cell ("sky130_fd_io__top_gpiov2") {
		dont_use : true;
		area : 16000.000000;
	bus(DM) { 
		 bus_type           : sky130_fd_io__top_gpiov2_dm_bus;
		 direction          : input; 
		pin ("DM[2]") {
			rise_capacitance : 0.002200;
			capacitance : 0.002000;
			fall_capacitance : 0.001800;
		}
		pin ("DM[1]") {
			rise_capacitance : 0.003300;
			capacitance : 0.003000;
			fall_capacitance : 0.002700;
		}
		pin ("DM[0]") {
			direction : "input";
		}
	}
		pg_pin (VCCD) {
			voltage_name : "VCCD";
			pg_type : "primary_power";
		}
		pin (OUT) {
			direction : "input";
			related_power_pin : "VCCHIB";
			rise_capacitance : 0.011000;
			capacitance : 0.010000;
			fall_capacitance : 0.009000;
			timing() { /* a constraint the reader passes over */ 
				related_pin : "HLD_H_N";
				timing_type : non_seq_setup_rising;
				rise_constraint (scalar) { 
					 values ("5.0");
				} 
			}
		}
		pin (PAD) {
			direction : "inout";
			function : "(OUT)";
			three_state : "OE_N";
			capacitance : 1.500000;
		}
		pin ("TIE_LO_ESD") {
			 function : "0";
			direction : "output";
		}
	}
	 default_operating_conditions : "tt_small";
}
