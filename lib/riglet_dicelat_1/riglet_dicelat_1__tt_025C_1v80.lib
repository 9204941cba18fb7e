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
      capacitance : 0.004342;
      rise_capacitance : 0.004342;
      fall_capacitance : 0.004342;
      timing () {
        related_pin : "GATE";
        timing_type : "setup_falling";
        rise_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("0.238160, 0.282594, 0.529541", \
                 "0.288574, 0.333008, 0.577392", \
                 "0.631226, 0.669678, 0.885865");
        }
        fall_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("0.333008, 0.380859, 0.596191", \
                 "0.372314, 0.420166, 0.635498", \
                 "0.690186, 0.732910, 0.927735");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : "hold_falling";
        rise_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("-0.226563, -0.271484, -0.522462", \
                 "-0.268555, -0.313477, -0.564453", \
                 "-0.525391, -0.571290, -0.818360");
        }
        fall_constraint ("vio_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0100000, 0.1224745, 0.6507428");
          values("-0.316406, -0.366211, -0.585937", \
                 "-0.359375, -0.408203, -0.627929", \
                 "-0.611328, -0.660157, -0.879884");
        }
      }
    }
    pin ("GATE") {
      direction : "input";
      clock : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.008339;
      rise_capacitance : 0.008336;
      fall_capacitance : 0.008339;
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
          values("0.257689, 0.288544, 0.417533", \
                 "0.303087, 0.333938, 0.462920", \
                 "0.554558, 0.585227, 0.713551");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.045954, 0.068452, 0.222566", \
                 "0.045972, 0.068468, 0.222567", \
                 "0.046396, 0.068326, 0.222518");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.409660, 0.427465, 0.486697", \
                 "0.458760, 0.476564, 0.535796", \
                 "0.678746, 0.696547, 0.755830");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.029637, 0.038908, 0.082542", \
                 "0.029643, 0.038916, 0.082535", \
                 "0.029603, 0.038880, 0.082475");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.199578, 0.229299, 0.357534", \
                 "0.245846, 0.275753, 0.404088", \
                 "0.499807, 0.529412, 0.656606");
        }
        rise_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.043621, 0.066079, 0.222275", \
                 "0.044020, 0.066461, 0.222322", \
                 "0.044899, 0.066622, 0.222240");
        }
        cell_fall ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.224631, 0.242432, 0.301826", \
                 "0.279963, 0.297776, 0.357108", \
                 "0.541779, 0.559135, 0.617633");
        }
        fall_transition ("del_3_3") {
          index_1("0.0100000, 0.1224745, 0.6507428");
          index_2("0.0005000, 0.0034216, 0.0234143");
          values("0.029798, 0.039048, 0.082451", \
                 "0.029725, 0.039003, 0.082499", \
                 "0.029139, 0.038236, 0.082044");
        }
      }
    }
  }
}
