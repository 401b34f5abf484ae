module ilcm_watchdog (
  input  logic ref_clk,
  input  logic ref_reset_n,
  input  logic div_out,
  input  logic div_reset_n,
  output logic hold
);

  localparam int QUIET_LIMIT = 8;

  logic [2:0] reference_count;
  logic [2:0] reference_synchronised;
  logic [2:0] reference_last;
  logic [2:0] quiet;
  logic       reference_lost;
  logic [1:0] hold_pipe;

  // unit-distance count of reference cycles
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) reference_count <= '0;
    else              reference_count <= {reference_count[1:0], ~reference_count[2]};

  ilcm_synchroniser #(.WIDTH(3)) synchroniser (
    .clock       (div_out),
    .reset_n     (div_reset_n),
    .data        (reference_count),
    .synchronised(reference_synchronised)
  );

  always_ff @(posedge div_out or negedge div_reset_n)
    if (!div_reset_n) begin
      reference_last <= '0;
      quiet          <= '0;
      reference_lost <= 1'b0;
    end else begin
      reference_last <= reference_synchronised;
      if (reference_synchronised != reference_last) begin
        quiet          <= '0;
        reference_lost <= 1'b0;
      end else if (quiet == 3'(QUIET_LIMIT - 1)) begin
        reference_lost <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end

  // ref_clk is stopped while this asserts, so it sets without a clock and releases on ref_clk
  always_ff @(posedge ref_clk or posedge reference_lost)
    if (reference_lost) hold_pipe <= 2'b11;
    else                hold_pipe <= {hold_pipe[0], 1'b0};

  assign hold = hold_pipe[1];

endmodule
