module ilcm_sequencer #(
  parameter int BAND_BITS           = 6,
  parameter int START_CYCLES        = 256,
  parameter int LOAD_CYCLES         = 16,
  parameter int RESTART_CYCLES      = 4,
  parameter int TRACK_CYCLES        = 128,
  parameter int LOCK_TIMEOUT_CYCLES = 2048
) (
  input  logic                      ref_clk,
  input  logic                      reset_n,

  input  logic [1:0]                ratio_setting,
  input  logic [2:0]                nominal_strength,
  input  logic [2:0]                acquisition_strength,
  input  logic                      auto_recovery,

  output logic                      search_start,
  input  logic                      search_done,
  input  logic                      search_failed,
  input  logic [BAND_BITS-1:0]      search_band,
  input  logic [1:0]                search_ratio,
  input  logic [3:0][BAND_BITS-1:0] fast_band,
  input  logic [3:0]                single,
  input  logic [3:0][4:0]           fast_residual,
  input  logic [3:0][4:0]           slow_residual,

  output logic                      detect,
  output logic                      window_restart,
  input  logic                      settled,
  input  logic                      unsettled,
  input  logic                      hold,

  output logic                      en,
  output logic [BAND_BITS-1:0]      band,
  output logic [2:0]                strength,
  output logic                      inj_en,
  output logic [1:0]                ratio,
  output logic [1:0]                ipd_code,
  output logic                      pd_en,
  output logic                      preset,
  output logic                      div_sync,
  output logic                      clk_en,
  output logic                      lock,
  output logic                      lost,
  output logic                      calibrated,
  output logic                      failed,
  output logic [3:0]                state_code
);

  typedef enum logic [3:0] {
    START   = 4'd0,
    SEARCH  = 4'd1,
    FAILED  = 4'd2,
    LOAD    = 4'd3,
    RESTART = 4'd4,
    TRACK   = 4'd5,
    DETECT  = 4'd6,
    LOCKED  = 4'd7,
    LOST    = 4'd8,
    HOLD    = 4'd9
  } state_t;

  state_t               state;
  state_t               next_state;
  logic [11:0]          timer;
  logic                 timer_clear;
  logic [1:0]           active_ratio;
  logic [4:0]           active_residual;
  logic                 load_nearest;
  logic                 load_matched;
  logic                 restart_request;
  logic                 pd_allowed;
  logic                 lock_asserted;
  logic                 detector_enabled;
  logic                 clock_enabled;

  logic [3:0][BAND_BITS-1:0] slow_band;
  logic [BAND_BITS-1:0] setting_fast_band;
  logic [BAND_BITS-1:0] setting_slow_band;
  logic                 setting_single;
  logic [4:0]           setting_fast_residual;
  logic [4:0]           setting_slow_residual;
  logic [4:0]           reference_residual;
  logic                 choose_fast;
  logic [BAND_BITS-1:0] chosen_band;
  logic [4:0]           chosen_residual;
  logic [1:0]           ratio_request;
  logic                 search_finished;

  // state groups
  function automatic logic acquiring(input state_t value);
    return value == LOAD || value == RESTART || value == TRACK;
  endfunction

  function automatic logic injecting(input state_t value);
    return acquiring(value) || value == DETECT || value == LOCKED || value == HOLD;
  endfunction

  function automatic logic calibrating(input state_t value);
    return value == START || value == SEARCH || value == FAILED;
  endfunction

  // the slow bands are formed before the select, so that the choice ends in a mux rather than
  // an increment (select, comparison and increment in one path missed 10 ns at the slow corner)
  always_comb
    for (int i = 0; i < 4; i++) slow_band[i] = fast_band[i] + 1'b1;

  // band choice, nearer the target after a search, or nearer the active band's residual on a ratio
  // change, which keeps Vctrl. The fast residual is never below the slow one, so their sum against
  // twice the reference decides. The choice is registered with the ratio it was made for, which
  // keeps the table's select and adder out of the paths to the outputs.
  always_comb begin
    setting_fast_band     = fast_band[ratio_setting];
    setting_slow_band     = slow_band[ratio_setting];
    setting_single        = single[ratio_setting];
    setting_fast_residual = fast_residual[ratio_setting];
    setting_slow_residual = slow_residual[ratio_setting];
    reference_residual    = state == SEARCH ? 5'd0 : active_residual;
    choose_fast = setting_single
                  || $signed({setting_fast_residual[4], setting_fast_residual})
                     + $signed({setting_slow_residual[4], setting_slow_residual})
                     <= $signed({reference_residual, 1'b0});
  end

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      ratio_request   <= 2'd0;
      chosen_band     <= '0;
      chosen_residual <= '0;
      search_finished <= 1'b0;
    end else begin
      ratio_request   <= ratio_setting;
      chosen_band     <= choose_fast ? setting_fast_band : setting_slow_band;
      chosen_residual <= choose_fast ? setting_fast_residual : setting_slow_residual;
      search_finished <= search_done;
    end

  // state
  always_comb begin
    next_state   = state;
    timer_clear  = 1'b0;
    load_nearest = 1'b0;
    load_matched = 1'b0;

    case (state)
      START:
        if (timer == 12'(START_CYCLES - 1)) next_state = SEARCH;

      SEARCH:
        if (hold)
          next_state = START;
        else if (search_finished && search_failed)
          next_state = FAILED;
        else if (search_finished) begin
          next_state   = LOAD;
          load_nearest = 1'b1;
        end

      FAILED: ;

      LOAD:
        if (timer == 12'(LOAD_CYCLES - 1)) next_state = RESTART;

      RESTART:
        if (timer == 12'(RESTART_CYCLES - 1)) next_state = TRACK;

      TRACK:
        if (timer == 12'(TRACK_CYCLES - 1)) next_state = DETECT;

      DETECT:
        if (settled) next_state = LOCKED;
        else if (timer == 12'(LOCK_TIMEOUT_CYCLES - 1)) next_state = LOST;

      LOCKED:
        if (unsettled) next_state = LOST;

      LOST:
        if (auto_recovery) next_state = START;
        else               next_state = HOLD;

      HOLD:
        if (auto_recovery) next_state = START;

      default:
        next_state = START;
    endcase

    // a stopped reference voids any count in flight, and a ratio write restarts the acquisition
    if (injecting(state)) begin
      if (hold && state != HOLD) begin
        next_state = LOST;
      end else if (ratio_request != active_ratio) begin
        next_state   = LOAD;
        load_matched = 1'b1;
      end
    end else if (state == START && hold) begin
      timer_clear = 1'b1;
    end

    if (next_state != state) timer_clear = 1'b1;
  end

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state           <= START;
      timer           <= '0;
      active_ratio    <= '0;
      active_residual <= '0;
      calibrated      <= 1'b0;
      failed          <= 1'b0;
    end else begin
      state <= next_state;
      timer <= timer_clear ? '0 : timer + 1'b1;

      if (load_nearest || load_matched) begin
        active_ratio    <= ratio_request;
        active_residual <= chosen_residual;
      end

      if (state == SEARCH && search_finished) begin
        calibrated <= !search_failed;
        failed     <= search_failed;
      end else if (next_state == SEARCH) begin
        calibrated <= 1'b0;
      end
    end

  assign search_start   = state == START && next_state == SEARCH;
  assign window_restart = state == TRACK && next_state == DETECT;
  assign detect         = state == DETECT || state == LOCKED;
  assign lost           = state == LOST;
  assign state_code     = state;

  // outputs, registered from the next state
  always_comb begin
    case (next_state)
      TRACK:          pd_allowed = acquisition_strength >= 3'd2;
      DETECT, LOCKED: pd_allowed = nominal_strength >= 3'd2;
      default:        pd_allowed = 1'b0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      en               <= 1'b0;
      band             <= '0;
      strength         <= '0;
      inj_en           <= 1'b0;
      ratio            <= '0;
      ipd_code         <= '0;
      detector_enabled <= 1'b0;
      preset           <= 1'b1;
      restart_request  <= 1'b0;
      clock_enabled    <= 1'b0;
      lock_asserted    <= 1'b0;
    end else begin
      en <= 1'b1;

      // the detector takes the ratio's code with the band, while the loop is open, because a code
      // step re-settles its output mirror for some hundreds of nanoseconds and would kick Vctrl in
      // a closed loop
      if (next_state == SEARCH) begin
        band  <= search_band;
        ratio <= search_ratio;
      end else if (load_nearest || load_matched) begin
        band     <= chosen_band;
        ratio    <= ratio_request;
        ipd_code <= ratio_request;
      end

      strength <= acquiring(next_state) ? acquisition_strength : nominal_strength;

      inj_en           <= injecting(next_state);
      detector_enabled <= pd_allowed;

      if (calibrating(next_state))
        preset <= 1'b1;
      else if (next_state == TRACK)
        preset <= 1'b0;

      restart_request <= next_state == RESTART && state != RESTART;

      if (next_state == LOCKED)
        clock_enabled <= 1'b1;
      else if (calibrating(next_state) || next_state == LOST || next_state == HOLD)
        clock_enabled <= 1'b0;

      lock_asserted <= next_state == LOCKED;
    end

  // div_sync is launched on the falling edge, so that it is settled half a period before the
  // rising-edge pulse on which the divider restarts
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) div_sync <= 1'b0;
    else          div_sync <= restart_request;

  // the watchdog clears these without a reference clock
  assign pd_en  = detector_enabled && !hold;
  assign lock   = lock_asserted && !hold;
  assign clk_en = clock_enabled && !hold;

endmodule
