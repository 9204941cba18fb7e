/* riglet_dicelat_1 at tt_025C_1v80: riglet characterisation (ngspice, combined sky130 models,
   section tt) of netlist riglet_dicelat_1.rc.spice.
   Input slews 20-80 %; delays 50 %-50 %; pin capacitance = edge charge / VDD
   (D: larger of GATE high and low) at slew 0.1224745 ns.
   Setup: 10 % push-out of D->Q; hold: Q never crosses 50 %.
   Constraint tables at load 0.0034216 pF, 12 bisection steps. */
library ("riglet__tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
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
      capacitance : 0.050815;
      rise_capacitance : 0.050815;
      fall_capacitance : 0.031175;
    timing () {
      related_pin : "GATE";
      timing_type : "setup_falling";
      rise_constraint ("vio_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0100000, 0.1224745, 0.6507428");
        values("0.108276, 0.151002, 0.359497", \
               "0.168091, 0.210816, 0.414184", \
               "0.497925, 0.526978, 0.728638");
      }
      fall_constraint ("vio_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0100000, 0.1224745, 0.6507428");
        values("0.085205, 0.136475, 0.397949", \
               "0.124512, 0.176636, 0.446655", \
               "0.410766, 0.474854, 0.756836");
      }
    }
    timing () {
      related_pin : "GATE";
      timing_type : "hold_falling";
      rise_constraint ("vio_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0100000, 0.1224745, 0.6507428");
        values("-0.093750, -0.139648, -0.350587", \
               "-0.139648, -0.185547, -0.397462", \
               "-0.277343, -0.324218, -0.592774");
      }
      fall_constraint ("vio_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0100000, 0.1224745, 0.6507428");
        values("-0.068359, -0.122071, -0.386719", \
               "-0.109375, -0.165040, -0.437500", \
               "-0.250000, -0.315430, -0.681640");
      }
    }
    }
    pin ("GATE") {
      direction : "input";
      clock : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.009317;
      rise_capacitance : 0.009317;
      fall_capacitance : 0.009174;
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
        values("0.193055, 0.229689, 0.472914", \
               "0.239139, 0.275758, 0.518942", \
               "0.453622, 0.490225, 0.733304");
      }
      rise_transition ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.068997, 0.118161, 0.462878", \
               "0.069013, 0.118184, 0.462885", \
               "0.070291, 0.118895, 0.463037");
      }
      cell_fall ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.178060, 0.196169, 0.280845", \
               "0.232200, 0.250317, 0.335032", \
               "0.503982, 0.523204, 0.609792");
      }
      fall_transition ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.037942, 0.052025, 0.139855", \
               "0.038000, 0.052041, 0.139860", \
               "0.041731, 0.055198, 0.141059");
      }
    }
    timing () {
      related_pin : "GATE";
      timing_sense : "non_unate";
      timing_type : "rising_edge";
      cell_rise ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.163354, 0.199972, 0.442676", \
               "0.210281, 0.246803, 0.489558", \
               "0.394854, 0.431114, 0.673681");
      }
      rise_transition ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.069114, 0.118237, 0.462887", \
               "0.069120, 0.118249, 0.462887", \
               "0.068968, 0.118010, 0.462865");
      }
      cell_fall ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.150351, 0.168596, 0.253710", \
               "0.197348, 0.215552, 0.300726", \
               "0.355321, 0.372653, 0.456502");
      }
      fall_transition ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.037630, 0.051596, 0.139452", \
               "0.037727, 0.051722, 0.139501", \
               "0.035478, 0.049780, 0.138595");
      }
    }
    }
  }
}
