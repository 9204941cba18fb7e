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
    area : 47.5456;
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
      capacitance : 0.004237;
      rise_capacitance : 0.004236;
      fall_capacitance : 0.004237;
      timing () {
        related_pin : "GATE";
        timing_type : "setup_falling";
        rise_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("0.375732, 0.423584, 0.680787", \
                 "0.427857, 0.475708, 0.732056", \
                 "0.747436, 0.791871, 1.035400");
        }
        fall_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("0.508178, 0.557740, 0.799561", \
                 "0.550904, 0.600463, 0.843141", \
                 "0.839723, 0.886719, 1.121700");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : "hold_falling";
        rise_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("-0.347657, -0.397462, -0.660157", \
                 "-0.393556, -0.443360, -0.706055", \
                 "-0.653321, -0.703125, -0.965821");
        }
        fall_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("-0.481446, -0.532227, -0.779297", \
                 "-0.528321, -0.579102, -0.827149", \
                 "-0.784181, -0.834962, -1.082030");
        }
      }
    }
    pin ("GATE") {
      direction : "input";
      clock : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.008197;
      rise_capacitance : 0.008193;
      fall_capacitance : 0.008197;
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
          values("0.411368, 0.455652, 0.640953", \
                 "0.460381, 0.504668, 0.689964", \
                 "0.723204, 0.767485, 0.952584");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.066144, 0.098194, 0.313620", \
                 "0.066130, 0.098183, 0.313619", \
                 "0.066206, 0.098192, 0.313627");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.636972, 0.661706, 0.746525", \
                 "0.687685, 0.712424, 0.797240", \
                 "0.935150, 0.959889, 1.044720");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.041431, 0.054057, 0.119552", \
                 "0.041444, 0.054063, 0.119553", \
                 "0.041430, 0.054049, 0.119536");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.309298, 0.351984, 0.535965", \
                 "0.356407, 0.399123, 0.583101", \
                 "0.631277, 0.674086, 0.857600");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.062729, 0.094639, 0.313095", \
                 "0.062793, 0.094699, 0.313104", \
                 "0.063442, 0.095203, 0.313188");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.344005, 0.368726, 0.453758", \
                 "0.397684, 0.422416, 0.507416", \
                 "0.687683, 0.712431, 0.797239");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.041677, 0.054254, 0.119496", \
                 "0.041643, 0.054229, 0.119508", \
                 "0.041652, 0.054228, 0.119641");
        }
      }
    }
  }
}
