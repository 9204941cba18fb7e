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
      capacitance : 0.043792;
      rise_capacitance : 0.043792;
      fall_capacitance : 0.029840;
    timing () {
      related_pin : "GATE";
      timing_type : "setup_falling";
      rise_constraint ("vio_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0100000, 0.1224745, 0.6507428");
        values("0.166383, 0.209107, 0.454346", \
               "0.220215, 0.264649, 0.502197", \
               "0.553467, 0.591064, 0.809815");
      }
      fall_constraint ("vio_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0100000, 0.1224745, 0.6507428");
        values("0.126221, 0.178345, 0.473145", \
               "0.169801, 0.221070, 0.520142", \
               "0.462037, 0.513305, 0.802979");
      }
    }
    timing () {
      related_pin : "GATE";
      timing_type : "hold_falling";
      rise_constraint ("vio_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0100000, 0.1224745, 0.6507428");
        values("-0.138672, -0.186523, -0.438477", \
               "-0.183594, -0.232422, -0.482422", \
               "-0.361328, -0.409179, -0.686524");
      }
      fall_constraint ("vio_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0100000, 0.1224745, 0.6507428");
        values("-0.099610, -0.154296, -0.453125", \
               "-0.144531, -0.199219, -0.502929", \
               "-0.336915, -0.397462, -0.746094");
      }
    }
    }
    pin ("GATE") {
      direction : "input";
      clock : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.009175;
      rise_capacitance : 0.009175;
      fall_capacitance : 0.009032;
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
        values("0.297397, 0.349583, 0.696455", \
               "0.345511, 0.397686, 0.744618", \
               "0.599829, 0.651891, 0.998400");
      }
      rise_transition ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.099881, 0.168726, 0.652848", \
               "0.099879, 0.168739, 0.652852", \
               "0.100763, 0.169135, 0.652850");
      }
      cell_fall ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.272768, 0.298709, 0.422082", \
               "0.326872, 0.352815, 0.476214", \
               "0.626598, 0.652623, 0.776413");
      }
      fall_transition ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.055033, 0.075760, 0.207028", \
               "0.055061, 0.075763, 0.207021", \
               "0.055476, 0.076049, 0.207018");
      }
    }
    timing () {
      related_pin : "GATE";
      timing_sense : "non_unate";
      timing_type : "rising_edge";
      cell_rise ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.256337, 0.308508, 0.654595", \
               "0.305020, 0.357151, 0.703519", \
               "0.545703, 0.597614, 0.943846");
      }
      rise_transition ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.100068, 0.168840, 0.652857", \
               "0.100089, 0.168850, 0.652858", \
               "0.100115, 0.168896, 0.652839");
      }
      cell_fall ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.223618, 0.249765, 0.373946", \
               "0.277713, 0.303794, 0.428067", \
               "0.488827, 0.513844, 0.636467");
      }
      fall_transition ("del_3_3") {
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034216, 0.0234143");
        values("0.054525, 0.075100, 0.206425", \
               "0.054637, 0.075261, 0.206474", \
               "0.052000, 0.072976, 0.205445");
      }
    }
    }
  }
}
