/* riglet_maj3_1 at ss_100C_1v60: riglet characterisation (ngspice, combined sky130 models,
   section ss) of netlist riglet_maj3_1.rc.spice.
   Input slews 20-80 %; delays 50 %-50 %; transitions 20-80 %.
   Side inputs of each arc: the first assignment, counting upward in binary
   over the other inputs in pin order, that sensitises it: A->X with B=0, C=1; B->X with A=0, C=1; C->X with A=0, B=1.
   Pin capacitance = charge of the pin's edge / VDD, larger of rise and fall,
   at slew 0.1224745 ns, load 0.0005 pF.
   Leakage: DC current out of VPWR and VPB (one source: the supply and the
   n-well) times VDD at each input state, operating point with gmin 1e-18 S;
   cell_leakage_power is their mean. */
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
  cell ("riglet_maj3_1") {
    area : 10.0096;
    cell_leakage_power : 0.005587;
    leakage_power () {
      value : 0.004790;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.007633;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.004830;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.004945;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.005654;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.004825;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.007586;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.004435;
      when : "A&B&C";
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
    pin ("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.003801;
      rise_capacitance : 0.003801;
      fall_capacitance : 0.003767;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.003114;
      rise_capacitance : 0.003114;
      fall_capacitance : 0.003082;
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001706;
      rise_capacitance : 0.001706;
      fall_capacitance : 0.001705;
    }
    pin ("X") {
      direction : "output";
      function : "(A & B) | (A & C) | (B & C)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.0234143;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.193416, 0.234096, 0.426225", \
                 "0.238310, 0.278927, 0.471140", \
                 "0.396079, 0.439655, 0.637530");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.051996, 0.088218, 0.323316", \
                 "0.051864, 0.088135, 0.323285", \
                 "0.056451, 0.094385, 0.326786");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.352173, 0.388758, 0.525846", \
                 "0.392849, 0.429398, 0.566506", \
                 "0.616714, 0.653101, 0.789959");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.055022, 0.078461, 0.197165", \
                 "0.055012, 0.078444, 0.197114", \
                 "0.055107, 0.078645, 0.197298");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.208590, 0.246872, 0.436177", \
                 "0.253509, 0.291789, 0.481100", \
                 "0.422525, 0.462815, 0.654088");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.048690, 0.084295, 0.321681", \
                 "0.048687, 0.084285, 0.321681", \
                 "0.053178, 0.088431, 0.322865");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.349959, 0.386509, 0.523554", \
                 "0.398074, 0.434618, 0.571668", \
                 "0.604197, 0.640677, 0.777658");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.055014, 0.078457, 0.197147", \
                 "0.055011, 0.078453, 0.197125", \
                 "0.055379, 0.078774, 0.197298");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.188680, 0.226986, 0.416371", \
                 "0.233926, 0.272222, 0.461544", \
                 "0.421443, 0.461586, 0.652831");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.048684, 0.084282, 0.321674", \
                 "0.048680, 0.084275, 0.321676", \
                 "0.054543, 0.088964, 0.323151");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.276290, 0.317244, 0.471642", \
                 "0.320171, 0.361100, 0.515544", \
                 "0.547098, 0.588089, 0.742841");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.057972, 0.087690, 0.215022", \
                 "0.057963, 0.087688, 0.214997", \
                 "0.060383, 0.089281, 0.215778");
        }
      }
    }
  }
}
