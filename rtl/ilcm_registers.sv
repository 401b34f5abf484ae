module ilcm_registers #(
  parameter int BAND_BITS = 6
) (
  input  logic                      ref_clk,
  input  logic                      reset_n,

  input  logic [3:0]                addr,
  // bits 7 and 3 are reserved
  // verilator lint_off UNUSEDSIGNAL
  input  logic [7:0]                wdata,
  // verilator lint_on UNUSEDSIGNAL
  input  logic                      we,
  output logic [7:0]                rdata,

  output logic [1:0]                ratio_setting,
  output logic                      auto_recovery,
  output logic [2:0]                nominal_strength,
  output logic [2:0]                acquisition_strength,

  input  logic                      lock,
  input  logic                      lost,
  input  logic                      hold,
  input  logic                      failed,
  input  logic                      calibrated,
  input  logic [3:0]                state_code,
  input  logic [BAND_BITS-1:0]      band,
  input  logic [3:0][BAND_BITS-1:0] fast_band,
  input  logic [3:0]                single,
  input  logic [3:0][4:0]           fast_residual,
  input  logic [3:0][4:0]           slow_residual
);

  localparam logic [3:0] CONTROL       = 4'h0;
  localparam logic [3:0] STRENGTH      = 4'h1;
  localparam logic [3:0] STATUS        = 4'h2;
  localparam logic [3:0] TABLE_INDEX   = 4'h3;
  localparam logic [3:0] FAST_BAND     = 4'h4;
  localparam logic [3:0] FAST_RESIDUAL = 4'h5;
  localparam logic [3:0] SLOW_BAND     = 4'h6;
  localparam logic [3:0] SLOW_RESIDUAL = 4'h7;
  localparam logic [3:0] DETECTOR_CODE = 4'h8;
  localparam logic [3:0] ACTIVE_BAND   = 4'h9;

  logic [1:0]           table_index;
  logic [BAND_BITS-1:0] indexed_fast_band;
  logic [BAND_BITS-1:0] indexed_slow_band;
  logic                 sticky;
  logic                 loss_of_lock;
  logic                 clear_sticky;

  assign clear_sticky = we && addr == STATUS && wdata[1];
  assign loss_of_lock = sticky || hold;

  assign indexed_fast_band = fast_band[table_index];
  assign indexed_slow_band = single[table_index] ? indexed_fast_band : indexed_fast_band + 1'b1;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      ratio_setting        <= 2'd3;
      auto_recovery        <= 1'b1;
      nominal_strength     <= 3'd4;
      acquisition_strength <= 3'd7;
      table_index          <= '0;
    end else if (we) begin
      case (addr)
        CONTROL: begin
          ratio_setting <= wdata[1:0];
          auto_recovery <= wdata[2];
        end
        STRENGTH: begin
          nominal_strength     <= wdata[2:0];
          acquisition_strength <= wdata[6:4];
        end
        TABLE_INDEX: table_index <= wdata[1:0];
        default: ;
      endcase
    end

  // loss of lock stays set until written with 1, and the watchdog's hold shows in it at once
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n)          sticky <= 1'b0;
    else if (lost || hold) sticky <= 1'b1;
    else if (clear_sticky) sticky <= 1'b0;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) rdata <= '0;
    else
      case (addr)
        CONTROL:       rdata <= {5'd0, auto_recovery, ratio_setting};
        STRENGTH:      rdata <= {1'b0, acquisition_strength, 1'b0, nominal_strength};
        STATUS:        rdata <= {state_code, calibrated, failed, loss_of_lock, lock};
        TABLE_INDEX:   rdata <= {6'd0, table_index};
        FAST_BAND:     rdata <= 8'(indexed_fast_band);
        FAST_RESIDUAL: rdata <= 8'($signed(fast_residual[table_index]));
        SLOW_BAND:     rdata <= 8'(indexed_slow_band);
        SLOW_RESIDUAL: rdata <= 8'($signed(slow_residual[table_index]));
        DETECTOR_CODE: rdata <= {6'd0, table_index};
        ACTIVE_BAND:   rdata <= 8'(band);
        default:       rdata <= '0;
      endcase

endmodule
