`timescale 1ns / 1fs

module tdc_ctrl_tb;

  localparam real PERIOD       = 6.4;    // ns
  localparam real WINDOW       = 51.2;   // ns, eight reference cycles
  localparam real BAND_WINDOW  = 12.8;   // ns, two reference cycles
  localparam real PUMP         = 16e-6;  // A
  localparam real SPAN         = 0.25;   // V either side of the preset covered by the LSB table
  localparam int  TARGET       = 64;
  localparam int  STAY_CYCLES  = 122;    // cold lock in the strongest band
  localparam int  MOVE_CYCLES  = 126;    // cold lock after one or two band changes
  localparam int  CHECK_CYCLES = 14;     // a failed warm-resume check ahead of the cold lock
  localparam int  WARM_CYCLES  = 17;
  localparam int  LOCK_LIMIT   = 126;
  localparam int  MAX_WINDOWS  = 32;
  localparam int  MAX_PULSES   = 32;

  // DEVICE UNDER TEST AND MODEL
  logic        ref_clk, en, cal, start, stop;
  logic        rst, done, ck0;
  logic [4:0]  cnt;
  logic [7:0]  lat;
  logic        aen, pre, iso, cpen, up, dn, half, mode, cstart, cstop, ready, ovf;
  logic [1:0]  band;
  logic [7:0]  code;
  logic [21:0] outputs;

  logic        ring_rst, ring_done, ring_ck0;
  logic [4:0]  ring_cnt;
  logic [7:0]  ring_lat;

  tdc_ctrl dut (
    .ref_clk, .en, .cal, .rst, .done, .ck0, .cnt, .lat,
    .aen, .pre, .iso, .cpen, .up, .dn, .half, .mode, .cstart, .cstop, .ready, .band, .ovf, .code
  );

  tdc_model model (
    .aen, .pre, .iso, .cpen, .up, .dn, .half, .mode, .cstart, .cstop, .start, .stop, .band,
    .rst(ring_rst), .done(ring_done), .ck0(ring_ck0), .cnt(ring_cnt), .lat(ring_lat)
  );

  assign outputs = {aen, pre, iso, cpen, up, dn, half, mode, cstart, cstop, ready, band, ovf, code};

  // Direct drive of the DUT inputs for the encoder cases.
  logic       manual, rst_drive, done_drive, ck0_drive;
  logic [4:0] cnt_drive;
  logic [7:0] lat_drive;

  assign rst  = manual ? rst_drive : ring_rst;
  assign done = manual ? done_drive : ring_done;
  assign ck0  = manual ? ck0_drive : ring_ck0;
  assign cnt  = manual ? cnt_drive : ring_cnt;
  assign lat  = manual ? lat_drive : ring_lat;

  // REFERENCE CLOCK
  real duty;

  // verilator lint_off ZERODLY
  initial begin
    duty    = 0.5;
    ref_clk = 1'b0;
    forever begin
      #(PERIOD * (1.0 - duty)) ref_clk = 1'b1;
      #(PERIOD * duty)         ref_clk = 1'b0;
    end
  end
  // verilator lint_on ZERODLY

  // CHECKS
  int passed, failed;

  initial begin
    passed = 0;
    failed = 0;
  end

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Ideal latch pattern, the run of four ones ending at bit pos.
  function automatic logic [7:0] pattern(input int pos);
    logic [7:0] bits;
    bits = 8'd0;
    for (int j = 0; j < 4; j++) bits[(pos - j + 8) % 8] = 1'b1;
    return bits;
  endfunction

  function automatic int expected_code(input int count, input int pos, input bit tap);
    int value;
    value = 8 * count + pos;
    if (!tap && pos <= 3) value += 8;
    if (value > 255) return 255;
    return value;
  endfunction

  // BANDS
  // The bench's rings run the middle and weakest bands 1.5 and 2.2 times slower than the strongest.
  real        scale [3];
  logic [1:0] codes [3];

  initial begin
    scale = '{1.0, 1.5, 2.2};
    codes = '{2'b00, 2'b01, 2'b11};
  end

  function automatic int band_limit(input int move);
    return move == 1 ? int'(dut.BAND_LIMIT_1) : int'(dut.BAND_LIMIT_2);
  endfunction

  // The logic reads {ext, cnt}: the true count up to 127, and 96 or more above it.
  function automatic int reading(input int count);
    return count <= 127 ? count : 96 + count % 32;
  endfunction

  // LSB at which a two-cycle band window gives this count.
  function automatic real lsb_for_band_count(input int count);
    return BAND_WINDOW * 1000.0 / 8.0 / (count + 0.5);
  endfunction

  // LSB at which a measurement window gives this count.
  function automatic real lsb_for_count(input int count);
    return WINDOW * 1000.0 / 8.0 / (count + 0.5);
  endfunction

  // RING SETTINGS
  // Every band follows one straight LSB line times its scale, flat beyond SPAN either side of the chosen
  // band's preset, and one pump current is scaled up or down. The chosen band's preset gives lsb_preset.
  // The strongest band's preset lies where the band windows lead to the chosen band: its own count for
  // the strongest band, three above the first limit for the middle band, and a middle-band count four
  // above the second limit for the weakest.
  real slope;  // ps/mV in the chosen band

  task automatic set_ring(input int chosen, input real lsb_preset, input real ps_per_mv, input real preset_v,
                          input real up_scale, input real down_scale);
    real line_preset, line_slope, first;
    model.ideal();
    slope       = ps_per_mv;
    line_preset = lsb_preset / scale[chosen];
    line_slope  = ps_per_mv * 1e3 / scale[chosen];  // ps/V
    for (int b = 0; b < 3; b++) begin
      model.lsb_points[b]   = 2;
      model.lsb_vhold[b][0] = preset_v - SPAN;
      model.lsb_ps[b][0]    = scale[b] * (line_preset - line_slope * SPAN);
      model.lsb_vhold[b][1] = preset_v + SPAN;
      model.lsb_ps[b][1]    = scale[b] * (line_preset + line_slope * SPAN);
      model.preset_v[b]     = preset_v;
    end
    case (chosen)
      0:       first = lsb_preset;
      1:       first = lsb_for_band_count(band_limit(1) + 3);
      default: first = lsb_for_band_count(band_limit(2) + 4) / scale[1];
    endcase
    model.preset_v[0]  = preset_v + (first - line_preset) / line_slope;
    model.pump_up[0]   = PUMP * up_scale;
    model.pump_down[0] = PUMP * down_scale;
  endtask

  task automatic hold_at(input real v);
    model.vhold      = v;
    model.vhold_time = $realtime;
  endtask

  function automatic real lsb_now();
    return model.lsb_at(model.band_of(band), model.vhold);
  endfunction

  function automatic real vhold_for(input int b, input real lsb);
    if (b < 0 || b > 2) $fatal(1, "no band %0d", b);
    return model.lsb_vhold[b][0] + (lsb - model.lsb_ps[b][0]) * (model.lsb_vhold[b][1] - model.lsb_vhold[b][0])
           / (model.lsb_ps[b][1] - model.lsb_ps[b][0]);
  endfunction

  // MEASUREMENT WINDOWS
  // Each window keeps its length, its band, the model's LSB at the release, the model's count once the
  // ring froze and the logic's reading of that count in the middle of the read cycle.
  int         windows, last_count;
  real        window_start  [MAX_WINDOWS];
  real        window_length [MAX_WINDOWS];
  logic [1:0] window_band   [MAX_WINDOWS];
  real        window_lsb    [MAX_WINDOWS];
  int         window_count  [MAX_WINDOWS];
  int         read_count    [MAX_WINDOWS];

  initial forever begin
    @(posedge cstart);
    if (windows < MAX_WINDOWS) window_start[windows] = $realtime;
    windows++;
    #0.001;
    if (windows <= MAX_WINDOWS) begin
      window_band[windows-1] = band;
      window_lsb[windows-1]  = model.period * 1e3 / 8.0;
    end
  end

  initial forever begin
    @(posedge cstop);
    if (windows >= 1 && windows <= MAX_WINDOWS) window_length[windows-1] = $realtime - window_start[windows-1];
  end

  initial forever begin
    @(posedge ring_done);
    if (cstop === 1'b1 && windows >= 1) begin
      last_count = model.count;
      if (windows <= MAX_WINDOWS) window_count[windows-1] = last_count;
    end
  end

  initial forever begin
    @(negedge ref_clk);
    if (dut.state == dut.READ && windows >= 1 && windows <= MAX_WINDOWS) read_count[windows-1] = int'(dut.count);
  end

  // BAND LINES
  // With en high the band may change only while the ring is halted or in reset, never to 2'b10, and at
  // least one reference cycle before the next release.
  real band_time;

  initial begin
    band_time = -1000.0;
    forever begin
      @(band);
      if (en === 1'b1)
        check(!model.running && !(cstart === 1'b1 && cstop !== 1'b1) && band !== 2'b10,
              $sformatf("band lines change to %b with cstart %b cstop %b, ring running %0d", band, cstart, cstop,
                        model.running));
      band_time = $realtime;
    end
  end

  initial forever begin
    @(posedge cstart);
    if ($realtime - band_time < PERIOD - 0.001)
      check(1'b0, $sformatf("release %0.3f ns after the band lines changed", $realtime - band_time));
  end

  // PUMP PULSES
  // Each pulse keeps its width, half flag, the count that chose it, and the share of full current that
  // vhold took; the model takes its step on the falling edge, so vhold is read just after it.
  real pulse_width [MAX_PULSES];
  int  pulse_dir   [MAX_PULSES];
  bit  pulse_half  [MAX_PULSES];
  int  pulse_count [MAX_PULSES];
  real pulse_share [MAX_PULSES];
  int  pulses;
  int  open_pulses;  // pulses while the pump is off or disconnected

  task automatic watch_pulse(input int dir);
    real t_rise, v_rise, current, width;
    bit  connected, halved;
    int  count;
    t_rise    = $realtime;
    count     = last_count;
    v_rise    = model.vhold;
    current   = model.pump_at(v_rise, dir);
    connected = cpen && iso && aen;
    halved    = half;
    if (dir > 0) @(negedge up);
    else         @(negedge dn);
    width = $realtime - t_rise;
    #0.001;
    if (!connected) open_pulses++;
    else begin
      if (pulses < MAX_PULSES) begin
        pulse_width[pulses] = width;
        pulse_dir[pulses]   = dir;
        pulse_half[pulses]  = halved;
        pulse_count[pulses] = count;
        pulse_share[pulses] = (model.vhold - v_rise) * model.cap / (dir * current * width * 1e-9);
      end
      pulses++;
    end
  endtask

  initial forever begin
    @(posedge up);
    watch_pulse(1);
  end

  initial forever begin
    @(posedge dn);
    watch_pulse(-1);
  end

  // PRESETS
  int         presets;
  real        preset_width [4];
  logic [1:0] preset_band  [4];

  initial forever begin : preset
    real t_rise;
    @(posedge pre);
    t_rise = $realtime;
    @(negedge pre);
    if (presets < 4) begin
      preset_width[presets] = $realtime - t_rise;
      preset_band[presets]  = band;
    end
    presets++;
  end

  // UNKNOWN OUTPUTS
  int unknown;

  initial begin
    unknown = 0;
    forever begin
      @(ref_clk or outputs);
      if (en === 1'b1 && ^outputs === 1'bx) unknown++;
    end
  end

  // SEQUENCES
  real slots [9];  // pulse widths in reference cycles
  int  warm_counts [8];
  int  band_counts [13];
  real intervals [6];
  real preset_levels [3];
  real start_levels [4];
  real up_scales [4];
  real down_scales [4];
  real lsb, v_held;
  int  cycles, expected, downs, cases, chosen, worst_lock;
  bit  decayed;

  task automatic power_down();
    en = 1'b0;
    #20.0;
    check(outputs === 22'd0, $sformatf("every output is 0 with en low: %b", outputs));
  endtask

  task automatic clear_logs();
    pulses      = 0;
    open_pulses = 0;
    windows     = 0;
    last_count  = -1;
    presets     = 0;
  endtask

  // En rises 1.3 ns after a rising edge of ref_clk. Cycles count from the first edge after it to ready.
  task automatic power_up(input bit cold, output int elapsed);
    real t_first;
    clear_logs();
    cal = cold;
    @(posedge ref_clk);
    #1.3 en = 1'b1;
    @(posedge ref_clk);
    t_first = $realtime;
    elapsed = -1;
    for (int k = 0; k < 400 && elapsed < 0; k++) begin
      @(posedge ref_clk);
      #0.01;
      if (ready) elapsed = int'($floor(($realtime - t_first) / PERIOD + 0.5));
    end
  endtask

  // The largest step that the last pulse can take at the locked vhold, in ps.
  function automatic real final_step_ps();
    real local_slope, current;
    int  b;
    b           = model.band_of(band);
    local_slope = (model.lsb_at(b, model.vhold + 1e-3) - model.lsb_at(b, model.vhold - 1e-3)) / 2e-3;
    current     = model.pump_at(model.vhold, 1);
    if (model.pump_at(model.vhold, -1) > current) current = model.pump_at(model.vhold, -1);
    return local_slope * model.half_ratio * current * PERIOD * duty * 1e-9 / model.cap;
  endfunction

  task automatic check_open(input string name);
    check(aen && !mode && !iso && !cpen && !pre && !half && !up && !dn,
          $sformatf("%s: loop open at ready", name));
    check(code == 8'd0 && !ovf, $sformatf("%s: no code before the first conversion", name));
  endtask

  // The band windows of a cold calibration, from window first on: the strongest band always, the middle
  // band after a count above the first limit, and the weakest band taken without a window after a
  // middle-band count above the second.
  task automatic check_choice(input string name, input int first, input int chosen_band);
    int moves;
    moves = chosen_band == 0 ? 1 : 2;
    check(windows >= first + moves, $sformatf("%s: %0d windows", name, windows));
    for (int i = 0; i < moves && first + i < windows; i++) begin
      check(magnitude(window_length[first+i] - BAND_WINDOW) < 0.001 && window_band[first+i] === codes[i],
            $sformatf("%s: band window %0d lasts %0.3f ns in band %b", name, i, window_length[first+i],
                      window_band[first+i]));
      check(read_count[first+i] == reading(window_count[first+i]),
            $sformatf("%s: band window %0d counts %0d, read as %0d", name, i, window_count[first+i],
                      read_count[first+i]));
      check((window_count[first+i] > band_limit(i + 1)) == (chosen_band > i),
            $sformatf("%s: band window %0d counts %0d against limit %0d, band %0d chosen", name, i,
                      window_count[first+i], band_limit(i + 1), chosen_band));
    end
    check(presets >= 2 && magnitude(preset_width[0] - 8.0 * PERIOD) < 0.001
          && magnitude(preset_width[1] - 6.0 * PERIOD) < 0.001 && preset_band[0] === 2'b00
          && preset_band[1] === codes[chosen_band],
          $sformatf("%s: %0d presets, %0.3f ns in band %b and %0.3f ns in band %b", name, presets, preset_width[0],
                    preset_band[0], preset_width[1], preset_band[1]));
  endtask

  // A cold calibration, after a failed warm-resume check where resumed is set.
  task automatic check_search(input string name, input int elapsed, input int chosen_band, input bit resumed);
    int first, search, expected_cycles;
    first           = resumed ? 1 : 0;
    search          = first + (chosen_band == 0 ? 1 : 2);
    expected_cycles = (chosen_band == 0 ? STAY_CYCLES : MOVE_CYCLES) + (resumed ? CHECK_CYCLES : 0);
    check(elapsed == expected_cycles, $sformatf("%s: ready after %0d cycles", name, elapsed));
    if (!resumed && elapsed > worst_lock) worst_lock = elapsed;
    check(band === codes[chosen_band] && dut.band_q === codes[chosen_band],
          $sformatf("%s: band %b at ready, expected %b", name, band, codes[chosen_band]));
    check_choice(name, first, chosen_band);
    check(windows == search + 9, $sformatf("%s: %0d windows", name, windows));
    for (int i = search; i < windows && i < MAX_WINDOWS; i++)
      check(magnitude(window_length[i] - WINDOW) < 0.001 && window_band[i] === codes[chosen_band],
            $sformatf("%s: window %0d lasts %0.3f ns in band %b", name, i, window_length[i], window_band[i]));
    check(magnitude(window_lsb[search] - model.lsb_at(chosen_band, model.preset_v[chosen_band])) < 0.1,
          $sformatf("%s: search starts at %0.3f ps, the band's preset gives %0.3f ps", name, window_lsb[search],
                    model.lsb_at(chosen_band, model.preset_v[chosen_band])));
    check(magnitude(lsb_now() - 100.0) <= 1.001 * final_step_ps(),
          $sformatf("%s: LSB %0.3f ps, final step %0.3f ps", name, lsb_now(), final_step_ps()));
    check(pulses == 9 && open_pulses == 0,
          $sformatf("%s: %0d pulses, %0d with the pump open", name, pulses, open_pulses));
    for (int i = 0; i < 9 && i < pulses; i++) begin
      check(magnitude(pulse_width[i] - slots[i] * PERIOD) < 0.001 && pulse_half[i] == (i >= 7),
            $sformatf("%s: pulse %0d is %0.3f ns, half %0d", name, i, pulse_width[i], pulse_half[i]));
      check(magnitude(pulse_share[i] - (i >= 7 ? model.half_ratio : 1.0)) < 1e-6,
            $sformatf("%s: pulse %0d takes %0.4f of the full current", name, i, pulse_share[i]));
      check(pulse_count[i] == window_count[search + i] && pulse_dir[i] == (pulse_count[i] >= TARGET ? 1 : -1),
            $sformatf("%s: pulse %0d goes %0d after count %0d", name, i, pulse_dir[i], pulse_count[i]));
    end
    check_open(name);
  endtask

  // Waits for the next release of the ring, then a little more.
  task automatic into_window(input real after);
    for (int k = 0; k < 400 && cstart !== 1'b1; k++) #(PERIOD / 4.0);
    // verilator lint_off ZERODLY
    #(after);
    // verilator lint_on ZERODLY
  endtask

  // One conversion through the external start and stop, both held hold ns after stop.
  task automatic convert(input real interval, input real hold);
    #7.0 start = 1'b1;
    // verilator lint_off ZERODLY
    #(interval) stop = 1'b1;
    #(hold);
    // verilator lint_on ZERODLY
    decayed = $isunknown(ring_cnt);
    start   = 1'b0;
    stop    = 1'b0;
    #5.0;
  endtask

  function automatic int code_for(input real interval);
    return int'($floor(interval * 1000.0 / lsb_now() + model.offset_ext));
  endfunction

  // One capture with the DUT inputs driven directly, then the counter is cleared again.
  task automatic strobe(input logic [4:0] count, input logic [7:0] bits, input bit tap);
    rst_drive = 1'b0;
    cnt_drive = count;
    lat_drive = bits;
    ck0_drive = tap;
    #1.0 done_drive = 1'b1;
    #1.0 cnt_drive = 'x;
    #2.0 done_drive = 1'b0;
    rst_drive = 1'b1;
    #0.05 cnt_drive = 5'd0;
    #1.0;
  endtask

  initial begin
    en         = 1'bx;
    cal        = 1'b1;
    start      = 1'b0;
    stop       = 1'b0;
    manual     = 1'b0;
    rst_drive  = 1'b1;
    done_drive = 1'b0;
    ck0_drive  = 1'b1;
    cnt_drive  = 5'd0;
    lat_drive  = 8'b1110_0001;
    decayed    = 1'b0;
    slope      = 0.0;
    worst_lock = 0;
    slots         = '{8.0, 4.0, 2.0, 2.0, 1.0, 0.5, 0.5, 0.5, 0.5};
    warm_counts   = '{60, 61, 62, 63, 64, 65, 66, 70};
    band_counts   = '{8, 16, 18, 19, 20, 27, 28, 31, 32, 64, 96, 127, 128};
    intervals     = '{0.35, 0.77, 3.14, 10.05, 12.81, 25.15};
    preset_levels = '{0.45, 0.60, 0.75};
    start_levels  = '{0.0, 1.2, 0.3, -1.0};
    up_scales     = '{1.1, 1.0, 1.05, 0.95};
    down_scales   = '{1.0, 1.1, 0.95, 1.05};
    clear_logs();
    #1.0;
    power_down();

    // COLD LOCK ON THE MODEL'S DEFAULTS
    model.ideal();
    slope = (model.lsb_ps[0][1] - model.lsb_ps[0][0]) / (model.lsb_vhold[0][1] - model.lsb_vhold[0][0]) * 1e-3;
    power_up(1'b1, cycles);
    check_search("cold lock on the ideal ring", cycles, 0, 1'b0);
    power_down();

    // COLD LOCK OVER BAND, SLOPE, PRESET AND PUMP MISMATCH
    // The cases take the three bands in turn. Up and down differ by 10 % of the nominal current, either
    // with one of them 10 % strong or split 5 % either side. The run starts from a held voltage away from
    // the preset, or from the previous lock where the start level is negative. The strongest band keeps
    // only presets slow enough for its limit, so its faster cases run in the middle band.
    cases = 0;
    for (int g = 0; g < 2; g++)
      for (int m = 0; m < 4; m++)
        for (int preset_lsb = 80; preset_lsb <= 120; preset_lsb += 5) begin
          chosen = cases % 3;
          if (chosen == 0 && lsb_for_band_count(band_limit(1)) > preset_lsb) chosen = 1;
          set_ring(chosen, real'(preset_lsb), g == 0 ? 0.15 : 0.30, preset_levels[cases % 3], up_scales[m],
                   down_scales[m]);
          if (start_levels[cases % 4] >= 0.0) hold_at(start_levels[cases % 4]);
          power_up(1'b1, cycles);
          check_search($sformatf("cold lock in band %0d from %0d ps at %0.2f V, %0.2f ps/mV, up %0.2f down %0.2f",
                                 chosen, preset_lsb, model.preset_v[chosen], slope, up_scales[m], down_scales[m]),
                       cycles, chosen, 1'b0);
          power_down();
          cases++;
        end

    // The half-cycle pulses follow the duty cycle of ref_clk.
    for (int d = 0; d < 2; d++) begin
      duty = d == 0 ? 0.45 : 0.55;
      set_ring(d + 1, 115.0, 0.30, 0.6, 1.1, 1.0);
      slots[5] = duty;
      slots[6] = duty;
      slots[7] = duty;
      slots[8] = duty;
      power_up(1'b1, cycles);
      check_search($sformatf("cold lock at duty %0.2f", duty), cycles, d + 1, 1'b0);
      power_down();
    end
    duty = 0.5;
    slots[5] = 0.5;
    slots[6] = 0.5;
    slots[7] = 0.5;
    slots[8] = 0.5;

    // BAND CHOICE FROM FAST COUNTS
    // The strongest band's count runs up to eight times the target of 16, and the middle band's is
    // two thirds of it. The run stops at the second preset, once the band is chosen.
    model.ideal();
    foreach (band_counts[i]) begin
      for (int b = 0; b < 3; b++) begin
        model.lsb_points[b] = 1;
        model.lsb_ps[b][0]  = scale[b] * lsb_for_band_count(band_counts[i]);
      end
      power_up(1'b1, cycles);
      expected = band_counts[i] > band_limit(1) ? 1 : 0;
      if (expected == 1 && windows >= 2 && window_count[1] > band_limit(2)) expected = 2;
      check(windows >= 1 && window_count[0] == band_counts[i],
            $sformatf("strongest band at count %0d counts %0d", band_counts[i], window_count[0]));
      check_choice($sformatf("band choice from count %0d", band_counts[i]), 0, expected);
      check(band_counts[i] < 128 || read_count[0] >= 96,
            $sformatf("count %0d above the extension's range reads %0d", band_counts[i], read_count[0]));
      power_down();
    end

    // WARM RESUME IN EACH BAND
    // A cold lock writes the band, which en low must keep while the band lines show the strongest band.
    for (int b = 0; b < 3; b++) begin
      set_ring(b, 100.0, 0.20, 0.6, 1.0, 1.0);
      power_up(1'b1, cycles);
      check_search($sformatf("cold lock in band %0d before the warm resumes", b), cycles, b, 1'b0);
      foreach (warm_counts[i]) begin
        power_down();
        check(dut.band_q === codes[b], $sformatf("band %b kept through power-down", dut.band_q));
        lsb = lsb_for_count(warm_counts[i]);
        hold_at(vhold_for(b, lsb));
        v_held = model.vhold;
        power_up(1'b0, cycles);
        check(windows >= 1 && window_count[0] == warm_counts[i] && window_band[0] === codes[b],
              $sformatf("warm resume in band %0d at count %0d measures %0d in band %b", b, warm_counts[i],
                        window_count[0], window_band[0]));
        if (warm_counts[i] >= 62 && warm_counts[i] <= 65) begin
          check(cycles == WARM_CYCLES && windows == 1,
                $sformatf("warm resume in band %0d at count %0d: ready after %0d cycles, %0d windows", b,
                          warm_counts[i], cycles, windows));
          check(pulses == 0 && open_pulses == 0 && presets == 0,
                $sformatf("warm resume in band %0d at count %0d: %0d pulses, %0d open, %0d presets", b,
                          warm_counts[i], pulses, open_pulses, presets));
          check(model.vhold == v_held && band === codes[b],
                $sformatf("warm resume in band %0d at count %0d keeps vhold and the band", b, warm_counts[i]));
          check_open($sformatf("warm resume in band %0d at count %0d", b, warm_counts[i]));
        end else begin
          check_search($sformatf("warm resume in band %0d at count %0d", b, warm_counts[i]), cycles, b, 1'b1);
        end
      end
      power_down();
    end

    // RESUME FROM A BAND NO CALIBRATION WROTE
    // An unknown register, as at first power-up, and the code 2'b10 both go straight to a cold lock.
    set_ring(1, 100.0, 0.20, 0.6, 1.0, 1.0);
    for (int u = 0; u < 2; u++) begin
      dut.band_q = u == 0 ? 2'bxx : 2'b10;
      power_up(1'b0, cycles);
      check_search($sformatf("resume from band register %s", u == 0 ? "xx" : "10"), cycles, 1, 1'b0);
      power_down();
    end

    // EN DROPPED DURING THE BAND CHOICE
    // Dropped in the middle band's window, the written middle band is kept, and the warm resume measures
    // in it, fails and recalibrates. Dropped in the strongest band's window, a cold lock follows.
    set_ring(2, 100.0, 0.20, 0.6, 1.0, 1.0);
    for (int w = 1; w >= 0; w--) begin
      clear_logs();
      cal = 1'b1;
      @(posedge ref_clk);
      #1.3 en = 1'b1;
      for (int k = 0; k <= w; k++) begin
        into_window(3.0);
        if (k < w) @(negedge cstart);
      end
      check(cstart === 1'b1 && band === codes[w] && windows == w + 1,
            $sformatf("band window %0d runs in band %b", w, band));
      en = 1'b0;
      #0.01 check(band === 2'b00 && !aen && !pre && !cstart && !up && !dn && !cpen && !iso,
                  $sformatf("en low in band window %0d shows the strongest band at once: %b", w, outputs));
      check(dut.band_q === codes[w], $sformatf("band %b kept after en dropped in band window %0d", dut.band_q, w));
      v_held = model.vhold;
      #100.0;
      check(pulses == 0 && model.vhold == v_held, $sformatf("vhold held after en dropped in band window %0d", w));
      power_up(w == 0, cycles);
      if (w == 1)
        check(windows >= 1 && window_band[0] === 2'b01 && (window_count[0] < 62 || window_count[0] > 65),
              $sformatf("resume after en dropped in the middle band measures %0d in band %b", window_count[0],
                        window_band[0]));
      check_search($sformatf("lock after en dropped in band window %0d", w), cycles, 2, w == 1);
      power_down();
    end

    // EN DROPPED MID-SEARCH
    // The first pulse goes up from 85 ps and is cut 26.6 ns in, which leaves the ring at count 70.
    set_ring(0, 85.0, 0.15, 0.6, 1.0, 1.0);
    clear_logs();
    cal = 1'b1;
    @(posedge ref_clk);
    #1.3 en = 1'b1;
    for (int k = 0; k < 400 && up !== 1'b1; k++) begin
      @(posedge ref_clk);
      #0.01;
    end
    check(up === 1'b1, "the first pulse of the search starts");
    repeat (4) @(posedge ref_clk);
    #1.0 en = 1'b0;
    #0.01 check(!up && !dn && !aen && !cpen && !iso, "en low stops the pump at once");
    #0.01 check(pulses == 1 && pulse_dir[0] == 1 && magnitude(pulse_width[0] - (4.0 * PERIOD + 1.0)) < 0.001
                && magnitude(pulse_share[0] - 1.0) < 1e-6,
                $sformatf("%0d pulse, the first cut after %0.3f ns", pulses, pulse_width[0]));
    v_held = model.vhold;
    #100.0;
    check(pulses == 1 && model.vhold == v_held, $sformatf("vhold held after en dropped: %0d pulses", pulses));
    power_up(1'b0, cycles);
    check(windows >= 1 && (window_count[0] < 62 || window_count[0] > 65),
          $sformatf("resume after en dropped measures %0d", window_count[0]));
    check_search("resume after en dropped mid-search", cycles, 0, 1'b1);

    // EXTENSION HELD THROUGH RST
    // Every clear of a count of 48 to 63 drops cnt[4], which must not reach the extension.
    for (int count = 48; count <= 63; count++) begin
      convert((count + 0.5) * 8.0 * lsb_now() / 1000.0, 3.0);
      check(dut.ext_cap == 2'd1 && dut.cnt_cap == 5'(count - 32) && ovf && code == 8'd255,
            $sformatf("conversion of count %0d reads ext %0d cnt %0d ovf %0d", count, dut.ext_cap, dut.cnt_cap, ovf));
    end
    convert(1.55, 3.0);
    expected = code_for(1.55);
    check(!ovf && code == 8'(expected),
          $sformatf("short conversion after long ones: code %0d, expected %0d, ovf %0d", code, expected, ovf));
    power_down();

    // A search held at count 58 must pulse down at every step.
    model.ideal();
    model.lsb_points[0] = 1;
    model.lsb_ps[0][0]  = lsb_for_count(58);
    power_up(1'b1, cycles);
    downs = 0;
    for (int i = 0; i < pulses && i < MAX_PULSES; i++) if (pulse_dir[i] < 0) downs++;
    check(pulses == 9 && downs == 9, $sformatf("search at count 58: %0d of %0d pulses down", downs, pulses));
    power_down();

    // CONVERSIONS THROUGH THE GATE
    // Start and stop stay high 20 ns after stop, so the halted count decays before the clear.
    set_ring(0, 100.0, 0.20, 0.6, 1.0, 1.0);
    power_up(1'b1, cycles);
    power_down();
    hold_at(vhold_for(0, lsb_for_count(64)));
    power_up(1'b0, cycles);
    check(cycles == WARM_CYCLES, $sformatf("warm resume before conversions: %0d cycles", cycles));
    foreach (intervals[i]) begin
      convert(intervals[i], 20.0);
      expected = code_for(intervals[i]);
      check(decayed, $sformatf("%0.2f ns: count decayed before the clear", intervals[i]));
      check(code == 8'(expected) && !ovf && !$isunknown(code),
            $sformatf("%0.2f ns converts to %0d after cnt decayed: %0d", intervals[i], expected, code));
    end
    convert(26.0, 3.0);
    check(ovf && code == 8'd255, $sformatf("26.0 ns sets ovf: code %0d ovf %0d", code, ovf));
    convert(3.14, 3.0);
    expected = code_for(3.14);
    check(!ovf && code == 8'(expected), $sformatf("3.14 ns after ovf: code %0d, expected %0d", code, expected));

    // ENCODER AND CK0 CORRECTION
    manual = 1'b1;
    for (int pos = 0; pos < 8; pos++)
      for (int tap = 0; tap < 2; tap++) begin
        strobe(5'd5, pattern(pos), tap[0]);
        expected = expected_code(5, pos, tap[0]);
        check(code == 8'(expected) && !ovf,
              $sformatf("position %0d ck0 %0d: code %0d, expected %0d", pos, tap, code, expected));
      end
    strobe(5'd0, pattern(7), 1'b1);
    check(code == 8'd7 && !ovf, $sformatf("count 0 position 7 ck0 high takes no correction, 7: %0d", code));
    strobe(5'd0, pattern(0), 1'b0);
    check(code == 8'd8 && !ovf, $sformatf("count 0 position 0 ck0 low gives 8: %0d", code));
    strobe(5'd31, pattern(7), 1'b0);
    check(code == 8'd255 && !ovf, $sformatf("full scale 255 without ovf: %0d %0d", code, ovf));
    strobe(5'd31, pattern(0), 1'b0);
    check(code == 8'd255 && ovf, $sformatf("corrected 256 sets ovf: %0d %0d", code, ovf));
    strobe(5'd31, pattern(1), 1'b1);
    check(code == 8'd249 && !ovf, $sformatf("count 31 position 1: %0d", code));

    // Bubbles take the nearest ideal pattern, the lowest position on a tie.
    strobe(5'd2, 8'b0000_1101, 1'b1);
    check(code == 8'd19, $sformatf("bubble 00001101 reads position 3: %0d", code));
    strobe(5'd2, 8'b0001_1111, 1'b1);
    check(code == 8'd19, $sformatf("five ones 00011111 tie positions 3 and 4 and read 3: %0d", code));
    strobe(5'd2, 8'b0011_0011, 1'b1);
    check(code == 8'd16, $sformatf("two runs 00110011 read position 0: %0d", code));
    strobe(5'd2, 8'b0000_0000, 1'b1);
    check(code == 8'd16, $sformatf("no ones read position 0: %0d", code));
    strobe(5'd2, 8'b1011_1000, 1'b0);
    check(code == 8'd21, $sformatf("bubble 10111000 ties positions 5, 6 and 7 and reads 5: %0d", code));

    // A falling cnt[4] with rst low extends the count.
    rst_drive = 1'b0;
    cnt_drive = 5'd16;
    #1.0 cnt_drive = 5'd0;
    #1.0 strobe(5'd0, pattern(6), 1'b1);
    check(ovf && code == 8'd255, $sformatf("ext 1 sets ovf: ext %0d code %0d", dut.ext_cap, code));
    strobe(5'd0, pattern(2), 1'b1);
    check(!ovf && code == 8'd2, $sformatf("rst clears the extension: code %0d ovf %0d", code, ovf));
    power_down();
    manual = 1'b0;

    // RESULT
    check(unknown == 0, $sformatf("%0d unknown outputs with en high", unknown));
    check(worst_lock <= LOCK_LIMIT, $sformatf("slowest cold lock %0d cycles", worst_lock));
    $display("slowest cold lock %0d reference cycles", worst_lock);
    $display("%0d passed, %0d failed", passed, failed);
    // Icarus ends with a status and no trailing message, so the summary stays the last line.
`ifdef __ICARUS__
    $finish_and_return(failed != 0);
`else
    if (failed != 0) $fatal(1);
    $finish;
`endif
  end

endmodule
