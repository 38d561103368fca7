library (tiny) {
  nom_voltage : 1.0;
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (INV) {
    cell_leakage_power : 2.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ("0.001");
        }
        fall_power (scalar) {
          values ("0.003");
        }
      }
    }
  }
  cell (NAND) {
    cell_leakage_power : 3.0;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ("0.010");
        }
        fall_power (scalar) {
          values ("0.010");
        }
      }
    }
  }
  cell (DFF) {
    cell_leakage_power : 10.0;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.005;
      internal_power () {
        when : "D";
        rise_power (passive) {
          index_1 ("0.05, 0.15");
          values ("0.002, 0.004");
        }
        fall_power (passive) {
          index_1 ("0.05, 0.15");
          values ("0.004, 0.008");
        }
      }
      internal_power () {
        when : "!D";
        rise_power (passive) {
          index_1 ("0.05, 0.15");
          values ("0.002, 0.004");
        }
        fall_power (passive) {
          index_1 ("0.05, 0.15");
          values ("0.004, 0.008");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
