/* hand-written library for the parser tests; every number is made up */
library (small_tt) {
  technology ("cmos") ;
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1pW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, ff) ;
  input_threshold_pct_fall : 50 ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_fall : 30 ;
  slew_lower_threshold_pct_rise : 30 ;
  slew_upper_threshold_pct_fall : 70 ;
  slew_upper_threshold_pct_rise : 70 ;
  nom_voltage : 0.9 ;
  voltage_map (PWR, 0.9) ;
  voltage_map (GND, 0) ;
  // a wire load group is read and not kept
  wire_load ("tiny") {
    resistance : 1 ;
  }
  operating_conditions (typical) {
    voltage : 0.9 ;
    temperature : 40 ;
  }
  default_operating_conditions : typical ;
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2") ;
  }
  cell (small_inv) {
    area : 1.5
    cell_footprint : "inv" ;
    pg_pin (PWR) {
      pg_type : primary_power ;
      voltage_name : "PWR" ;
    }
    pg_pin (GND) {
      pg_type : primary_ground ;
      voltage_name : "GND" ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : PWR ;
      related_ground_pin : GND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      related_power_pin : PWR ;
      related_ground_pin : GND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (load_first) {
          index_1 ("0.5, 1, 2") ;
          index_2 ("10, 20") ;
          values ("1, 2", \
                  "3, 4", \
                  "5, 6") ;
        }
        cell_fall (load_first) {
          values ("1, 2", "3, 4", "5, 6") ;
        }
      }
    }
  }
}
