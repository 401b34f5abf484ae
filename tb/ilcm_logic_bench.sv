`timescale 1ns / 1ps

module ilcm_logic_bench;

  localparam int START   = 0;
  localparam int SEARCH  = 1;
  localparam int FAILED  = 2;
  localparam int LOAD    = 3;
  localparam int RESTART = 4;
  localparam int TRACK   = 5;
  localparam int DETECT  = 6;
  localparam int LOCKED  = 7;
  localparam int LOST    = 8;
  localparam int HOLD    = 9;

  localparam int CONTROL       = 0;
  localparam int STRENGTH      = 1;
  localparam int STATUS        = 2;
  localparam int TABLE_INDEX   = 3;
  localparam int FAST_BAND     = 4;
  localparam int FAST_RESIDUAL = 5;
  localparam int SLOW_BAND     = 6;
  localparam int SLOW_RESIDUAL = 7;
  localparam int DETECTOR_CODE = 8;
  localparam int ACTIVE_BAND   = 9;

  localparam int NOMINAL     = 4;
  localparam int ACQUISITION = 7;

  // limits in simulated time
  localparam real CALIBRATION_NS = 90000.0;
  localparam real LOCK_NS        = 8000.0;
  localparam real BENCH_NS       = 3.0e6;

  logic       rst_n = 1'b0;
  logic [3:0] addr  = '0;
  logic [7:0] wdata = '0;
  logic       we    = 1'b0;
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

  logic       ref_clk;
  logic       div_out;
  logic       model_slip;
  logic       forced_slip = 1'b0;
  logic       mask_slip   = 1'b0;
  bit         slip_seen   = 1'b0;
  logic       clk_out;
  real        drift       = 0.0;
  logic       ref_run     = 1'b1;
  logic       bench_div   = 1'b0;
  logic       div_source  = 1'b0;
  logic       logic_div;
  real        supply_step = 0.0;
  real        vctrl;
  real        offset;
  real        frequency;

  ilcm_logic dut (
    .ref_clk (ref_clk),
    .div_out (logic_div),
    .rst_n   (rst_n),
    .slip    ((model_slip && !mask_slip) || forced_slip),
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

  ilcm_model model (
    .en         (en),
    .band       (band),
    .strength   (strength),
    .inj_en     (inj_en),
    .ratio      (ratio),
    .ipd_code   (ipd_code),
    .pd_en      (pd_en),
    .preset     (preset),
    .div_sync   (div_sync),
    .clk_en     (clk_en),
    .ref_clk    (ref_clk),
    .div_out    (div_out),
    .slip       (model_slip),
    .clk_out    (clk_out),
    .drift      (drift),
    .ref_run    (ref_run),
    .supply_step(supply_step),
    .vctrl      (vctrl),
    .offset     (offset),
    .frequency  (frequency)
  );

  // the logic's div_out comes from the model, or from the bench for the divided_reference case
  assign logic_div = div_source ? bench_div : div_out;

  // results
  int    failures = 0;
  int    checks = 0;
  string case_name = "power_up";
  bit    failed_case[string];

  task automatic check(input string name, input bit condition, input string detail = "");
    checks++;
    if (!condition) begin
      failures++;
      failed_case[case_name] = 1'b1;
      $display("FAIL %s %s %s at %0.1f ns", case_name, name, detail, $realtime);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    $display("CASE %s at %0.1f ns", name, $realtime);
  endtask

  function automatic int state();
    return int'(dut.sequencer.state);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real target_hz(input int ratio_index);
    return real'(ratio_index + 3) * 200.0e6;
  endfunction

  // register port, driven away from the sampling edge
  task automatic write_register(input int address, input int value);
    @(negedge ref_clk);
    addr  = 4'(address);
    wdata = 8'(value);
    we    = 1'b1;
    @(negedge ref_clk);
    we    = 1'b0;
  endtask

  task automatic read_register(input int address, output int value);
    @(negedge ref_clk);
    addr = 4'(address);
    @(posedge ref_clk);
    #1;
    value = int'(rdata);
  endtask

  task automatic read_signed(input int address, output int value);
    int raw;
    read_register(address, raw);
    value = raw >= 128 ? raw - 256 : raw;
  endtask

  task automatic wait_state(input int code, input real limit_ns, output bit reached);
    real deadline;
    deadline = $realtime + limit_ns;
    while (state() != code && $realtime < deadline) begin
      @(posedge ref_clk);
      #1;
    end
    reached = state() == code;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // time of entry into each state
  real entered[16];
  int  previous_state = -1;

  always @(posedge ref_clk or negedge rst_n) begin
    #1;
    if (state() != previous_state) entered[state()] = $realtime;
    previous_state = state();
  end

  // band frequencies met in the search, for judging the table
  real band_hz[64];

  always @(posedge ref_clk) begin
    if (state() == START)
      for (int i = 0; i < 64; i++) band_hz[i] = -1.0;
    else if (state() == SEARCH && dut.band_search.phase == 2'd2)
      band_hz[band] = frequency;
  end

  // the synchronised count must advance as div_out can, never jump or go back
  int  crossing_errors = 0;
  int  last_edges      = 0;
  real last_ref_edge   = 0.0;
  int  crossing_skip   = 0;

  always @(posedge ref_clk) begin
    int edges, advance;
    edges = int'(dut.frequency_counter.edges);
    // after a stopped reference the synchroniser still delivers the count of the gap
    if ($realtime - last_ref_edge > 12.0) crossing_skip = 4;
    else if (crossing_skip > 0) crossing_skip--;
    if (dut.ref_reset_n && crossing_skip == 0) begin
      advance = (edges - last_edges + 1024) % 1024;
      if (advance > 4) begin
        crossing_errors++;
        if (crossing_errors <= 5)
          $display("NOTE count crossing jumped from %0d to %0d at %0.1f ns", last_edges, edges, $realtime);
      end
    end
    last_edges    = edges;
    last_ref_edge = $realtime;
  end

  // clk_en stays low from reset or loss of lock until the selected ratio is locked again
  bit clock_allowed = 1'b0;
  int clock_errors  = 0;
  int pd_errors     = 0;

  always @(posedge ref_clk or negedge rst_n) begin
    #1;
    if (!rst_n || state() inside {START, SEARCH, FAILED, LOST, HOLD})
      clock_allowed = 1'b0;
    else if (lock && ratio == dut.registers.ratio_setting)
      clock_allowed = 1'b1;
    if (clk_en && !clock_allowed) begin
      clock_errors++;
      if (clock_errors <= 5) $display("NOTE clk_en high before the ratio was reacquired at %0.1f ns", $realtime);
    end
    if (pd_en && (strength < 3'd2 || !inj_en)) begin
      pd_errors++;
      if (pd_errors <= 5) $display("NOTE pd_en high with strength %0d, inj_en %0d at %0.1f ns", strength, inj_en, $realtime);
    end
  end

  always @(posedge model_slip) slip_seen = 1'b1;

  int hold_rises = 0;

  always @(posedge dut.hold) hold_rises++;

  // div_sync launch and width
  real sync_rise = 0.0;
  real sync_fall = 0.0;
  bit  sync_ref_level;
  int  sync_ref_rises = 0;

  always @(posedge div_sync) begin
    sync_rise      = $realtime;
    sync_ref_level = ref_clk;
    sync_ref_rises = 0;
  end

  always @(negedge div_sync) sync_fall = $realtime;

  always @(posedge ref_clk) if (div_sync) sync_ref_rises++;

  // table as read through the register port
  int fast_band_of[4];
  int slow_band_of[4];
  int fast_residual_of[4];
  int slow_residual_of[4];

  function automatic int expected_residual(input real hz, input int ratio_index);
    real counts;
    counts = 256.0 * hz / target_hz(ratio_index) - 256.0;
    if (counts > 15.0) return 15;
    if (counts < -16.0) return -16;
    return int'(counts);
  endfunction

  // taken at the end of the search, before the port can be read
  function automatic void take_table();
    for (int r = 0; r < 4; r++) begin
      fast_band_of[r]     = int'(dut.band_search.fast_band[r]);
      slow_band_of[r]     = fast_band_of[r] + (dut.band_search.single[r] ? 0 : 1);
      fast_residual_of[r] = int'($signed(dut.band_search.fast_residual[r]));
      slow_residual_of[r] = int'($signed(dut.band_search.slow_residual[r]));
    end
  endfunction

  task automatic read_table();
    int value;
    for (int r = 0; r < 4; r++) begin
      write_register(TABLE_INDEX, r);
      read_register(FAST_BAND, value);
      check($sformatf("port_fast_band_%0d", r), value == fast_band_of[r], $sformatf("read %0d", value));
      read_signed(FAST_RESIDUAL, value);
      check($sformatf("port_fast_residual_%0d", r), value == fast_residual_of[r], $sformatf("read %0d", value));
      read_register(SLOW_BAND, value);
      check($sformatf("port_slow_band_%0d", r), value == slow_band_of[r], $sformatf("read %0d", value));
      read_signed(SLOW_RESIDUAL, value);
      check($sformatf("port_slow_residual_%0d", r), value == slow_residual_of[r], $sformatf("read %0d", value));
      read_register(DETECTOR_CODE, value);
      check($sformatf("detector_code_%0d", r), value == r, $sformatf("read %0d", value));
    end
  endtask

  // each entry must hold the bands either side of the target and their counted residuals
  task automatic table_checks();
    read_table();
    for (int r = 0; r < 4; r++) begin
      real fast_hz, slow_hz;
      int  fast, slow;
      fast = fast_band_of[r];
      slow = slow_band_of[r];
      fast_hz = band_hz[fast];
      slow_hz = band_hz[slow];
      $display("TABLE ratio %0d fast band %0d %0d (%.4f GHz) slow band %0d %0d (%.4f GHz)",
               r, fast, fast_residual_of[r], fast_hz / 1e9, slow, slow_residual_of[r], slow_hz / 1e9);
      check($sformatf("entry_%0d_measured", r), fast_hz > 0.0 && slow_hz > 0.0, "a band of the entry was never counted");
      check($sformatf("entry_%0d_adjacent", r), slow == fast + 1 || (slow == fast && (fast == 0 || fast == 63)),
            $sformatf("bands %0d and %0d", fast, slow));
      check($sformatf("entry_%0d_fast_side", r), fast_hz >= target_hz(r) * (1.0 - 1.5 / 256.0) || fast == slow,
            $sformatf("band %0d at %.4f GHz", fast, fast_hz / 1e9));
      check($sformatf("entry_%0d_slow_side", r), slow_hz <= target_hz(r) * (1.0 + 1.5 / 256.0) || fast == slow,
            $sformatf("band %0d at %.4f GHz", slow, slow_hz / 1e9));
      check($sformatf("entry_%0d_fast_residual", r), fast_residual_of[r] - expected_residual(fast_hz, r) inside {[-2:2]},
            $sformatf("read %0d, counted %0d", fast_residual_of[r], expected_residual(fast_hz, r)));
      check($sformatf("entry_%0d_slow_residual", r), slow_residual_of[r] - expected_residual(slow_hz, r) inside {[-2:2]},
            $sformatf("read %0d, counted %0d", slow_residual_of[r], expected_residual(slow_hz, r)));
    end
  endtask

  // band that the logic must load for a ratio: nearer the target, or matching a residual
  function automatic int chosen_band(input int ratio_index, input bit matched, input int reference);
    int level;
    level = matched ? reference : 0;
    return fast_residual_of[ratio_index] + slow_residual_of[ratio_index] <= 2 * level
           ? fast_band_of[ratio_index] : slow_band_of[ratio_index];
  endfunction

  function automatic int residual_of(input int ratio_index, input int band_code);
    return band_code == fast_band_of[ratio_index] ? fast_residual_of[ratio_index] : slow_residual_of[ratio_index];
  endfunction

  // one acquisition from the load of the band to lock
  task automatic acquisition_checks(input int ratio_index, input int expected_band, input bit expect_preset,
                                   input bit keep_clock, input real vctrl_before);
    bit  reached;
    real loaded;
    real deadline;
    int  clock_drops;

    wait_state(LOAD, 1000.0, reached);
    check("load", reached);
    if (!reached) return;
    loaded = entered[LOAD];
    check("load_band", band == 6'(expected_band), $sformatf("band %0d, expected %0d", band, expected_band));
    check("load_ratio", ratio == 2'(ratio_index), $sformatf("ratio %0d", ratio));
    check("load_injection", inj_en && strength == 3'(ACQUISITION) && ipd_code == 2'(ratio_index),
          $sformatf("inj_en %0d strength %0d ipd_code %0d", inj_en, strength, ipd_code));
    check("load_loop_open", !pd_en);
    check("load_preset", preset == expect_preset, $sformatf("preset %0d", preset));
    check("load_vctrl", magnitude(vctrl - vctrl_before) < 0.005,
          $sformatf("%0.1f mV from %0.3f V", 1e3 * (vctrl - vctrl_before), vctrl_before));

    clock_drops = 0;
    deadline = $realtime + 1000.0;
    while (state() != TRACK && $realtime < deadline) begin
      @(posedge ref_clk);
      #1;
      if (keep_clock && !clk_en) clock_drops++;
    end
    check("track", state() == TRACK, $sformatf("state %0d", state()));
    check("div_sync_delay", sync_rise - loaded >= 155.0 && sync_rise - loaded <= 200.0,
          $sformatf("%0.1f ns after the load", sync_rise - loaded));
    check("div_sync_falling_edge", sync_ref_level == 1'b0);
    check("div_sync_one_pulse", sync_fall - sync_rise > 9.9 && sync_fall - sync_rise < 10.1 && sync_ref_rises == 1,
          $sformatf("%0.2f ns wide over %0d rising edges", sync_fall - sync_rise, sync_ref_rises));
    check("track_loop_closed", pd_en && !preset, $sformatf("pd_en %0d preset %0d", pd_en, preset));

    wait_state(DETECT, 2000.0, reached);
    check("detect", reached);
    check("detect_nominal", strength == 3'(NOMINAL) && ipd_code == 2'(ratio_index),
          $sformatf("strength %0d ipd_code %0d", strength, ipd_code));

    deadline = $realtime + LOCK_NS;
    while (!lock && $realtime < deadline) begin
      @(posedge ref_clk);
      #1;
      if (keep_clock && !clk_en) clock_drops++;
    end
    check("lock", lock, $sformatf("state %0d", state()));
    check("clock_kept", clock_drops == 0, $sformatf("clk_en low for %0d cycles", clock_drops));
    if (lock) begin
      check("clk_en_at_lock", clk_en);
      check("model_locked", magnitude(offset) < 100e-12 && magnitude(frequency / target_hz(ratio_index) - 1.0) < 0.01,
            $sformatf("offset %0.1f ps, free-running error %0.3f %%", offset * 1e12,
                      100.0 * (frequency / target_hz(ratio_index) - 1.0)));
    end
  endtask

  // the checks run in one process, so that the simulator builds them once
  int   acquisition_ratio;
  int   acquisition_band;
  bit   acquisition_preset;
  bit   acquisition_keep_clock;
  real  acquisition_vctrl;
  event acquisition_start;
  event acquisition_end;

  always begin
    @(acquisition_start);
    acquisition_checks(acquisition_ratio, acquisition_band, acquisition_preset, acquisition_keep_clock,
                       acquisition_vctrl);
    ->acquisition_end;
  end

  task automatic check_acquisition(input int ratio_index, input int expected_band, input bit expect_preset,
                                   input bit keep_clock, input real vctrl_before);
    acquisition_ratio      = ratio_index;
    acquisition_band       = expected_band;
    acquisition_preset     = expect_preset;
    acquisition_keep_clock = keep_clock;
    acquisition_vctrl      = vctrl_before;
    ->acquisition_start;
    @(acquisition_end);
  endtask

  event table_start;
  event table_end;

  always begin
    @(table_start);
    table_checks();
    ->table_end;
  end

  task automatic check_table();
    ->table_start;
    @(table_end);
  endtask

  string reset_state_name;
  int    reset_state;
  event  reset_start;
  event  reset_end;

  always begin
    @(reset_start);
    reset_checks(reset_state, reset_state_name);
    ->reset_end;
  end

  task automatic reset_in(input int code, input string name);
    reset_state      = code;
    reset_state_name = name;
    ->reset_start;
    @(reset_end);
  endtask

  // start-up: reset release to a locked default ratio
  task automatic start_up_checks(input string name, input int ratio_index);
    bit reached;
    begin_case(name);
    wait_state(SEARCH, 5000.0, reached);
    check("search_started", reached);
    #1;
    check("search_open", en && preset && !inj_en && !pd_en && !clk_en && !lock,
          $sformatf("en %0d preset %0d inj_en %0d pd_en %0d clk_en %0d lock %0d", en, preset, inj_en, pd_en, clk_en, lock));
    wait_state(LOAD, CALIBRATION_NS, reached);
    check("calibrated", reached, "no load within the calibration time");
    if (!reached) return;
    take_table();
    check_acquisition(ratio_index, chosen_band(ratio_index, 1'b0, 0), 1'b1, 1'b0, model.vmid);
    check_table();
  endtask

  string start_up_name;
  int    start_up_ratio;
  event  start_up_start;
  event  start_up_end;

  always begin
    @(start_up_start);
    start_up_checks(start_up_name, start_up_ratio);
    ->start_up_end;
  end

  task automatic start_up(input string name, input int ratio_index);
    start_up_name  = name;
    start_up_ratio = ratio_index;
    ->start_up_start;
    @(start_up_end);
  endtask

  // outputs during and just after a reset
  task automatic reset_checks(input int code, input string name);
    bit known;
    begin_case({"reset_in_", name});
    check("state_reached", state() == code, $sformatf("state %0d", state()));
    rst_n = 1'b0;
    #1;
    known = !$isunknown({en, band, strength, inj_en, ratio, ipd_code, pd_en, preset, div_sync, clk_en, lock});
    check("outputs_known", known);
    check("outputs_reset", !en && band == '0 && strength == '0 && !inj_en && ratio == '0 && ipd_code == '0 && !pd_en
                           && preset && !div_sync && !clk_en && !lock,
          $sformatf("en %0d band %0d strength %0d inj_en %0d ratio %0d ipd_code %0d pd_en %0d preset %0d div_sync %0d clk_en %0d lock %0d",
                    en, band, strength, inj_en, ratio, ipd_code, pd_en, preset, div_sync, clk_en, lock));
    #100;
    check("held_in_reset", !en && !inj_en && !pd_en && preset && !clk_en && !lock && rdata == 8'd0);
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(4);
    #1;
    check("restarted", state() == START && en && preset && !inj_en, $sformatf("state %0d", state()));
  endtask

  // div_out from the bench, free-running so that it goes on through a stopped reference
  task automatic bench_cycles(input realtime half, input int count);
    repeat (count) begin
      bench_div = 1'b1;
      #(half);
      bench_div = 1'b0;
      #(half);
    end
  endtask

  // ratio change by register write, from lock to lock
  task automatic change_ratio(input int to, input bit auto_recovery, input bit keep_clock);
    int  from, active, expected;
    real vctrl_written;
    real written;
    from     = int'(ratio);
    active   = residual_of(from, int'(band));
    expected = chosen_band(to, 1'b1, active);
    vctrl_written = vctrl;
    $display("RATIO %0d to %0d: band %0d (residual %0d) to band %0d", from, to, band, active, expected);
    write_register(CONTROL, {auto_recovery, 2'(to)});
    written = $realtime;
    check_acquisition(to, expected, 1'b0, keep_clock, vctrl_written);
    $display("RATIO %0d to %0d locked %0.2f us after the write", from, to, ($realtime - written) / 1000.0);
  endtask

  // with the detector off the filter's two capacitors share their ripple within about 50 ns, and
  // Vctrl must then stay put
  task automatic check_held(input string label);
    real held;
    #100;
    held = vctrl;
    #500;
    check({label, "_vctrl_held"}, magnitude(vctrl - held) < 0.002 && !pd_en,
          $sformatf("%0.2f mV in 500 ns, pd_en %0d", 1e3 * (vctrl - held), pd_en));
  endtask

  // loss of lock seen at the outputs within a few cycles
  task automatic check_open(input string label);
    check({label, "_lock_low"}, !lock);
    check({label, "_loop_open"}, !pd_en);
    check({label, "_clock_gated"}, !clk_en);
  endtask

  // every ordered pair of ratios once, from the default 1200 MHz
  int ratio_sequence[12] = '{0, 1, 2, 3, 1, 0, 2, 1, 3, 2, 0, 3};

  // cases
  initial begin
    bit  reached;
    int  value;
    real unlock_step;
    real   reference_ns;
    int    divisions[2] = '{6, 12};
    string placed;

    begin_case("power_up");
    #50;
    check("outputs_known", !$isunknown({en, band, strength, inj_en, ratio, ipd_code, pd_en, preset, div_sync, clk_en, lock}));
    #50;
    rst_n = 1'b1;
    cycles(8);
    reset_in(START, "start");
    wait_state(SEARCH, 5000.0, reached);
    cycles(600);
    reset_in(SEARCH, "search");

    start_up("start_up", 3);

    begin_case("registers");
    read_register(CONTROL, value);
    check("control_reset", value == 8'h07, $sformatf("read %02x", value));
    read_register(STRENGTH, value);
    check("strength_reset", value == 8'h74, $sformatf("read %02x", value));
    write_register(STRENGTH, 8'h65);
    read_register(STRENGTH, value);
    check("strength_write", value == 8'h65, $sformatf("read %02x", value));
    check("strength_applied", strength == 3'd5, $sformatf("strength %0d", strength));
    write_register(STRENGTH, 8'h74);
    read_register(STATUS, value);
    check("status_locked", value == ((LOCKED << 4) | 8'h09), $sformatf("read %02x", value));
    write_register(TABLE_INDEX, 8'hfe);
    read_register(TABLE_INDEX, value);
    check("table_index", value == 2, $sformatf("read %02x", value));
    read_register(ACTIVE_BAND, value);
    check("active_band", value == int'(band), $sformatf("read %0d, band %0d", value, band));
    for (int a = 10; a < 16; a++) begin
      read_register(a, value);
      check($sformatf("unused_%0d", a), value == 0, $sformatf("read %02x", value));
    end
    write_register(CONTROL, 8'hfb);
    read_register(CONTROL, value);
    check("control_reserved", value == 8'h03, $sformatf("read %02x", value));
    write_register(CONTROL, 8'h07);

    begin_case("ratio_change");
    foreach (ratio_sequence[i]) change_ratio(ratio_sequence[i], 1'b1, 1'b1);

    begin_case("strength_zero");
    write_register(CONTROL, 8'h03);
    write_register(STRENGTH, 8'h72);
    cycles(20);
    #1;
    check("closed_at_two", pd_en && strength == 3'd2, $sformatf("pd_en %0d strength %0d", pd_en, strength));
    write_register(STRENGTH, 8'h71);
    cycles(2);
    #1;
    check("open_at_one", !pd_en && strength == 3'd1, $sformatf("pd_en %0d strength %0d", pd_en, strength));
    write_register(STRENGTH, 8'h70);
    cycles(2);
    #1;
    check("open_at_zero", !pd_en && strength == 3'd0, $sformatf("pd_en %0d strength %0d", pd_en, strength));
    check_held("zero");
    write_register(STRENGTH, 8'h74);
    change_ratio(2, 1'b0, 1'b0);
    change_ratio(3, 1'b1, 1'b1);
    write_register(STATUS, 8'h02);

    begin_case("drift");
    for (int step = 1; step <= 100; step++) begin
      drift = 0.001 * step;
      #100;
      if (!lock) break;
    end
    check("locked_at_plus_10", lock && drift > 0.0999, $sformatf("drift %0.3f", drift));
    change_ratio(0, 1'b1, 1'b1);
    change_ratio(3, 1'b1, 1'b1);
    for (int step = 99; step >= -100; step--) begin
      drift = 0.001 * step;
      #100;
      if (!lock) break;
    end
    check("locked_at_minus_10", lock && drift < -0.0999, $sformatf("drift %0.3f", drift));
    change_ratio(1, 1'b1, 1'b1);
    change_ratio(3, 1'b1, 1'b1);
    for (int step = -99; step <= 0; step++) begin
      drift = 0.001 * step;
      #100;
    end
    read_register(STATUS, value);
    check("no_loss", value[1] == 1'b0 && lock, $sformatf("status %02x", value));

    begin_case("slip");
    write_register(CONTROL, 8'h03);
    @(negedge ref_clk);
    forced_slip = 1'b1;
    @(negedge ref_clk);
    forced_slip = 1'b0;
    cycles(4);
    #1;
    check_open("slip");
    check("slip_hold", state() == HOLD && inj_en, $sformatf("state %0d", state()));
    read_register(STATUS, value);
    check("slip_sticky", value[1:0] == 2'b10, $sformatf("status %02x", value));
    check_held("slip");
    write_register(STATUS, 8'h02);
    read_register(STATUS, value);
    check("sticky_cleared", value[1] == 1'b0, $sformatf("status %02x", value));
    change_ratio(2, 1'b0, 1'b0);
    change_ratio(3, 1'b1, 1'b1);

    begin_case("reference_stop");
    ref_run = 1'b0;
    #300;
    check("stopped", $realtime - last_ref_edge > 250.0, "ref_clk still toggles");
    check_open("stopped");
    check("stopped_sticky", dut.registers.loss_of_lock);
    #700;
    ref_run = 1'b1;
    wait_state(SEARCH, 5000.0, reached);
    check("re_search", reached);
    read_register(STATUS, value);
    check("re_search_sticky", value[1] == 1'b1, $sformatf("status %02x", value));
    wait_state(LOAD, CALIBRATION_NS, reached);
    check("re_calibrated", reached);
    if (reached) begin
      take_table();
      check_acquisition(3, chosen_band(3, 1'b0, 0), 1'b1, 1'b0, model.vmid);
      check_table();
    end

    wait_state(LOCKED, 1000.0, reached);
    reset_in(LOCKED, "locked");
    drift = 0.025;
    start_up("search_fast_ring", 3);

    wait_state(LOCKED, 1000.0, reached);
    write_register(CONTROL, 8'h04);
    wait_state(LOAD, 1000.0, reached);
    cycles(3);
    reset_in(LOAD, "load");
    drift = -0.025;
    start_up("search_slow_ring", 3);

    write_register(CONTROL, 8'h05);
    wait_state(RESTART, 1000.0, reached);
    reset_in(RESTART, "restart");
    drift = 0.0;
    wait_state(TRACK, CALIBRATION_NS, reached);
    cycles(20);
    reset_in(TRACK, "track");
    wait_state(DETECT, CALIBRATION_NS, reached);
    cycles(20);
    reset_in(DETECT, "detect");
    start_up("start_up_again", 3);

    // three times the nominal lock range at 1200 MHz, whatever the parameter set
    unlock_step = 3.0 * model.lock_fraction[6];

    begin_case("model_slip");
    write_register(CONTROL, 8'h03);
    slip_seen = 1'b0;
    drift = unlock_step;
    wait_state(HOLD, 2000.0, reached);
    check("loss_detected", reached);
    check("slip_flagged", slip_seen, "the model's divider never flagged a slip");
    check_open("model_slip");
    check_held("model_slip");
    drift = 0.0;
    write_register(CONTROL, 8'h07);
    start_up("model_slip_recovery", 3);
    write_register(STATUS, 8'h02);

    begin_case("unequal_samples");
    mask_slip = 1'b1;
    drift = unlock_step;
    wait_state(LOST, 2000.0, reached);
    check("loss_detected", reached);
    check("unequal_cause", dut.lock_detector.burst, "lost without four unequal samples");
    check_open("unequal");
    reset_in(LOST, "lost");
    mask_slip = 1'b0;
    drift = 0.0;
    start_up("start_up_after_loss", 3);

    write_register(CONTROL, 8'h03);
    @(negedge ref_clk);
    forced_slip = 1'b1;
    @(negedge ref_clk);
    forced_slip = 1'b0;
    wait_state(HOLD, 100.0, reached);
    reset_in(HOLD, "hold");

    // the fastest band then runs under 1 GHz in every corner's parameter set
    begin_case("calibration_fails");
    drift = -0.6;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    wait_state(FAILED, CALIBRATION_NS, reached);
    check("failed_in_time", reached, "no end to the search");
    read_register(STATUS, value);
    check("failure_flag", value[3:2] == 2'b01 && value[7:4] == 4'(FAILED), $sformatf("status %02x", value));
    #5000;
    check("stays_failed", state() == FAILED && !pd_en && !inj_en && !lock && !clk_en && preset,
          $sformatf("state %0d pd_en %0d inj_en %0d", state(), pd_en, inj_en));
    write_register(TABLE_INDEX, 1);
    read_register(TABLE_INDEX, value);
    check("port_alive", value == 1);
    reset_in(FAILED, "failed");
    drift = 0.0;

    // div_out at a sixth and a twelfth of ref_clk, where a count of reference cycles sampled on
    // div_out would stand still. It rises 0.2 ns after ref_clk, where the bench's synchroniser takes
    // a changing bit either way, and then midway between ref_clk edges.
    begin_case("divided_reference");
    reference_ns = 1.0e9 / model.reference_hz;
    @(negedge div_out);
    div_source = 1'b1;
    foreach (divisions[i])
      for (int midway = 0; midway < 2; midway++) begin
        placed = midway ? "midway" : "near_edge";
        @(posedge ref_clk);
        #(midway ? 0.5 * reference_ns : 0.2);
        hold_rises = 0;
        bench_cycles(0.5 * divisions[i] * reference_ns, 64);
        check($sformatf("running_%0d_%s", divisions[i], placed), hold_rises == 0 && !dut.hold,
              $sformatf("hold rose %0d times", hold_rises));
      end
    ref_run = 1'b0;
    bench_cycles(3.0 * reference_ns, 16);
    check("stopped_6", dut.hold && dut.registers.loss_of_lock,
          $sformatf("hold %0d loss_of_lock %0d", dut.hold, dut.registers.loss_of_lock));
    ref_run = 1'b1;
    bench_cycles(3.0 * reference_ns, 8);
    check("released_6", !dut.hold, "hold still high 8 div_out cycles after the reference restarted");
    div_source = 1'b0;

    finish();
  end

  // time limit and summary
  task automatic finish();
    string names;
    case_name = "monitors";
    check("count_crossing", crossing_errors == 0, $sformatf("%0d jumps", crossing_errors));
    check("clk_en_before_lock", clock_errors == 0, $sformatf("%0d cycles", clock_errors));
    check("loop_closed_without_injection", pd_errors == 0, $sformatf("%0d cycles", pd_errors));
    names = "";
    foreach (failed_case[name]) names = {names, " ", name};
    $display("checks = %0d", checks);
    $display("failed cases:%s", names == "" ? " none" : names);
    $display("simulated_us = %0.1f", $realtime / 1000.0);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #(BENCH_NS);
    case_name = "time_limit";
    check("bench_finished", 1'b0, "simulated time limit reached");
    finish();
  end

endmodule
