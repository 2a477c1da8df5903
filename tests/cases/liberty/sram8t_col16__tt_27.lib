/* A small Liberty file of a column for the tests of the datasheet: two rows on one RBL at tt_27,
   with bits of a bus whose tables differ so that a group's least and greatest come from
   different bits. */
library (sram8t_col16_case_tt_27) {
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
  type (bus_2) {
    base_type : array ;
    data_type : bit ;
    bit_width : 2 ;
    bit_from : 1 ;
    bit_to : 0 ;
  }
  type (bus_1) {
    base_type : array ;
    data_type : bit ;
    bit_width : 1 ;
    bit_from : 0 ;
    bit_to : 0 ;
  }
  cell (sram8t_col16) {
    area : 1672.07 ;
    cell_leakage_power : 1.8 ;
    pin (PRE_N) {
      direction : input ;
      capacitance : 0.0137 ;
      min_pulse_width_low : 4 ;
    }
    bus (WWL) {
      bus_type : bus_2 ;
      direction : input ;
      pin (WWL[0]) {
        capacitance : 0.0053 ;
        min_pulse_width_high : 2 ;
      }
      pin (WWL[1]) {
        capacitance : 0.0056 ;
        min_pulse_width_high : 2.5 ;
      }
    }
    bus (RWL) {
      bus_type : bus_2 ;
      direction : input ;
      pin (RWL[0]) {
        capacitance : 0.0041 ;
        min_pulse_width_high : 5 ;
      }
      pin (RWL[1]) {
        capacitance : 0.0039 ;
        min_pulse_width_high : 5 ;
      }
    }
    bus (WBL) {
      bus_type : bus_1 ;
      direction : input ;
      pin (WBL[0]) {
        capacitance : 0.0529 ;
        timing () {
          related_pin : "WWL[0]" ;
          timing_type : setup_falling ;
          rise_constraint (scalar) { values ("0.3") ; }
          fall_constraint (scalar) { values ("0.275") ; }
        }
        timing () {
          related_pin : "WWL[1]" ;
          timing_type : setup_falling ;
          rise_constraint (scalar) { values ("0.325") ; }
          fall_constraint (scalar) { values ("0.25") ; }
        }
        timing () {
          related_pin : "WWL[0]" ;
          timing_type : hold_falling ;
          rise_constraint (scalar) { values ("-0.275") ; }
          fall_constraint (scalar) { values ("-0.25") ; }
        }
        timing () {
          related_pin : "WWL[1]" ;
          timing_type : hold_falling ;
          rise_constraint (scalar) { values ("-0.275") ; }
          fall_constraint (scalar) { values ("-0.25") ; }
        }
      }
    }
    bus (WBLB) {
      bus_type : bus_1 ;
      direction : input ;
      pin (WBLB[0]) {
        capacitance : 0.0527 ;
        timing () {
          related_pin : "WWL[0]" ;
          timing_type : setup_falling ;
          rise_constraint (scalar) { values ("0.3") ; }
          fall_constraint (scalar) { values ("0.275") ; }
        }
        timing () {
          related_pin : "WWL[1]" ;
          timing_type : setup_falling ;
          rise_constraint (scalar) { values ("0.3") ; }
          fall_constraint (scalar) { values ("0.275") ; }
        }
        timing () {
          related_pin : "WWL[0]" ;
          timing_type : hold_falling ;
          rise_constraint (scalar) { values ("-0.3") ; }
          fall_constraint (scalar) { values ("-0.25") ; }
        }
        timing () {
          related_pin : "WWL[1]" ;
          timing_type : hold_falling ;
          rise_constraint (scalar) { values ("-0.275") ; }
          fall_constraint (scalar) { values ("-0.225") ; }
        }
      }
    }
    bus (RBL) {
      bus_type : bus_1 ;
      direction : output ;
      pin (RBL[0]) {
        max_capacitance : 0.032 ;
        timing () {
          related_pin : "RWL[0]" ;
          timing_sense : negative_unate ;
          timing_type : combinational_fall ;
          cell_fall (delay_2x2) {
            values ("1.75, 2.10", \
                    "1.92, 2.31") ;
          }
          fall_transition (delay_2x2) {
            values ("0.93, 1.09", \
                    "0.94, 1.62") ;
          }
        }
        timing () {
          related_pin : "RWL[1]" ;
          timing_sense : negative_unate ;
          timing_type : combinational_fall ;
          cell_fall (delay_2x2) {
            values ("1.60, 1.98", \
                    "1.81, 2.05") ;
          }
          fall_transition (delay_2x2) {
            values ("0.97, 1.12", \
                    "0.99, 1.58") ;
          }
        }
        timing () {
          related_pin : "PRE_N" ;
          timing_sense : negative_unate ;
          timing_type : combinational_rise ;
          cell_rise (delay_2x2) {
            values ("0.47, 0.54", \
                    "0.51, 0.79") ;
          }
          rise_transition (delay_2x2) {
            values ("0.64, 0.74", \
                    "0.64, 1.11") ;
          }
        }
      }
    }
  }
}
