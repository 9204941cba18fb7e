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
    area : 42.5408;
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
      capacitance : 0.004406;
      rise_capacitance : 0.004406;
      fall_capacitance : 0.004406;
      timing () {
        related_pin : "GATE";
        timing_type : "setup_falling";
        rise_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("0.244995, 0.289429, 0.536377", \
                 "0.294555, 0.338990, 0.585082", \
                 "0.635498, 0.673950, 0.891846");
        }
        fall_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("0.340699, 0.387695, 0.601318", \
                 "0.378296, 0.426148, 0.639771", \
                 "0.691041, 0.733765, 0.927735");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : "hold_falling";
        rise_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("-0.233399, -0.278319, -0.530274", \
                 "-0.274413, -0.320312, -0.571290", \
                 "-0.532227, -0.577149, -0.826172");
        }
        fall_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("-0.322265, -0.371093, -0.588866", \
                 "-0.363281, -0.412109, -0.630859", \
                 "-0.612305, -0.661134, -0.878907");
        }
      }
    }
    pin ("GATE") {
      direction : "input";
      clock : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.007941;
      rise_capacitance : 0.007941;
      fall_capacitance : 0.007940;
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
          values("0.266037, 0.296978, 0.426954", \
                 "0.311441, 0.342386, 0.472358", \
                 "0.563521, 0.594282, 0.723626");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.048427, 0.071115, 0.224970", \
                 "0.048460, 0.071135, 0.224972", \
                 "0.048850, 0.071026, 0.224927");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.419694, 0.437212, 0.496610", \
                 "0.468744, 0.486258, 0.545659", \
                 "0.687479, 0.704990, 0.764438");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.030728, 0.039879, 0.083584", \
                 "0.030737, 0.039893, 0.083591", \
                 "0.030696, 0.039859, 0.083530");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.208128, 0.238149, 0.367434", \
                 "0.254464, 0.284649, 0.414037", \
                 "0.510466, 0.540235, 0.668402");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.046479, 0.069097, 0.224686", \
                 "0.046830, 0.069462, 0.224734", \
                 "0.047451, 0.069344, 0.224616");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.234959, 0.252478, 0.312057", \
                 "0.288560, 0.306087, 0.365603", \
                 "0.547424, 0.564545, 0.623264");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.030898, 0.040021, 0.083501", \
                 "0.030852, 0.039992, 0.083543", \
                 "0.030230, 0.039230, 0.083107");
        }
      }
    }
  }
}
