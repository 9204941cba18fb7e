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
    cell_leakage_power : 0.004654;
    leakage_power () {
      value : 0.005177;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.005253;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.005273;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.002823;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.005260;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.005272;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.002917;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.005255;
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
      capacitance : 0.003893;
      rise_capacitance : 0.003893;
      fall_capacitance : 0.003863;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.003207;
      rise_capacitance : 0.003207;
      fall_capacitance : 0.003179;
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001741;
      rise_capacitance : 0.001741;
      fall_capacitance : 0.001741;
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
          values("0.117762, 0.143381, 0.274168", \
                 "0.151998, 0.177507, 0.308388", \
                 "0.239042, 0.267787, 0.404470");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.036205, 0.061304, 0.230396", \
                 "0.036099, 0.061260, 0.230381", \
                 "0.043190, 0.068739, 0.235187");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.229538, 0.252367, 0.339477", \
                 "0.267121, 0.289901, 0.376979", \
                 "0.478736, 0.503094, 0.592506");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.038565, 0.052881, 0.126188", \
                 "0.038567, 0.052873, 0.126166", \
                 "0.044120, 0.057844, 0.128759");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.125679, 0.150174, 0.280118", \
                 "0.160501, 0.184967, 0.314842", \
                 "0.260860, 0.288077, 0.420807");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.034332, 0.059158, 0.229615", \
                 "0.034360, 0.059168, 0.229617", \
                 "0.041364, 0.065371, 0.231796");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.226659, 0.249451, 0.336523", \
                 "0.269827, 0.292613, 0.379674", \
                 "0.452980, 0.477144, 0.566939");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.038568, 0.052873, 0.126171", \
                 "0.038559, 0.052877, 0.126171", \
                 "0.042634, 0.056999, 0.128936");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.113555, 0.138069, 0.268057", \
                 "0.153425, 0.177824, 0.307597", \
                 "0.264252, 0.291233, 0.423219");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.034308, 0.059138, 0.229611", \
                 "0.034234, 0.059105, 0.229614", \
                 "0.043154, 0.065789, 0.232185");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.173553, 0.197775, 0.294853", \
                 "0.215291, 0.239459, 0.336515", \
                 "0.416807, 0.443882, 0.546775");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.038331, 0.056297, 0.137584", \
                 "0.038319, 0.056297, 0.137582", \
                 "0.047575, 0.065438, 0.143980");
        }
      }
    }
  }
}
