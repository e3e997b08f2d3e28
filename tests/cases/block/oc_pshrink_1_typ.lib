library (oc_case_pshrink_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;

  cell (oc_pshrink_1) {
    area : 79.8336;   /* 21.12 x 3.78 um, the SIZE of lef/oc_pshrink_1.lef */
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
    }
  }
}
