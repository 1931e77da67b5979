/* Small storage cells for the kit comparison, written by hand in the kit's style */
library (compare_cases) {
  delay_model : table_lookup;

  /* Rising-edge flip-flop storing the complement, as the kit writes it */
  cell (FLOP_IQN) {
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }

  /* The same flip-flop storing the data itself, output written with a postfix inversion */
  cell (FLOP_QUOTE) {
    pin (QN) {
      direction : output;
      function : "IQ'";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }

  /* Asynchronous flip-flop named as in the kit: IQN stored, SN clears it, RN presets it */
  cell (ASR_KIT) {
    pin (QN) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RN) {
      direction : input;
    }
    pin (SN) {
      direction : input;
    }
    ff (IQN,IQNN) {
      clear : "!SN";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
      clocked_on : "CLK";
      next_state : "!D";
      preset : "!RN";
    }
  }

  /* The same cell with clear and preset swapped */
  cell (ASR_SWAPPED) {
    pin (QN) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RN) {
      direction : input;
    }
    pin (SN) {
      direction : input;
    }
    ff (IQN,IQNN) {
      clear : "!RN";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
      clocked_on : "CLK";
      next_state : "!D";
      preset : "!SN";
    }
  }

  /* Latch transparent while CLK is high */
  cell (LATCH_HIGH) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "CLK";
    }
  }

  /* Latch transparent while CLK is low */
  cell (LATCH_LOW) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "!CLK";
    }
  }

  /* Clock gate as a statetable, latch open while CLK is low */
  cell (GATE) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    statetable ("CLK ENA SE", "IQ") { \
       table : "L L L : - : L , \
                L L H : - : H ,\
                L H L : - : H ,\
                L H H : - : H ,\
                H - - : - : N "; }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK & IQ";
    }
    pin (CLK) {
      direction : input;
    }
    pin (ENA) {
      direction : input;
    }
    pin (SE) {
      direction : input;
    }
  }

  /* Clock gate whose statetable loads on the rising clock edge instead */
  cell (GATE_EDGE) {
    statetable ("CLK ENA SE", "IQ") {
       table : "R L L : - : L , R L H : - : H , R H - : - : H , ~R - - : - : N ";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK & IQ";
    }
    pin (CLK) {
      direction : input;
    }
    pin (ENA) {
      direction : input;
    }
    pin (SE) {
      direction : input;
    }
  }

  /* Clock gate whose statetable is open while CLK is high */
  cell (GATE_HIGH) {
    statetable ("CLK ENA SE", "IQ") {
       table : "H L L : - : L , H L H : - : H , H H - : - : H , L - - : - : N ";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK & IQ";
    }
    pin (CLK) {
      direction : input;
    }
    pin (ENA) {
      direction : input;
    }
    pin (SE) {
      direction : input;
    }
  }

  /* Flip-flop whose next_state lost its closing operand */
  cell (GARBLED) {
    pin (QN) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "(!D * ";
    }
  }

  /* Flip-flop with two operands side by side and no operator */
  cell (SIDE_BY_SIDE) {
    pin (QN) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D CLK";
    }
  }

  /* Flip-flop whose function names a state variable that does not exist */
  cell (UNKNOWN_NAME) {
    pin (QN) {
      direction : output;
      function : "IQX";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }

  /* Master-slave flip-flop, a form the kit model does not handle */
  cell (MASTER_SLAVE) {
    pin (QN) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "!D";
    }
  }
}
