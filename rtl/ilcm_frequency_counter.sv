module ilcm_frequency_counter #(
  parameter int WIDTH = 10
) (
  input  logic             ref_clk,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] gray,
  input  logic             restart,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] gray_synchronised;
  logic [WIDTH-1:0] edges;
  logic [WIDTH-1:0] counted;
  logic [WIDTH-1:0] start;
  logic [7:0]       cycles;

  ilcm_synchroniser #(.WIDTH(WIDTH)) synchroniser (
    .clock       (ref_clk),
    .reset_n     (reset_n),
    .data        (gray),
    .synchronised(gray_synchronised)
  );

  always_comb begin
    edges[WIDTH-1] = gray_synchronised[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      edges[i] = edges[i+1] ^ gray_synchronised[i];
  end

  assign done  = cycles == 8'd255 && !restart;

  // The window count is registered, so that the Gray decoding, the subtraction and the band
  // search are not one path (it missed 10 ns at the slow corner). start keeps the decoded count
  // of the same cycle, and start does not change in the cycle before done, so the count is exact.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      counted <= '0;
      count   <= '0;
    end else begin
      counted <= edges;
      count   <= edges - start;
    end

  // windows of 256 reference cycles, back to back from the last restart
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      cycles <= '0;
      start  <= '0;
    end else begin
      cycles <= restart ? '0 : cycles + 1'b1;
      if (restart || done) start <= counted;
    end

endmodule
