/* riglet_dicelat_1 at ss_100C_1v60: riglet characterisation (ngspice, combined sky130 models,
   section ss) of netlist riglet_dicelat_1.rc.spice.
   Input slews 20-80 %; delays 50 %-50 %; pin capacitance = edge charge / VDD
   (D: larger of GATE high and low) at slew 0.1224745 ns.
   Setup: 10 % push-out of D->Q; hold: Q never crosses 50 %.
   Constraint tables at load 0.0034216 pF, 12 bisection steps. */
library ("riglet__ss_100C_1v60") {
  technology ("cmos");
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
  default_max_transition : 1.5;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  voltage_map ("VPWR", 1.6);
  voltage_map ("VPB", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1v60";
  lu_table_template ("del_3_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1("0.0100000, 0.1224745, 0.6507428");
    index_2("0.0005000, 0.0034216, 0.0234143");
  }
  lu_table_template ("vio_3_3") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1("0.0100000, 0.1224745, 0.6507428");
    index_2("0.0100000, 0.1224745, 0.6507428");
  }
  cell ("riglet_dicelat_1") {
    area : 45.0432;
    latch ("IQ", "IQN") {
      enable : "GATE";
      data_in : "D";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pin ("D") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.046155;
      rise_capacitance : 0.046155;
      fall_capacitance : 0.031280;
      timing () {
        related_pin : "GATE";
        timing_type : "setup_falling";
        rise_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("0.174927, 0.216797, 0.457764", \
                 "0.231324, 0.274903, 0.509888", \
                 "0.563721, 0.600463, 0.819215");
        }
        fall_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("0.124512, 0.176636, 0.474854", \
                 "0.168946, 0.221070, 0.522705", \
                 "0.458619, 0.509888, 0.802979");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : "hold_falling";
        rise_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("-0.144531, -0.193359, -0.443360", \
                 "-0.192383, -0.241211, -0.490234", \
                 "-0.369140, -0.417968, -0.693360");
        }
        fall_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("-0.100586, -0.155273, -0.455078", \
                 "-0.146484, -0.201172, -0.505859", \
                 "-0.343750, -0.404297, -0.750000");
        }
      }
    }
    pin ("GATE") {
      direction : "input";
      clock : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.009945;
      rise_capacitance : 0.009945;
      fall_capacitance : 0.009664;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.0234143;
      timing () {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.310073, 0.362193, 0.709470", \
                 "0.358050, 0.410159, 0.757415", \
                 "0.610655, 0.662662, 1.009420");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.105481, 0.174395, 0.658774", \
                 "0.105479, 0.174404, 0.658778", \
                 "0.106196, 0.174732, 0.658776");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.283760, 0.310226, 0.435805", \
                 "0.337776, 0.364228, 0.489832", \
                 "0.637736, 0.664195, 0.789994");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.058919, 0.079888, 0.210815", \
                 "0.058946, 0.079918, 0.210819", \
                 "0.059207, 0.080077, 0.210785");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.256869, 0.308927, 0.653648", \
                 "0.306448, 0.358460, 0.703962", \
                 "0.546955, 0.598774, 0.944842");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.105735, 0.174546, 0.658786", \
                 "0.105756, 0.174558, 0.658786", \
                 "0.105576, 0.174519, 0.658765");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.217304, 0.243989, 0.370128", \
                 "0.272373, 0.298935, 0.425314", \
                 "0.492195, 0.517119, 0.640534");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.057627, 0.078327, 0.209675", \
                 "0.057898, 0.078694, 0.209796", \
                 "0.054258, 0.075259, 0.207925");
        }
      }
    }
  }
}
