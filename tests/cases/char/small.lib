/* small.lib  one gate and one flop with 2 x 2 tables from templates */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.5");
  }
  cell (tc_nand2) {
    area : 10;
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.1, 0.3", "0.5, 0.9");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.4", "0.6, 1.0");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (tc_dfrbp) {
    area : 40;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.5, 0.5", "0.5, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.6, 0.6", "0.6, 0.6");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.4, 0.4", "0.4, 0.4");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.41");
        }
        fall_constraint (scalar) {
          values ("0.52");
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.3, 0.5", "0.7, 0.9");
        }
        fall_constraint (constraint_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.1, -0.1", "-0.1, -0.1");
        }
        fall_constraint (constraint_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ("0.35, 0.35", "0.35, 0.35");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.04, -0.04", "-0.04, -0.04");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.26");
        }
      }
    }
  }
}
