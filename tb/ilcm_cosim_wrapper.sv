`timescale 1ps / 1ps

// d_cosim maps one vector a side in a fixed order, and vlnggen reorders separate ports, so the
// logic's ports are packed here. The first node of each d_cosim vector is the top bit.
module ilcm_cosim_wrapper #(
  parameter int BAND_BITS       = 6,
  parameter int PRELOAD         = 0,
  parameter int PRELOAD_RATIO   = 3,
  parameter int PRELOAD_BAND    = 0,
  parameter int PRELOAD_TIMER   = 0,
  parameter int PRELOAD_RESTART = 0,
  parameter int TRACK_CYCLES    = 128
) (
  input  logic [16:0]            inputs,
  output logic [BAND_BITS+21:0]  outputs
);

  logic                 ref_clk;
  logic                 div_out;
  logic                 rst_n;
  logic                 slip;
  logic [3:0]           addr;
  logic [7:0]           wdata;
  logic                 we;
  logic [7:0]           rdata;
  logic                 en;
  logic [BAND_BITS-1:0] band;
  logic [2:0]           strength;
  logic                 inj_en;
  logic [1:0]           ratio;
  logic [1:0]           ipd_code;
  logic                 pd_en;
  logic                 preset;
  logic                 div_sync;
  logic                 clk_en;
  logic                 lock;

  assign {ref_clk, div_out, rst_n, slip, addr, wdata, we} = inputs;
  assign outputs = {en, band, strength, inj_en, ratio, ipd_code, pd_en, preset, div_sync, clk_en, lock, rdata};

  ilcm_logic #(.BAND_BITS(BAND_BITS), .TRACK_CYCLES(TRACK_CYCLES)) logic_core (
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

  // a loop run lasts microseconds, far less than calibration, so the bench can start the logic in
  // LOAD or LOCKED with the table entry of one ratio. Its flops are written once, 1 ps after rst_n
  // rises and before the first reference edge, and the logic runs on from there. PRELOAD_RESTART
  // sets div_sync until the first falling edge, so that the divider restarts on the first
  // rising-edge pulse as it does in RESTART.
  localparam logic [3:0] LOAD   = 4'd3;
  localparam logic [3:0] LOCKED = 4'd7;

  if (PRELOAD != 0) begin : preload
    initial begin
      if (PRELOAD != LOAD && PRELOAD != LOCKED) $fatal(1, "PRELOAD %0d is neither LOAD nor LOCKED", PRELOAD);
      @(posedge rst_n);
      #1;

      // both reset synchronisers released
      logic_core.ref_reset.first_n        = 1'b1;
      logic_core.ref_reset.synchronised_n = 1'b1;
      logic_core.div_reset.first_n        = 1'b1;
      logic_core.div_reset.synchronised_n = 1'b1;
      logic_core.watchdog.hold_pipe       = 2'b00;

      // calibrated table entry and ratio
      logic_core.band_search.fast_band[PRELOAD_RATIO]     = BAND_BITS'(PRELOAD_BAND);
      logic_core.band_search.single[PRELOAD_RATIO]        = 1'b1;
      logic_core.band_search.fast_residual[PRELOAD_RATIO] = '0;
      logic_core.band_search.slow_residual[PRELOAD_RATIO] = '0;
      logic_core.registers.ratio_setting                  = 2'(PRELOAD_RATIO);

      // sequencer state and its registered outputs
      logic_core.sequencer.state            = PRELOAD == LOAD ? logic_core.sequencer.LOAD : logic_core.sequencer.LOCKED;
      logic_core.sequencer.timer            = 12'(PRELOAD_TIMER);
      logic_core.sequencer.calibrated       = 1'b1;
      logic_core.sequencer.active_ratio     = 2'(PRELOAD_RATIO);
      logic_core.sequencer.ratio_request    = 2'(PRELOAD_RATIO);
      logic_core.sequencer.chosen_band      = BAND_BITS'(PRELOAD_BAND);
      logic_core.sequencer.en               = 1'b1;
      logic_core.sequencer.band             = BAND_BITS'(PRELOAD_BAND);
      logic_core.sequencer.ratio            = 2'(PRELOAD_RATIO);
      logic_core.sequencer.inj_en           = 1'b1;
      logic_core.sequencer.div_sync         = PRELOAD_RESTART != 0;
      logic_core.sequencer.ipd_code         = 2'(PRELOAD_RATIO);
      if (PRELOAD == LOCKED) begin
        logic_core.sequencer.strength         = logic_core.registers.nominal_strength;
        logic_core.sequencer.detector_enabled = logic_core.registers.nominal_strength >= 3'd2;
        logic_core.sequencer.preset           = 1'b0;
        logic_core.sequencer.clock_enabled    = 1'b1;
        logic_core.sequencer.lock_asserted    = 1'b1;
        logic_core.lock_detector.equal_run      = 7'd64;
        logic_core.lock_detector.frequency_good = 1'b1;
      end else begin
        logic_core.sequencer.strength = logic_core.registers.acquisition_strength;
      end
    end
  end

endmodule
