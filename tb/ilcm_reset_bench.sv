`timescale 1ns / 1ps

module ilcm_reset_bench;

  logic       ref_clk = 1'b0;
  logic       div_out = 1'b0;
  logic       rst_n   = 1'b1;
  logic       slip    = 1'b0;
  logic [3:0] addr    = '0;
  logic [7:0] wdata   = '0;
  logic       we      = 1'b0;
  logic [7:0] rdata;
  logic       en;
  logic [5:0] band;
  logic [2:0] strength;
  logic       inj_en;
  logic [1:0] ratio;
  logic [1:0] ipd_code;
  logic       pd_en;
  logic       preset;
  logic       div_sync;
  logic       clk_en;
  logic       lock;

  ilcm_logic dut (
    .ref_clk (ref_clk),
    .div_out (div_out),
    .rst_n   (rst_n),
    .slip    (slip),
    .addr    (addr),
    .wdata   (wdata),
    .we      (we),
    .rdata   (rdata),
    .en      (en),
    .band    (band),
    .strength(strength),
    .inj_en  (inj_en),
    .ratio   (ratio),
    .ipd_code(ipd_code),
    .pd_en   (pd_en),
    .preset  (preset),
    .div_sync(div_sync),
    .clk_en  (clk_en),
    .lock    (lock)
  );

  // 100 MHz reference, div_out from a ring 3 % off target
  always #5 ref_clk = !ref_clk;
  always #5.15 div_out = !div_out;

  logic [28:0] outputs;
  logic [28:0] unknown;

  assign outputs = {rdata, en, band, strength, inj_en, ratio, ipd_code, pd_en, preset, div_sync, clk_en, lock};

  // every output bit that is ever unknown from the first reset on counts once
  task automatic sample();
    for (int i = 0; i < 29; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  int unknowns;

  initial begin
    unknown = '0;

    // power-up: every register starts unknown
    #12 rst_n = 1'b0;
    #1 sample();
    repeat (20) @(negedge ref_clk) sample();
    rst_n = 1'b1;

    // out of reset into the search, every address read on the way
    for (int cycle = 0; cycle < 2000; cycle++) begin
      @(negedge ref_clk);
      addr = 4'(cycle % 16);
      sample();
    end

    // reset again in the middle of a count, away from any clock edge
    #2.3 rst_n = 1'b0;
    #0.1 sample();
    repeat (4) @(negedge ref_clk) sample();
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(negedge ref_clk);
      addr = 4'(cycle % 16);
      sample();
    end

    unknowns = 0;
    for (int i = 0; i < 29; i++) unknowns += int'(unknown[i]);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
