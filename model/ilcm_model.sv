// the model keeps time in femtoseconds because Verilator's $realtime has only whole time units
`timescale 1fs / 1fs

module ilcm_model #(parameter int BAND_BITS = 6) (
  input  logic                 en,
  input  logic [BAND_BITS-1:0] band,
  input  logic [2:0]           strength,
  input  logic                 inj_en,
  input  logic [1:0]           ratio,
  input  logic [1:0]           ipd_code,
  input  logic                 pd_en,
  input  logic                 preset,
  input  logic                 div_sync,
  input  logic                 clk_en,
  output logic                 ref_clk,
  output logic                 div_out,
  output logic                 slip,
  output logic                 clk_out,
  input  real                  drift,
  input  logic                 ref_run,
  input  real                  supply_step,
  output real                  vctrl,
  output real                  offset,
  output real                  frequency
);

  localparam real PI = 3.14159265358979323846;
  localparam real NEVER = 1e-6;
  localparam real DUE = 2e-15;
  localparam real MARGIN = 5e-12;

  // parameters, one set per corner
  real parameter_value[string];
  real vdd_nominal, vmid, reference_hz;
  real band_period[1 << BAND_BITS];
  real tuning_linear, tuning_square, tuning_cubic, tuning_low, tuning_high;
  real pushing, filter_to_supply;
  real lock_fraction[3:6];
  real fall_pull_ratio[3:6];
  real lock_strength7;
  real detector_current[4];
  real detector_sign;
  real step_charge[4][4][2];
  real step_time[4][4][2];
  real c1, rz, r3, c3;

  // filter matrix; its eigenvalues are 0 and lambda
  real a11, a12, a21, a22, b1, b2, lambda;

  // state
  real now;
  real phase;
  real ring_frequency;
  real capacitor1, capacitor3;
  real current;
  real step_amplitude[4][4][2];
  logic [1:0] code_held;
  bit stepping, delivering;
  real reference_clock, reference_next;
  real divider_next;
  real half_next;
  logic reference_level, ring_level, divider_level, gate;
  logic running, reference_running;
  bit warned;
  bit ready = 0;
  real planned;
  real offset_after;

  function automatic real value_of(string name);
    if (!parameter_value.exists(name))
      $fatal(1, "ilcm_model: parameter %s is missing from the parameter file", name);
    return parameter_value[name];
  endfunction

  function automatic int words(string line);
    int count;
    bit in_word;
    count = 0;
    in_word = 0;
    for (int k = 0; k < line.len(); k++) begin
      if (line[k] == " " || line[k] == "\t" || line[k] == "\r") in_word = 0;
      else if (!in_word) begin
        in_word = 1;
        count++;
      end
    end
    return count;
  endfunction

  task automatic read_parameters();
    string path, line, name, equals;
    real number;
    int file, fields, count;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ilcm_model: no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ilcm_model: cannot open parameter file %s", path);
    count = 0;
    while ($fgets(line, file) > 0) begin
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %s %f", name, equals, number);
      if (fields != 3 || equals != "=" || words(line) != 3)
        $fatal(1, "ilcm_model: unreadable line in %s: '%s'", path, line);
      parameter_value[name] = number;
      count++;
    end
    $fclose(file);
    if (count == 0)
      $fatal(1, "ilcm_model: parameter file %s is empty", path);

    vdd_nominal = value_of("vdd");
    vmid = value_of("vmid");
    reference_hz = value_of("reference_hz");
    read_bands();
    tuning_linear = value_of("tuning_linear");
    tuning_square = value_of("tuning_square");
    tuning_cubic = value_of("tuning_cubic");
    tuning_low = value_of("tuning_low");
    tuning_high = value_of("tuning_high");
    pushing = value_of("pushing");
    filter_to_supply = value_of("filter_to_supply");
    for (int n = 3; n <= 6; n++) lock_fraction[n] = value_of($sformatf("lock_fraction_n%0d", n));
    for (int n = 3; n <= 6; n++) fall_pull_ratio[n] = value_of($sformatf("fall_pull_ratio_n%0d", n));
    lock_strength7 = value_of("lock_strength7");
    for (int code = 0; code < 4; code++) detector_current[code] = value_of($sformatf("detector_current%0d", code));
    detector_sign = value_of("detector_sign");
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (from != to) read_step(from, to);
    c1 = value_of("c1");
    rz = value_of("rz");
    r3 = value_of("r3");
    c3 = value_of("c3");

    assert (vdd_nominal > 1.0 && vdd_nominal < 2.5) else $fatal(1, "ilcm_model: vdd %g V", vdd_nominal);
    assert (vmid > 0.0 && vmid < vdd_nominal) else $fatal(1, "ilcm_model: vmid %g V", vmid);
    assert (reference_hz > 0.0) else $fatal(1, "ilcm_model: reference %g Hz", reference_hz);
    assert (tuning_low < vmid && vmid < tuning_high) else $fatal(1, "ilcm_model: tuning range %g to %g V", tuning_low, tuning_high);
    for (int n = 3; n <= 6; n++)
      assert (lock_fraction[n] > 0.0 && lock_fraction[n] < 0.2) else $fatal(1, "ilcm_model: lock range %g at N = %0d", lock_fraction[n], n);
    for (int n = 3; n <= 6; n++)
      assert (fall_pull_ratio[n] > 0.2 && fall_pull_ratio[n] < 5.0)
        else $fatal(1, "ilcm_model: falling-edge pull %g times the rising-edge one at N = %0d", fall_pull_ratio[n], n);
    assert (lock_strength7 >= 1.0) else $fatal(1, "ilcm_model: strength 7 gives %g of strength 4", lock_strength7);
    for (int code = 0; code < 4; code++)
      assert (detector_current[code] > 0.0) else $fatal(1, "ilcm_model: detector current %g A at code %0d", detector_current[code], code);
    assert (detector_sign == 1.0 || detector_sign == -1.0) else $fatal(1, "ilcm_model: detector sign %g", detector_sign);
    assert (c1 > 0.0 && rz >= 0.0 && r3 > 0.0 && c3 > 0.0) else $fatal(1, "ilcm_model: filter %g F %g ohm %g ohm %g F", c1, rz, r3, c3);
  endtask

  // transient of a detector code step, a fast and a slow part with a charge and a time constant each
  task automatic read_step(int from, int to);
    string name;
    for (int part = 0; part < 2; part++) begin
      name = part == 0 ? "fast" : "slow";
      step_charge[from][to][part] = value_of($sformatf("detector_step_%0d_%0d_charge_%s", from, to, name));
      step_time[from][to][part] = value_of($sformatf("detector_step_%0d_%0d_time_%s", from, to, name));
      assert (step_charge[from][to][part] > -1e-11 && step_charge[from][to][part] < 1e-11)
        else $fatal(1, "ilcm_model: %s charge %g C of the detector step from code %0d to %0d", name,
                    step_charge[from][to][part], from, to);
      assert (step_time[from][to][part] > 0.0 && step_time[from][to][part] < 1e-5)
        else $fatal(1, "ilcm_model: %s time %g s of the detector step from code %0d to %0d", name,
                    step_time[from][to][part], from, to);
    end
  endtask

  // the bank's period between measured bands is interpolated linearly in the code, as equal units
  // add capacitance linearly
  task automatic read_bands();
    int codes[$];
    int code;
    string name;
    foreach (parameter_value[key]) begin
      name = key;
      if (name.len() > 8 && name.substr(0, 7) == "bank_hz_") begin
        code = name.substr(8, name.len() - 1).atoi();
        assert (code >= 0 && code < (1 << BAND_BITS) && parameter_value[key] > 0.0)
          else $fatal(1, "ilcm_model: band entry %s = %g", name, parameter_value[key]);
        codes.push_back(code);
      end
    end
    codes.sort();
    if (codes.size() < 2 || codes[0] != 0 || codes[codes.size() - 1] != (1 << BAND_BITS) - 1)
      $fatal(1, "ilcm_model: the band table needs bank_hz_0 and bank_hz_%0d", (1 << BAND_BITS) - 1);
    for (int k = 1; k < codes.size(); k++) begin
      real low, high;
      low = 1.0 / value_of($sformatf("bank_hz_%0d", codes[k - 1]));
      high = 1.0 / value_of($sformatf("bank_hz_%0d", codes[k]));
      assert (high > low) else $fatal(1, "ilcm_model: band %0d is not slower than band %0d", codes[k], codes[k - 1]);
      for (int c = codes[k - 1]; c <= codes[k]; c++)
        band_period[c] = low + (high - low) * (c - codes[k - 1]) / (codes[k] - codes[k - 1]);
    end
  endtask

  function automatic int ratio_n();
    return int'(ratio) + 3;
  endfunction

  function automatic real control_voltage();
    return (filter_to_supply != 0.0 ? vdd_nominal + supply_step : 0.0) + capacitor3;
  endfunction

  // free-running ring: band table and fitted tuning curve, with supply pushing
  function automatic real free_running();
    real x, tuning;
    x = control_voltage() - supply_step;
    if (x < tuning_low || x > tuning_high) begin
      if (!warned) $display("ilcm_model: Vctrl %.3f V at %.1f ns lies outside the fitted range %.2f to %.2f V, held at its end",
                            control_voltage(), $realtime * 1e-6, tuning_low, tuning_high);
      warned = 1;
      x = x < tuning_low ? tuning_low : tuning_high;
    end
    x = x - vmid;
    tuning = 1.0 + x * (tuning_linear + x * (tuning_square + x * tuning_cubic));
    return tuning * (1.0 + pushing * supply_step) * (1.0 + drift) / band_period[band];
  endfunction

  // one-sided lock range, Hz
  function automatic real lock_range();
    real scale;
    if (!(en && inj_en) || strength == 0) return 0.0;
    scale = strength == 7 ? lock_strength7 : real'(strength) / 4.0;
    return lock_fraction[ratio_n()] * scale * ratio_n() * 2.0 * reference_hz;
  endfunction

  function automatic real wrap(real cycles);
    return cycles - $floor(cycles + 0.5);
  endfunction

  // detector and filter
  task automatic prepare_filter();
    real total;
    total = rz + r3;
    a11 = -1.0 / (total * c1);
    a12 = 1.0 / (total * c1);
    a21 = 1.0 / (total * c3);
    a22 = -1.0 / (total * c3);
    b1 = r3 / (total * c1);
    b2 = rz / (total * c3);
    lambda = a11 + a22;
  endtask

  task automatic integrate_filter(real span, real drive);
    real x, e, g, ax1, ax2, ab1, ab2;
    x = lambda * span;
    if (x > -1e-3) begin
      e = span * (1.0 + x / 2.0 + x * x / 6.0);
      g = span * span * (0.5 + x / 6.0 + x * x / 24.0);
    end else begin
      e = ($exp(x) - 1.0) / lambda;
      g = ($exp(x) - 1.0 - x) / (lambda * lambda);
    end
    ax1 = a11 * capacitor1 + a12 * capacitor3;
    ax2 = a21 * capacitor1 + a22 * capacitor3;
    ab1 = a11 * b1 + a12 * b2;
    ab2 = a21 * b1 + a22 * b2;
    capacitor1 += e * ax1 + (span * b1 + g * ab1) * drive;
    capacitor3 += e * ax2 + (span * b2 + g * ab2) * drive;
    capacitor1 = within_rails(capacitor1);
    capacitor3 = within_rails(capacitor3);
  endtask

  // the detector cannot drive its output past the rails
  function automatic real within_rails(real across);
    real low, high;
    low = filter_to_supply != 0.0 ? -(vdd_nominal + supply_step) : 0.0;
    high = filter_to_supply != 0.0 ? 0.0 : vdd_nominal + supply_step;
    return across < low ? low : across > high ? high : across;
  endfunction

  // detector code steps
  task automatic code_step(int from, int to);
    for (int part = 0; part < 2; part++)
      step_amplitude[from][to][part] += step_charge[from][to][part] / step_time[from][to][part];
    stepping = 1;
  endtask

  task automatic clear_steps();
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        for (int part = 0; part < 2; part++) step_amplitude[from][to][part] = 0.0;
    stepping = 0;
  endtask

  // mean transient current over the span, with every part decayed to its end
  function automatic real step_current(real span);
    real charge, decay;
    charge = 0.0;
    stepping = 0;
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        for (int part = 0; part < 2; part++)
          if (step_amplitude[from][to][part] != 0.0) begin
            decay = $exp(-span / step_time[from][to][part]);
            charge += step_amplitude[from][to][part] * step_time[from][to][part] * (1.0 - decay);
            step_amplitude[from][to][part] *= decay;
            if (step_amplitude[from][to][part] < 1e-14 && step_amplitude[from][to][part] > -1e-14)
              step_amplitude[from][to][part] = 0.0;
            else
              stepping = 1;
          end
    return charge / span;
  endfunction

  function automatic real detector();
    if (!(en && pd_en)) return 0.0;
    // with sign 1, xor high pulls vctrl down, which speeds the ring up
    return detector_sign * ((reference_level ^ divider_level) ? -detector_current[ipd_code] : detector_current[ipd_code]);
  endfunction

  task automatic hold_preset();
    if (en && preset) begin
      capacitor3 = vmid - (filter_to_supply != 0.0 ? vdd_nominal + supply_step : 0.0);
      capacitor1 = capacitor3;
    end
  endtask

  // state over the time since the last event, with the inputs of that interval
  task automatic advance(real moment);
    real span, drive, transient;
    span = moment - now;
    assert (span >= -1e-15) else $fatal(1, "ilcm_model: time ran backwards by %g s", -span);
    if (span <= 0.0) return;
    if (reference_running) reference_clock += span;
    if (running) phase += ring_frequency * span;
    drive = current;
    if (stepping) begin
      transient = step_current(span);
      if (delivering) drive += transient;
    end
    integrate_filter(span, drive);
    now = moment;
  endtask

  // injection: Adler's equation holds during each pulse, so a pulse turns the ring's phase theta
  // into 2 atan(tan(theta / 2) exp(-pull)) and never carries it past the centred point, where a
  // sine map with the same small-signal pull would overshoot at strength 7. Rising- and falling-edge
  // pulses pull differently on transistors, so the mean pull is split between them by the fitted
  // ratio. offset is taken halfway through the pulse; offset_after once the pulse has acted in full,
  // as the fit reads the transistors
  task automatic inject();
    real pull, tangent, ratio;
    ratio = fall_pull_ratio[ratio_n()];
    pull = PI * lock_range() / reference_hz * (reference_level ? 2.0 / (1.0 + ratio) : 2.0 * ratio / (1.0 + ratio));
    tangent = $tan(PI * wrap(phase));
    phase += ($atan(tangent * $exp(-0.5 * pull)) / PI) - wrap(phase);
    offset = -wrap(phase) / ring_frequency;
    phase += ($atan(tangent * $exp(-pull)) / PI) - wrap(phase);
    offset_after = -wrap(phase) / ring_frequency;
    assert (offset == offset) else $fatal(1, "ilcm_model: offset is not a number");
  endtask

  // divider: div_out rises n/2 ring periods after a rising-edge pulse when restarted there
  task automatic rising_pulse();
    real next_rise, distance;
    int n;
    n = ratio_n();
    next_rise = divider_level ? divider_next + n : divider_next;
    distance = next_rise - n / 2.0 - phase;
    distance = distance - 2.0 * n * $floor(distance / (2.0 * n) + 0.5);
    slip = (distance > 0.5 || distance < -0.5) && !div_sync;
    if (div_sync) begin
      divider_level = 1'b0;
      divider_next = $floor(phase + 0.5) + n / 2.0;
    end
  endtask

  task automatic fire();
    real free;
    int n;
    n = ratio_n();

    // reference edge and its pulse
    if (reference_running && reference_clock >= reference_next - DUE) begin
      reference_level = !reference_level;
      reference_next += 0.5 / reference_hz;
      if (running) begin
        if (lock_range() > 0.0) inject();
        else begin
          offset = -wrap(phase) / ring_frequency;
          offset_after = offset;
        end
        if (reference_level) rising_pulse();
      end
    end

    // ring and divider edges
    if (running) begin
      while (phase >= half_next - DUE * ring_frequency) begin
        ring_level = !ring_level;
        if (!ring_level) gate = clk_en;
        half_next += 0.5;
      end
      while (phase >= divider_next - DUE * ring_frequency) begin
        divider_level = !divider_level;
        divider_next += n;
      end
    end

    // inputs for the next interval
    reference_running = ref_run;
    hold_preset();
    running = en;
    if (!en) clear_steps();
    else if (ipd_code != code_held)
      code_step(int'(code_held), int'(ipd_code));
    code_held = ipd_code;
    // with pd_en low the output switch turns the mirror's output into its own input, so a code step
    // re-settles all the same and only its remainder after pd_en rises reaches ipd. The two fitted
    // exponentials return more slowly than the transistors, so the remainder here is pessimistic
    delivering = en && pd_en;
    free = en ? free_running() : 0.0;
    assert (!en || free > 0.0) else $fatal(1, "ilcm_model: free-running frequency %g Hz", free);
    ring_frequency = free;
    current = detector();
    ref_clk = reference_level;
    div_out = divider_level;
    clk_out = ring_level && gate;
    vctrl = control_voltage();
    frequency = free;
    assert (vctrl == vctrl && capacitor1 == capacitor1) else $fatal(1, "ilcm_model: filter state is not a number");
  endtask

  function automatic real next_event();
    real next;
    next = now + NEVER;
    if (reference_running) next = now + (reference_next - reference_clock);
    if (running) begin
      if (now + (half_next - phase) / ring_frequency < next) next = now + (half_next - phase) / ring_frequency;
      if (now + (divider_next - phase) / ring_frequency < next) next = now + (divider_next - phase) / ring_frequency;
    end
    return next;
  endfunction

  task automatic serve();
    advance($realtime * 1e-15);
    fire();
  endtask

  // whole femtoseconds, rounded up, so that nothing is woken before it is due
  function automatic real delay_to(real moment);
    real femtoseconds;
    femtoseconds = $ceil((moment - $realtime * 1e-15) * 1e15);
    return femtoseconds < 1.0 ? 1.0 : femtoseconds;
  endfunction

  // a waker for an input change that brings the next event forward of the main loop's wake; a
  // spare wake does no harm, because an event fires only when the state says that it is due
  task automatic catch_up();
    real target;
    target = next_event();
    while (target < planned - 1e-13) begin
      #(delay_to(target));
      serve();
      target = next_event();
    end
  endtask

  initial begin
    real target;
    read_parameters();
    prepare_filter();
    now = 0.0;
    phase = 0.25;
    half_next = 0.5;
    divider_next = 2.0;
    capacitor3 = vmid - (filter_to_supply != 0.0 ? vdd_nominal : 0.0);
    capacitor1 = capacitor3;
    reference_clock = 0.0;
    reference_next = 0.5 / reference_hz;
    reference_level = 0;
    ring_level = 0;
    divider_level = 0;
    gate = 0;
    warned = 0;
    ref_clk = 0;
    div_out = 0;
    slip = 0;
    clk_out = 0;
    offset = 0.0;
    offset_after = 0.0;
    running = 0;
    reference_running = 0;
    clear_steps();
    delivering = 0;
    code_held = ipd_code;
    fire();
    ready = 1;
    forever begin
      // the main loop wakes a little early and then again exactly, so that an input change during
      // the wait is accounted for without a fork, unless it falls in that last stretch
      target = next_event();
      planned = target - now > 2.0 * MARGIN ? target - MARGIN : target;
      #(delay_to(planned));
      serve();
    end
  end

  // forking costs far more than a delay, so the main loop sleeps on a plain delay and an input
  // change is served here, at its own time
  always @(en or band or strength or inj_en or ratio or ipd_code or pd_en or preset or div_sync or clk_en
           or drift or ref_run or supply_step) begin
    if (ready) begin
      serve();
      if (next_event() < planned - 0.5e-15)
        fork
          catch_up();
        join_none
    end
  end

endmodule
