  cell (sg13g2_dfrbp_1) {
    area : 52.6176 ;
    ff (IQ, IQN) {
      next_state : "D" ;
      clocked_on : "CLK" ;
      clear : "!RESET_B" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.0028 ;
    }
    pin (D) {
      direction : input ;
      capacitance : 0.0015 ;
    }
    pin (RESET_B) {
      direction : input ;
      capacitance : 0.0051 ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
    }
    pin (Q_N) {
      direction : output ;
      function : "IQN" ;
    }
  }
