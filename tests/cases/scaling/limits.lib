library (one_arc) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 80, 320");
    index_2 ("0.72, 2.88, 11.52");
  }
  default_max_transition : 320;
  cell (INVxp67_ASAP7_75t_L) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.52;
      max_transition : 100;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_transition : 200;
      max_capacitance : 11.52;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("20, 80, 320");
          index_2 ("0.72, 2.88, 11.52");
          values ("11, 12, 13", "14, 15, 16", "17, 18, 19");
        }
        rise_transition (delay_template_3x3) {
          index_1 ("20, 80, 320");
          index_2 ("0.72, 2.88, 11.52");
          values ("21, 22, 23", "24, 25, 26", "27, 28, 29");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("20, 80, 320");
          index_2 ("0.72, 2.88, 11.52");
          values ("31, 32, 33", "34, 35, 36", "37, 38, 39");
        }
        fall_transition (delay_template_3x3) {
          index_1 ("20, 80, 320");
          index_2 ("0.72, 2.88, 11.52");
          values ("41, 42, 43", "44, 45, 46", "47, 48, 49");
        }
      }
    }
  }
}
