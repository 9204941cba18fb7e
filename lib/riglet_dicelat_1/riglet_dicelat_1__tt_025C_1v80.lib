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
      capacitance : 0.052896;
      rise_capacitance : 0.052896;
      fall_capacitance : 0.032632;
      timing () {
        related_pin : "GATE";
        timing_type : "setup_falling";
        rise_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("0.111695, 0.152710, 0.356080", \
                 "0.173219, 0.215088, 0.414184", \
                 "0.504760, 0.534668, 0.731201");
        }
        fall_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("0.082642, 0.134766, 0.398804", \
                 "0.123657, 0.175781, 0.450074", \
                 "0.402222, 0.468018, 0.755127");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : "hold_falling";
        rise_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("-0.095703, -0.141602, -0.347657", \
                 "-0.144531, -0.189453, -0.397462", \
                 "-0.281250, -0.327148, -0.592774");
        }
        fall_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("-0.067383, -0.122071, -0.388672", \
                 "-0.110352, -0.166016, -0.440431", \
                 "-0.255860, -0.320312, -0.684570");
        }
      }
    }
    pin ("GATE") {
      direction : "input";
      clock : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.010088;
      rise_capacitance : 0.010088;
      fall_capacitance : 0.009805;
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
          values("0.199943, 0.236532, 0.480051", \
                 "0.245194, 0.281773, 0.525204", \
                 "0.454991, 0.491613, 0.734923");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.072962, 0.122185, 0.467131", \
                 "0.072977, 0.122200, 0.467138", \
                 "0.074395, 0.123101, 0.467302");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.185206, 0.203590, 0.289705", \
                 "0.239276, 0.257653, 0.343802", \
                 "0.512827, 0.532175, 0.619904");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.040371, 0.054640, 0.142403", \
                 "0.040430, 0.054677, 0.142415", \
                 "0.043937, 0.057673, 0.143478");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.163373, 0.199925, 0.441745", \
                 "0.211362, 0.247774, 0.490035", \
                 "0.394862, 0.430953, 0.673194");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.073120, 0.122286, 0.467143", \
                 "0.073133, 0.122295, 0.467142", \
                 "0.072623, 0.121559, 0.466903");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.145214, 0.163820, 0.250357", \
                 "0.193778, 0.212262, 0.298900", \
                 "0.358003, 0.375238, 0.459637");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.039717, 0.053809, 0.141747", \
                 "0.039861, 0.054023, 0.141832", \
                 "0.037018, 0.051345, 0.140421");
        }
      }
    }
  }
}
