module ilcm_synchroniser #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] data,
  output logic [WIDTH-1:0] synchronised
);

  // the bench builds this in place of the rtl synchroniser. A bit that changed within this window
  // before the sampling edge is taken old or new at random, as a routed bus with unequal wire delays
  // would deliver it, so a unit-distance code loses at most one count and a binary one any number.
  localparam realtime SKEW = 0.5ns;

  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] previous;
  realtime          changed[WIDTH];

  initial begin
    previous = '0;
    for (int i = 0; i < WIDTH; i++) changed[i] = -1.0ns;
  end

  always @(data) begin
    for (int i = 0; i < WIDTH; i++)
      if (data[i] !== previous[i]) changed[i] = $realtime;
    previous = data;
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      first        <= '0;
      synchronised <= '0;
    end else begin
      for (int i = 0; i < WIDTH; i++)
        if ($realtime - changed[i] < SKEW && $urandom_range(1) == 1) first[i] <= ~data[i];
        else                                                         first[i] <= data[i];
      synchronised <= first;
    end

endmodule
