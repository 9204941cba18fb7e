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
    cell_leakage_power : 0.005644;
    leakage_power () {
      value : 0.004779;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.007914;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.004816;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.004939;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.005637;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.004816;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.007820;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.004430;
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
      capacitance : 0.003694;
      rise_capacitance : 0.003694;
      fall_capacitance : 0.003677;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002968;
      rise_capacitance : 0.002968;
      fall_capacitance : 0.002968;
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001778;
      rise_capacitance : 0.001778;
      fall_capacitance : 0.001778;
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
          values("0.187546, 0.227682, 0.418820", \
                 "0.231945, 0.272015, 0.463200", \
                 "0.389828, 0.433238, 0.630412");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.052119, 0.087897, 0.323121", \
                 "0.051996, 0.087820, 0.323100", \
                 "0.057405, 0.094824, 0.326827");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.358482, 0.395033, 0.532469", \
                 "0.399161, 0.435656, 0.573088", \
                 "0.622853, 0.659191, 0.796360");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.056933, 0.080149, 0.198722", \
                 "0.056916, 0.080128, 0.198656", \
                 "0.056954, 0.080278, 0.198835");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.206368, 0.244659, 0.434020", \
                 "0.250200, 0.288485, 0.477831", \
                 "0.418169, 0.458563, 0.649976");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.049610, 0.085052, 0.322354", \
                 "0.049615, 0.085055, 0.322355", \
                 "0.054425, 0.089460, 0.323639");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.356401, 0.392899, 0.530273", \
                 "0.404388, 0.440878, 0.578248", \
                 "0.610505, 0.646927, 0.784217");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.056924, 0.080137, 0.198701", \
                 "0.056917, 0.080126, 0.198675", \
                 "0.057202, 0.080393, 0.198837");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.190380, 0.228703, 0.418149", \
                 "0.235444, 0.273757, 0.463122", \
                 "0.423403, 0.463521, 0.654794");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.049600, 0.085032, 0.322344", \
                 "0.049612, 0.085027, 0.322348", \
                 "0.055452, 0.089718, 0.323823");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.274125, 0.314589, 0.467613", \
                 "0.318349, 0.358773, 0.511825", \
                 "0.545518, 0.586013, 0.739379");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.059035, 0.088221, 0.214581", \
                 "0.059032, 0.088216, 0.214557", \
                 "0.061502, 0.089857, 0.215340");
        }
      }
    }
  }
}
