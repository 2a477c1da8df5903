/* A small Liberty file for the tests of the datasheet's Liberty reader: one cell at tt_27,
   with a bus, a two-dimensional and a scalar table, and a continued line. */
library (sram8t_case_tt_27) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  leakage_power_unit : "1nW" ;
  voltage_unit : "1V" ;
  nom_temperature : 27 ;
  nom_voltage : 0.9 ;
  nom_process : 1 ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.4") ;
    index_2 ("0.01, 0.05") ;
  }
  type (bus16) {
    base_type : array ;
    data_type : bit ;
    bit_width : 16 ;
    bit_from : 15 ;
    bit_to : 0 ;
  }
  cell (sram8t_array_16x16) {
    area : 8726.06 ;
    cell_leakage_power : 4.5 ;
    leakage_power () {
      when : "!PRE_N" ;
      value : 6.25 ;
    }
    pin (PRE_N) {
      direction : input ;
      capacitance : 0.0421 ;
      min_pulse_width_low : 4 ;
    }
    pin (WWL) {
      direction : input ;
      capacitance : 0.0187 ;
      timing () {
        related_pin : "WWL" ;
        timing_type : min_pulse_width ;
        rise_constraint (scalar) {
          values ("2.0") ;
        }
      }
    }
    pin (WBL) {
      direction : input ;
      capacitance : 0.0092 ;
      timing () {
        related_pin : "WWL" ;
        timing_type : setup_falling ;
        rise_constraint (scalar) { values ("0.35") ; }
        fall_constraint (scalar) { values ("0.41") ; }
      }
      timing () {
        related_pin : "WWL" ;
        timing_type : hold_falling ;
        rise_constraint (scalar) { values ("0.12") ; }
        fall_constraint (scalar) { values ("0.08") ; }
      }
    }
    pin (RWL) {
      direction : input ;
      capacitance : 0.0233 ;
    }
    bus (RBL) {
      bus_type : bus16 ;
      direction : output ;
      timing () {
        related_pin : "RWL" ;
        timing_sense : negative_unate ;
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4") ;
          index_2 ("0.01, 0.05") ;
          values ("1.75, 2.10", \
                  "1.92, 2.31") ;
        }
      }
    }
  }
}
