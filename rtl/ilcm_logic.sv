module ilcm_logic #(
  parameter int BAND_BITS    = 6,
  parameter int TRACK_CYCLES = 128
) (
  input  logic                 ref_clk,
  input  logic                 div_out,
  input  logic                 rst_n,
  input  logic                 slip,

  input  logic [3:0]           addr,
  input  logic [7:0]           wdata,
  input  logic                 we,
  output logic [7:0]           rdata,

  output logic                 en,
  output logic [BAND_BITS-1:0] band,
  output logic [2:0]           strength,
  output logic                 inj_en,
  output logic [1:0]           ratio,
  output logic [1:0]           ipd_code,
  output logic                 pd_en,
  output logic                 preset,
  output logic                 div_sync,
  output logic                 clk_en,
  output logic                 lock
);

  localparam int COUNT_WIDTH = 10;

  logic                      ref_reset_n;
  logic                      div_reset_n;
  logic [COUNT_WIDTH-1:0]    gray;
  logic                      window_restart;
  logic                      search_window_restart;
  logic                      detect_window_restart;
  logic                      window_done;
  logic [COUNT_WIDTH-1:0]    window_count;
  logic                      hold;
  logic                      div_sample;
  logic                      slip_sample;
  logic                      settled;
  logic                      unsettled;
  logic                      detect;

  logic [1:0]                ratio_setting;
  logic                      auto_recovery;
  logic [2:0]                nominal_strength;
  logic [2:0]                acquisition_strength;

  logic                      search_start;
  logic                      search_done;
  logic                      search_failed;
  logic [BAND_BITS-1:0]      search_band;
  logic [1:0]                search_ratio;
  logic [3:0][BAND_BITS-1:0] fast_band;
  logic [3:0]                single;
  logic [3:0][4:0]           fast_residual;
  logic [3:0][4:0]           slow_residual;

  logic                      lost;
  logic                      calibrated;
  logic                      failed;
  logic [3:0]                state_code;

  // resets
  ilcm_reset_synchroniser ref_reset (
    .clock         (ref_clk),
    .reset_n       (rst_n),
    .synchronised_n(ref_reset_n)
  );

  ilcm_reset_synchroniser div_reset (
    .clock         (div_out),
    .reset_n       (rst_n),
    .synchronised_n(div_reset_n)
  );

  // div_out domain
  ilcm_edge_counter #(.WIDTH(COUNT_WIDTH)) edge_counter (
    .div_out(div_out),
    .reset_n(div_reset_n),
    .gray   (gray)
  );

  ilcm_watchdog watchdog (
    .ref_clk    (ref_clk),
    .ref_reset_n(ref_reset_n),
    .div_out    (div_out),
    .div_reset_n(div_reset_n),
    .hold       (hold)
  );

  // ref_clk domain
  assign window_restart = search_window_restart || detect_window_restart;

  ilcm_frequency_counter #(.WIDTH(COUNT_WIDTH)) frequency_counter (
    .ref_clk(ref_clk),
    .reset_n(ref_reset_n),
    .gray   (gray),
    .restart(window_restart),
    .done   (window_done),
    .count  (window_count)
  );

  ilcm_synchroniser #(.WIDTH(2)) sample_synchroniser (
    .clock       (ref_clk),
    .reset_n     (ref_reset_n),
    .data        ({div_out, slip}),
    .synchronised({div_sample, slip_sample})
  );

  ilcm_lock_detector #(.COUNT_WIDTH(COUNT_WIDTH)) lock_detector (
    .ref_clk     (ref_clk),
    .reset_n     (ref_reset_n),
    .enable      (detect),
    .div_sample  (div_sample),
    .slip        (slip_sample),
    .window_done (window_done),
    .window_count(window_count),
    .settled     (settled),
    .unsettled   (unsettled)
  );

  ilcm_band_search #(.BAND_BITS(BAND_BITS), .COUNT_WIDTH(COUNT_WIDTH)) band_search (
    .ref_clk       (ref_clk),
    .reset_n       (ref_reset_n),
    .start         (search_start),
    .window_done   (window_done),
    .window_count  (window_count),
    .window_restart(search_window_restart),
    .band          (search_band),
    .ratio         (search_ratio),
    .done          (search_done),
    .failed        (search_failed),
    .fast_band     (fast_band),
    .single        (single),
    .fast_residual (fast_residual),
    .slow_residual (slow_residual)
  );

  ilcm_sequencer #(.BAND_BITS(BAND_BITS), .TRACK_CYCLES(TRACK_CYCLES)) sequencer (
    .ref_clk             (ref_clk),
    .reset_n             (ref_reset_n),
    .ratio_setting       (ratio_setting),
    .nominal_strength    (nominal_strength),
    .acquisition_strength(acquisition_strength),
    .auto_recovery       (auto_recovery),
    .search_start        (search_start),
    .search_done         (search_done),
    .search_failed       (search_failed),
    .search_band         (search_band),
    .search_ratio        (search_ratio),
    .fast_band           (fast_band),
    .single              (single),
    .fast_residual       (fast_residual),
    .slow_residual       (slow_residual),
    .detect              (detect),
    .window_restart      (detect_window_restart),
    .settled             (settled),
    .unsettled           (unsettled),
    .hold                (hold),
    .en                  (en),
    .band                (band),
    .strength            (strength),
    .inj_en              (inj_en),
    .ratio               (ratio),
    .ipd_code            (ipd_code),
    .pd_en               (pd_en),
    .preset              (preset),
    .div_sync            (div_sync),
    .clk_en              (clk_en),
    .lock                (lock),
    .lost                (lost),
    .calibrated          (calibrated),
    .failed              (failed),
    .state_code          (state_code)
  );

  ilcm_registers #(.BAND_BITS(BAND_BITS)) registers (
    .ref_clk             (ref_clk),
    .reset_n             (ref_reset_n),
    .addr                (addr),
    .wdata               (wdata),
    .we                  (we),
    .rdata               (rdata),
    .ratio_setting       (ratio_setting),
    .auto_recovery       (auto_recovery),
    .nominal_strength    (nominal_strength),
    .acquisition_strength(acquisition_strength),
    .lock                (lock),
    .lost                (lost),
    .hold                (hold),
    .failed              (failed),
    .calibrated          (calibrated),
    .state_code          (state_code),
    .band                (band),
    .fast_band           (fast_band),
    .single              (single),
    .fast_residual       (fast_residual),
    .slow_residual       (slow_residual)
  );

endmodule
