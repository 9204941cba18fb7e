/* riglet_maj3_1 at tt_025C_1v80: riglet characterisation (ngspice, combined sky130 models,
   section tt) of netlist riglet_maj3_1.rc.spice.
   Input slews 20-80 %; delays 50 %-50 %; transitions 20-80 %.
   Side inputs of each arc: the first assignment, counting upward in binary
   over the other inputs in pin order, that sensitises it: A->X with B=0, C=1; B->X with A=0, C=1; C->X with A=0, B=1.
   Pin capacitance = charge of the pin's edge / VDD, larger of rise and fall,
   at slew 0.1224745 ns, load 0.0005 pF.
   Leakage: DC current out of VPWR and VPB (one source: the supply and the
   n-well) times VDD at each input state, operating point with gmin 1e-18 S;
   cell_leakage_power is their mean. */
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
  cell ("riglet_maj3_1") {
    area : 10.0096;
    cell_leakage_power : 0.004649;
    leakage_power () {
      value : 0.005170;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.005244;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.005266;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.002823;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.005256;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.005266;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.002914;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.005251;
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
      capacitance : 0.003784;
      rise_capacitance : 0.003784;
      fall_capacitance : 0.003769;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.003055;
      rise_capacitance : 0.003055;
      fall_capacitance : 0.003055;
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001822;
      rise_capacitance : 0.001822;
      fall_capacitance : 0.001822;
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
          values("0.110830, 0.137015, 0.267708", \
                 "0.145430, 0.171500, 0.302246", \
                 "0.232661, 0.262638, 0.399669");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.032999, 0.058110, 0.227317", \
                 "0.032921, 0.058106, 0.227308", \
                 "0.040856, 0.066388, 0.232152");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.229904, 0.254067, 0.342870", \
                 "0.267400, 0.291498, 0.380241", \
                 "0.479547, 0.505298, 0.596312");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.037979, 0.052768, 0.126320", \
                 "0.037962, 0.052756, 0.126289", \
                 "0.043381, 0.057631, 0.128746");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.122113, 0.147583, 0.278237", \
                 "0.156018, 0.181460, 0.312024", \
                 "0.255171, 0.283740, 0.417394");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.031984, 0.056967, 0.227194", \
                 "0.032000, 0.056982, 0.227203", \
                 "0.039313, 0.063474, 0.229484");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.227194, 0.251306, 0.340045", \
                 "0.270316, 0.294415, 0.383143", \
                 "0.453786, 0.479316, 0.570740");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.037962, 0.052759, 0.126297", \
                 "0.037959, 0.052763, 0.126291", \
                 "0.041927, 0.056802, 0.128972");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.112556, 0.138046, 0.268759", \
                 "0.152294, 0.177682, 0.308154", \
                 "0.264084, 0.292472, 0.425407");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.031939, 0.056946, 0.227190", \
                 "0.031898, 0.056926, 0.227196", \
                 "0.041104, 0.063875, 0.229852");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.169791, 0.194875, 0.292448", \
                 "0.211869, 0.236888, 0.334418", \
                 "0.413154, 0.441286, 0.544802");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.036683, 0.054928, 0.136109", \
                 "0.036673, 0.054925, 0.136112", \
                 "0.045873, 0.064088, 0.142510");
        }
      }
    }
  }
}
