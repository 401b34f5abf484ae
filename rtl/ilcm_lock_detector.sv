module ilcm_lock_detector #(
  parameter int EQUAL_SAMPLES = 64,
  parameter int COUNT_WIDTH   = 10
) (
  input  logic                   ref_clk,
  input  logic                   reset_n,
  input  logic                   enable,
  input  logic                   div_sample,
  input  logic                   slip,
  input  logic                   window_done,
  input  logic [COUNT_WIDTH-1:0] window_count,
  output logic                   settled,
  output logic                   unsettled
);

  logic            div_last;
  logic            change;
  logic [6:0]      equal_run;
  logic            frequency_good;
  logic [5:0]      cycle;
  logic [2:0][5:0] stamp;
  logic [2:0]      recent;
  logic [2:0]      kept;
  logic            burst;

  assign change = div_sample != div_last;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      div_last <= 1'b0;
      cycle    <= '0;
    end else begin
      div_last <= div_sample;
      cycle    <= cycle + 1'b1;
    end

  // a stamp leaves the window when its cycle number comes round again, 64 cycles on
  always_comb
    for (int i = 0; i < 3; i++)
      kept[i] = recent[i] && stamp[i] != cycle;

  // equal run, the last three unequal samples within 64 cycles, last window's count
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      equal_run      <= '0;
      stamp          <= '0;
      recent         <= '0;
      burst          <= 1'b0;
      frequency_good <= 1'b0;
    end else if (!enable) begin
      equal_run      <= '0;
      recent         <= '0;
      burst          <= 1'b0;
      frequency_good <= 1'b0;
    end else begin
      if (change)                              equal_run <= '0;
      else if (equal_run != 7'(EQUAL_SAMPLES)) equal_run <= equal_run + 1'b1;

      if (change) begin
        stamp  <= {stamp[1:0], cycle};
        recent <= {kept[1:0], 1'b1};
        if (kept[2]) burst <= 1'b1;
      end else begin
        recent <= kept;
      end

      if (window_done)
        frequency_good <= window_count - COUNT_WIDTH'(255) <= COUNT_WIDTH'(2);
    end

  assign settled   = equal_run == 7'(EQUAL_SAMPLES) && frequency_good;
  assign unsettled = burst || slip;

endmodule
