module ilcm_watchdog (
  input  logic ref_clk,
  // unused, as the div_out domain's reset holds the flag set
  // verilator lint_off UNUSEDSIGNAL
  input  logic ref_reset_n,
  // verilator lint_on UNUSEDSIGNAL
  input  logic div_out,
  input  logic div_reset_n,
  output logic hold
);

  localparam int QUIET_LIMIT = 8;

  logic       reference_idle;
  logic       idle_synchronised;
  logic       idle_set_n;
  logic [2:0] quiet;
  logic       reference_lost;
  logic [1:0] hold_pipe;

  // The div_out domain sets the flag once it has read it clear, and the next ref_clk edge after
  // that clears it, so neither the ratio nor the phase of the two clocks can hide the reference.
  always_ff @(posedge ref_clk or negedge idle_set_n)
    if (!idle_set_n) reference_idle <= 1'b1;
    else             reference_idle <= 1'b0;

  ilcm_synchroniser #(.WIDTH(1)) synchroniser (
    .clock       (div_out),
    .reset_n     (div_reset_n),
    .data        (reference_idle),
    .synchronised(idle_synchronised)
  );

  // The set has a flop of its own, so that no net is both data and an asynchronous set. It is low
  // in reset, which makes the flag known before the first reference edge.
  always_ff @(posedge div_out or negedge div_reset_n)
    if (!div_reset_n) idle_set_n <= 1'b0;
    else              idle_set_n <= idle_synchronised;

  // div_out cycles with the flag read set
  always_ff @(posedge div_out or negedge div_reset_n)
    if (!div_reset_n) begin
      quiet          <= '0;
      reference_lost <= 1'b0;
    end else if (!idle_synchronised) begin
      quiet          <= '0;
      reference_lost <= 1'b0;
    end else if (quiet == 3'(QUIET_LIMIT - 1)) begin
      reference_lost <= 1'b1;
    end else begin
      quiet <= quiet + 1'b1;
    end

  // ref_clk is stopped while this asserts, so it sets without a clock and releases on ref_clk
  always_ff @(posedge ref_clk or posedge reference_lost)
    if (reference_lost) hold_pipe <= 2'b11;
    else                hold_pipe <= {hold_pipe[0], 1'b0};

  assign hold = hold_pipe[1];

endmodule
