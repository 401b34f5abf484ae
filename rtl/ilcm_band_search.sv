module ilcm_band_search #(
  parameter int BAND_BITS     = 6,
  parameter int COUNT_WIDTH   = 10,
  parameter int STEP_COUNTS   = 10,
  parameter int SETTLE_CYCLES = 8
) (
  input  logic                      ref_clk,
  input  logic                      reset_n,
  input  logic                      start,
  input  logic                      window_done,
  input  logic [COUNT_WIDTH-1:0]    window_count,
  output logic                      window_restart,
  output logic [BAND_BITS-1:0]      band,
  output logic [1:0]                ratio,
  output logic                      done,
  output logic                      failed,
  output logic [3:0][BAND_BITS-1:0] fast_band,
  output logic [3:0]                single,
  output logic [3:0][4:0]           fast_residual,
  output logic [3:0][4:0]           slow_residual
);

  // on target a window of 256 reference cycles counts 256 edges
  localparam int TARGET     = 256;
  localparam int STEP_WIDTH = $clog2(BAND_BITS + 1);

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, FINISH} phase_t;

  phase_t                      phase;
  logic [STEP_WIDTH-1:0]       step;
  logic [3:0]                  timer;
  logic                        faster;
  logic signed [COUNT_WIDTH:0] difference;
  logic [4:0]                  residual;
  logic                        measured;
  logic [BAND_BITS-1:0]        first_trial;

  logic                        fast_found;
  logic                        slow_found;
  logic [BAND_BITS-1:0]        fast_trial;
  logic [4:0]                  fast_count;
  logic [4:0]                  slow_count;

  logic [4:0]                  entry_fast_residual;
  logic [4:0]                  entry_slow_residual;
  logic [4:0]                  fast_magnitude;
  logic [4:0]                  slow_magnitude;
  logic                        entry_failed;

  assign faster      = window_count >= COUNT_WIDTH'(TARGET);
  assign difference  = $signed({1'b0, window_count}) - (COUNT_WIDTH + 1)'(TARGET);
  assign measured    = phase == MEASURE && window_done && !window_restart;
  assign first_trial = BAND_BITS'(1) << (BAND_BITS - 1);

  // residuals saturate at 6 %, beyond the one band step that an entry may miss by
  always_comb begin
    if (difference > 15)       residual = 5'h0f;
    else if (difference < -16) residual = 5'h10;
    else                       residual = difference[4:0];
  end

  // an entry with one side missing holds a single band, with its residual on both sides
  always_comb begin
    entry_fast_residual = fast_found ? fast_count : slow_count;
    entry_slow_residual = slow_found ? slow_count : fast_count;
    fast_magnitude      = entry_fast_residual[4] ? 5'(-entry_fast_residual) : entry_fast_residual;
    slow_magnitude      = entry_slow_residual[4] ? 5'(-entry_slow_residual) : entry_slow_residual;
    entry_failed        = fast_magnitude > 5'(STEP_COUNTS) && slow_magnitude > 5'(STEP_COUNTS);
  end

  // binary search, a higher code is slower. The last kept trial and the band after it bracket the
  // target, and that band was the last rejected trial. Band 0 is counted only when every trial
  // was slow.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      phase          <= IDLE;
      step           <= '0;
      timer          <= '0;
      band           <= '0;
      ratio          <= '0;
      fast_found     <= 1'b0;
      slow_found     <= 1'b0;
      fast_trial     <= '0;
      fast_count     <= '0;
      slow_count     <= '0;
      window_restart <= 1'b0;
      done           <= 1'b0;
      failed         <= 1'b0;
    end else begin
      window_restart <= 1'b0;
      done           <= 1'b0;

      if (start) begin
        phase      <= SETTLE;
        ratio      <= '0;
        failed     <= 1'b0;
        step       <= '0;
        timer      <= '0;
        band       <= first_trial;
        fast_found <= 1'b0;
        slow_found <= 1'b0;
        fast_trial <= '0;
      end else begin
        case (phase)
          SETTLE:
            if (timer == 4'(SETTLE_CYCLES - 1)) begin
              timer          <= '0;
              window_restart <= 1'b1;
              phase          <= MEASURE;
            end else begin
              timer <= timer + 1'b1;
            end

          MEASURE:
            if (measured) begin
              if (faster) begin
                fast_trial <= band;
                fast_count <= residual;
                fast_found <= 1'b1;
              end else begin
                slow_count <= residual;
                slow_found <= 1'b1;
              end

              if (step < STEP_WIDTH'(BAND_BITS - 1)) begin
                band  <= (faster ? band : fast_trial) | (BAND_BITS'(1) << (BAND_BITS - 2 - int'(step)));
                step  <= step + 1'b1;
                phase <= SETTLE;
              end else if (step == STEP_WIDTH'(BAND_BITS - 1) && !fast_found && !faster) begin
                band  <= '0;
                step  <= step + 1'b1;
                phase <= SETTLE;
              end else begin
                phase <= FINISH;
              end
            end

          FINISH: begin
            if (entry_failed) failed <= 1'b1;
            if (ratio == 2'd3) begin
              phase <= IDLE;
              done  <= 1'b1;
            end else begin
              ratio      <= ratio + 1'b1;
              step       <= '0;
              band       <= first_trial;
              fast_found <= 1'b0;
              slow_found <= 1'b0;
              fast_trial <= '0;
              phase      <= SETTLE;
            end
          end

          default: ;
        endcase
      end
    end

  // table; the slow band is the fast band plus one unless the entry holds a single band
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      fast_band     <= '0;
      single        <= '1;
      fast_residual <= '0;
      slow_residual <= '0;
    end else if (phase == FINISH) begin
      fast_band[ratio]     <= fast_trial;
      single[ratio]        <= !(fast_found && slow_found);
      fast_residual[ratio] <= entry_fast_residual;
      slow_residual[ratio] <= entry_slow_residual;
    end

endmodule
