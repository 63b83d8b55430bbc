library (shallowsupply_L_TT_a0.40) {
  delay_model : table_lookup;
  time_unit : "1ps";
  nom_voltage : 0.292;
}
