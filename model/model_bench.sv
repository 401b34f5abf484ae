`timescale 1ns / 1fs

module ilcm_model_bench;

  localparam real PI = 3.14159265358979323846;
  localparam real SETTLE_NS = 2000.0;
  localparam real FINAL_FROM_NS = 6000.0;
  localparam real FINAL_TO_NS = 8000.0;
  localparam int LOAD_CYCLES = 16;
  localparam int RESTART_CYCLES = 4;
  localparam int TRACK_CYCLES = 128;

  logic       en = 0;
  logic [5:0] band = 0;
  logic [2:0] strength = 0;
  logic       inj_en = 0;
  logic [1:0] ratio = 0;
  logic [1:0] ipd_code = 0;
  logic       pd_en = 0;
  logic       preset = 1;
  logic       div_sync = 0;
  logic       clk_en = 1;
  logic       ref_run = 1;
  real        drift = 0.0;
  real        supply_step = 0.0;
  logic       ref_clk, div_out, slip, clk_out;
  real        vctrl, offset, frequency;

  ilcm_model model (.*);

  // band table: the two bands that bracket each output at vmid, and their residuals
  int  fast_band[4], slow_band[4], active_band;
  real fast_residual[4], slow_residual[4], active_residual;
  int  nominal_strength;

  function automatic real magnitude_of(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real target(int r);
    return (r + 3) * 200e6;
  endfunction

  task automatic band_search(int r);
    int code, trial;
    code = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial = code | (1 << bit_index);
      band = trial[5:0];
      #1;
      if (frequency > target(r)) code = trial;
    end
    fast_band[r] = code;
    slow_band[r] = code < 63 ? code + 1 : code;
    band = fast_band[r][5:0];
    #1 fast_residual[r] = frequency / target(r) - 1.0;
    band = slow_band[r][5:0];
    #1 slow_residual[r] = frequency / target(r) - 1.0;
    $display("BAND ratio %0d fast %0d %.5f slow %0d %.5f", r, fast_band[r], fast_residual[r], slow_band[r], slow_residual[r]);
  endtask

  // a ratio change takes the band whose residual best matches the active one
  function automatic int matching_band(int r);
    return (magnitude_of(fast_residual[r] - active_residual) <= magnitude_of(slow_residual[r] - active_residual)) ? fast_band[r] : slow_band[r];
  endfunction

  function automatic int nearest_band(int r);
    return (magnitude_of(fast_residual[r]) <= magnitude_of(slow_residual[r])) ? fast_band[r] : slow_band[r];
  endfunction

  task automatic load_band(int r, int code);
    band = code[5:0];
    active_band = code;
    active_residual = code == fast_band[r] ? fast_residual[r] : slow_residual[r];
  endtask

  // the sequencer's acquisition cycle for cycle, from a rising reference edge: LOAD (band, strength 7,
  // the ratio's detector code, loop open), RESTART (div_sync for one period from a falling edge),
  // TRACK (loop closed), then DETECT (nominal strength). The detector takes its code at LOAD so that
  // its step re-settles while the loop is open, 200 ns before TRACK closes it
  task automatic acquire(int r, int code, bit from_preset, output real closing);
    pd_en = 0;
    ratio = r[1:0];
    load_band(r, code);
    strength = 7;
    ipd_code = r[1:0];
    inj_en = 1;
    repeat (LOAD_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk) div_sync = 1;
    @(negedge ref_clk) div_sync = 0;
    repeat (RESTART_CYCLES - 1) @(posedge ref_clk);
    if (from_preset) preset = 0;
    pd_en = 1;
    closing = offset;
    repeat (TRACK_CYCLES) @(posedge ref_clk);
    strength = nominal_strength[2:0];
  endtask

  task automatic start_up(int r);
    real closing;
    en = 1;
    preset = 1;
    #200;
    for (int k = 0; k < 4; k++) band_search(k);
    @(posedge ref_clk);
    acquire(r, nearest_band(r), 1, closing);
    #(FINAL_TO_NS);
  endtask

  // ratio changes: the worst distance from the final phase over the pulses from 2 us after the band
  // is loaded to the start of the final window, which lies in the nominal state
  task automatic ratio_change(int from, int to, real drifted);
    real start, worst, final_sum, deviation, first;
    real offsets[$];
    int count;
    bit slipped;
    @(posedge ref_clk);
    start = $realtime;
    acquire(to, matching_band(to), 0, first);
    slipped = 0;
    while ($realtime - start < FINAL_TO_NS) begin
      @(ref_clk);
      if ($realtime - start >= SETTLE_NS && slip) slipped = 1;
      if ($realtime - start >= SETTLE_NS && $realtime - start < FINAL_FROM_NS) offsets.push_back(offset);
      if ($realtime - start >= FINAL_FROM_NS) begin
        final_sum += offset;
        count++;
      end
    end
    worst = 0.0;
    foreach (offsets[k]) begin
      deviation = magnitude_of(offsets[k] - final_sum / count);
      if (deviation > worst) worst = deviation;
    end
    $display("SETTLE %0d %0d drift %.3f band %0d error_ps %.4f final_ps %.4f slip %0d vctrl %.4f start_ps %.3f", target(from) / 1e6,
             target(to) / 1e6, drifted, active_band, worst * 1e12, final_sum / count * 1e12, slipped, vctrl, first * 1e12);
  endtask

  // loop gain, broken at the ring's frequency: drift d is injected and the share r of the ring's
  // fractional frequency that comes from vctrl is returned, so L = -r / (r + d)
  task automatic loop_gain(int period_ns, output real magnitude, output real phase_deg);
    real amplitude, base, d, r, d_re, d_im, r_re, r_im, l_re, l_im, s_re, s_im, angle;
    int settle, total;
    amplitude = 1e-3;
    base = frequency;
    settle = 2 * period_ns > 2000 ? 2 * period_ns : 2000;
    total = settle + 3 * period_ns;
    d_re = 0; d_im = 0; r_re = 0; r_im = 0;
    for (int t = 0; t < total; t++) begin
      angle = 2.0 * PI * t / period_ns;
      if (t >= settle) begin
        d = drift;
        r = frequency / ((1.0 + drift) * base) - 1.0;
        d_re += d * $cos(angle); d_im -= d * $sin(angle);
        r_re += r * $cos(angle); r_im -= r * $sin(angle);
      end
      drift = amplitude * $sin(angle);
      #1;
    end
    drift = 0.0;
    s_re = r_re + d_re;
    s_im = r_im + d_im;
    l_re = -(r_re * s_re + r_im * s_im) / (s_re * s_re + s_im * s_im);
    l_im = -(r_im * s_re - r_re * s_im) / (s_re * s_re + s_im * s_im);
    magnitude = $sqrt(l_re * l_re + l_im * l_im);
    phase_deg = $atan2(l_im, l_re) * 180.0 / PI;
    #(2 * period_ns);
  endtask

  // lock holds while the divider flags no slip and the injection point stays within a quarter
  // ring period over 64 pulses
  task automatic check_lock(int r, output bit held);
    held = 1;
    repeat (64) begin
      @(ref_clk);
      if (slip || magnitude_of(offset) >= 0.25 / target(r)) held = 0;
    end
  endtask

  task automatic bandwidth(int r);
    real magnitude, phase_deg, period;
    int period_ns;
    bit held;
    check_lock(r, held);
    if (!held) begin
      $display("BANDWIDTH %0d bandwidth_mhz nan phase_margin_deg nan", target(r) / 1e6);
      return;
    end
    period_ns = 1000;
    for (int step = 0; step < 5; step++) begin
      loop_gain(period_ns, magnitude, phase_deg);
      $display("GAIN %0d period_ns %0d magnitude %.5f phase_deg %.3f", target(r) / 1e6, period_ns, magnitude, phase_deg);
      period = period_ns / magnitude;
      if (period < 50.0) period = 50.0;
      if (period > 20000.0) period = 20000.0;
      if ($rtoi(period + 0.5) == period_ns) break;
      period_ns = $rtoi(period + 0.5);
    end
    $display("BANDWIDTH %0d bandwidth_mhz %.5f phase_margin_deg %.3f", target(r) / 1e6,
             magnitude / (period_ns * 1e-9) / 1e6, 180.0 + phase_deg);
  endtask

  // supply step with a 1 ns edge, up and back down; lock holds while the divider flags no slip and
  // the injection point stays within a quarter ring period
  task automatic supply_case(int r, real size);
    real worst, quarter;
    bit held;
    worst = 0.0;
    held = 1;
    quarter = 0.25 / target(r);
    for (int direction = 0; direction < 2; direction++) begin
      for (int k = 1; k <= 10; k++) begin
        supply_step = direction == 0 ? size * k / 10.0 : size * (10 - k) / 10.0;
        #0.1;
      end
      repeat (600) begin
        @(ref_clk);
        if (slip || magnitude_of(offset) >= quarter) held = 0;
        if (magnitude_of(offset) > worst) worst = magnitude_of(offset);
      end
    end
    $display("SUPPLY %0d step_mv %.1f locked %0d peak_ps %.3f", target(r) / 1e6, size * 1e3, held, worst * 1e12);
  endtask

  // temperature drift is slow against the loop, so it is ramped in steps of 0.1 %
  task automatic ramp_drift(real final_value);
    while (magnitude_of(final_value - drift) > 1e-6) begin
      if (magnitude_of(final_value - drift) <= 1e-3) drift = final_value;
      else drift += final_value > drift ? 1e-3 : -1e-3;
      #400;
    end
    #(FINAL_TO_NS);
  endtask

  // drift between two temperatures and supplies after calibration, then 600 to 1200 MHz and back
  task automatic drift_case(real value);
    bit held;
    ramp_drift(value);
    check_lock(0, held);
    $display("DRIFT %.4f locked %0d vctrl %.4f", value, held, vctrl);
    ratio_change(0, 3, drift);
    ratio_change(3, 0, drift);
    ramp_drift(0.0);
  endtask

  // reference frequency step: the model schedules each edge when the one before it comes, so the
  // rate changes after a rising edge and the first edge on the new rate is the next rising one
  task automatic frequency_step(real size, int earlier, int pulses);
    repeat (20) @(ref_clk);
    @(negedge ref_clk);
    for (int k = -earlier; k < pulses; k++) begin
      @(ref_clk);
      if (k == -2) model.reference_hz = model.reference_hz * (1.0 + size);
      $display("STEP pulse %0d offset_ps %.4f edge %s", k, model.offset_after * 1e12, ref_clk ? "rise" : "fall");
    end
  endtask

  // reference phase step: the reference is stopped for the step's length after a falling edge, so
  // that the first moved pulse is a rising-edge one, as on the transistors. The offset is read once
  // each pulse has acted in full, because the fit reads the transistors' pull that way
  task automatic phase_step(int step_ps, int pulses);
    repeat (20) @(ref_clk);
    @(negedge ref_clk);
    for (int k = -20; k < pulses; k++) begin
      if (k == 0) begin
        #0.5 ref_run = 0;
        #(step_ps * 1e-3) ref_run = 1;
      end
      @(ref_clk);
      $display("STEP pulse %0d offset_ps %.4f edge %s", k, model.offset_after * 1e12, ref_clk ? "rise" : "fall");
    end
  endtask

  initial begin
    string mode;
    int circuit[13];
    real drifts[$];
    real value, size;
    if (!$value$plusargs("mode=%s", mode)) mode = "bench";
    if (!$value$plusargs("strength=%d", nominal_strength)) nominal_strength = 4;
    for (int k = 0; k < 2; k++)
      if ($value$plusargs($sformatf("drift%0d=%%f", k), value)) drifts.push_back(value);

    if (mode == "step") begin
      start_up(0);
      phase_step(100, 200);
    end else if (mode == "frequency") begin
      start_up(0);
      if (!$value$plusargs("size=%f", size)) size = 0.005;
      frequency_step(size, 20, 1000);
    end else if (mode == "bench") begin
      // tracking loop at each ratio
      start_up(3);
      for (int r = 3; r >= 0; r--) begin
        if (r != 3) begin
          ratio_change(r + 1, r, 0.0);
          #(FINAL_TO_NS);
        end
        bandwidth(r);
        supply_case(r, 0.02);
        supply_case(r, -0.02);
      end

      // every ordered pair of ratios once, on an Euler circuit from 600 MHz
      circuit = '{0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0};
      for (int k = 0; k < 12; k++) ratio_change(circuit[k], circuit[k + 1], 0.0);

      // after a drift of the ring by 10 % either way, with the table from before the drift
      for (int sign = 0; sign < 2; sign++) begin
        ramp_drift(sign == 0 ? 0.1 : -0.1);
        ratio_change(0, 3, drift);
        ratio_change(3, 0, drift);
        ramp_drift(0.0);
      end

      // drifts between the corners' temperatures and supplies
      foreach (drifts[k]) drift_case(drifts[k]);
    end else
      $fatal(1, "ilcm_model_bench: unknown mode %s", mode);
    $display("DONE");
    $finish;
  end

  initial begin
    #(3e6);
    $fatal(1, "ilcm_model_bench: watchdog at 3 ms of simulated time");
  end

endmodule
