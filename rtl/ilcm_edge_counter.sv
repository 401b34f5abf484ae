module ilcm_edge_counter #(
  parameter int WIDTH = 10
) (
  input  logic             div_out,
  input  logic             reset_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] next;

  assign next = count + 1'b1;

  // only the gray register crosses to ref_clk
  always_ff @(posedge div_out or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end

endmodule
