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
      capacitance : 0.003806;
      rise_capacitance : 0.003806;
      fall_capacitance : 0.003772;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.003124;
      rise_capacitance : 0.003124;
      fall_capacitance : 0.003092;
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001697;
      rise_capacitance : 0.001697;
      fall_capacitance : 0.001697;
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
          values("0.197968, 0.236883, 0.427647", \
                 "0.243133, 0.281991, 0.472844", \
                 "0.401559, 0.443213, 0.639527");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.056325, 0.091945, 0.327265", \
                 "0.056172, 0.091849, 0.327236", \
                 "0.061161, 0.098208, 0.330690");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.356993, 0.391504, 0.526413", \
                 "0.397564, 0.432048, 0.566976", \
                 "0.621359, 0.655684, 0.790370");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.057898, 0.080473, 0.198680", \
                 "0.057893, 0.080453, 0.198631", \
                 "0.057979, 0.080649, 0.198806");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.212712, 0.249422, 0.437584", \
                 "0.257934, 0.294642, 0.482807", \
                 "0.427572, 0.466073, 0.656076");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.052841, 0.087973, 0.325704", \
                 "0.052856, 0.087986, 0.325704", \
                 "0.057366, 0.092073, 0.326861");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.354705, 0.389186, 0.524056", \
                 "0.402756, 0.437233, 0.572102", \
                 "0.608857, 0.643268, 0.778068");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.057886, 0.080467, 0.198665", \
                 "0.057879, 0.080462, 0.198646", \
                 "0.058223, 0.080764, 0.198808");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.191446, 0.228182, 0.416405", \
                 "0.236687, 0.273409, 0.461571", \
                 "0.423806, 0.462110, 0.652093");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.052847, 0.087970, 0.325699", \
                 "0.052823, 0.087955, 0.325702", \
                 "0.058528, 0.092550, 0.327171");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.278221, 0.317164, 0.468890", \
                 "0.322074, 0.360994, 0.512763", \
                 "0.548870, 0.587843, 0.739986");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.061571, 0.090126, 0.216342", \
                 "0.061564, 0.090114, 0.216316", \
                 "0.064044, 0.091840, 0.217140");
        }
      }
    }
  }
}
