`timescale 1ns / 1fs

module tdc_ctrl_tb;

  localparam real PERIOD       = 6.4;    // ns
  localparam real WINDOW       = 51.2;   // ns, eight reference cycles
  localparam real PUMP         = 16e-6;  // A
  localparam real SPAN         = 0.25;   // V either side of the preset covered by the LSB table
  localparam int  TARGET       = 64;
  localparam int  COLD_CYCLES  = 123;
  localparam int  WARM_CYCLES  = 18;
  localparam int  RECAL_CYCLES = 137;
  localparam int  MAX_PULSES   = 32;

  // DEVICE UNDER TEST AND MODEL
  logic        ref_clk, en, cal, start, stop;
  logic        rst, done, ck0;
  logic [4:0]  cnt;
  logic [7:0]  lat;
  logic        aen, pre, iso, cpen, up, dn, half, mode, cstart, cstop, ready, ovf;
  logic [7:0]  code;
  logic [19:0] outputs;

  logic        ring_rst, ring_done, ring_ck0;
  logic [4:0]  ring_cnt;
  logic [7:0]  ring_lat;

  tdc_ctrl dut (
    .ref_clk, .en, .cal, .rst, .done, .ck0, .cnt, .lat,
    .aen, .pre, .iso, .cpen, .up, .dn, .half, .mode, .cstart, .cstop, .ready, .ovf, .code
  );

  tdc_model model (
    .aen, .pre, .iso, .cpen, .up, .dn, .half, .mode, .cstart, .cstop, .start, .stop,
    .rst(ring_rst), .done(ring_done), .ck0(ring_ck0), .cnt(ring_cnt), .lat(ring_lat)
  );

  assign outputs = {aen, pre, iso, cpen, up, dn, half, mode, cstart, cstop, ready, ovf, code};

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

  // RING SETTINGS
  // A straight LSB line through the preset, flat beyond SPAN, and one pump current scaled up or down.
  real slope;  // ps/mV

  task automatic set_ring(input real lsb_preset, input real ps_per_mv, input real preset_v,
                          input real up_scale, input real down_scale);
    model.ideal();
    slope              = ps_per_mv;
    model.preset_v     = preset_v;
    model.lsb_points   = 2;
    model.lsb_vhold[0] = preset_v - SPAN;
    model.lsb_ps[0]    = lsb_preset - ps_per_mv * SPAN * 1e3;
    model.lsb_vhold[1] = preset_v + SPAN;
    model.lsb_ps[1]    = lsb_preset + ps_per_mv * SPAN * 1e3;
    model.pump_up[0]   = PUMP * up_scale;
    model.pump_down[0] = PUMP * down_scale;
  endtask

  task automatic hold_at(input real v);
    model.vhold      = v;
    model.vhold_time = $realtime;
  endtask

  function automatic real lsb_now();
    return model.lsb_at(model.vhold);
  endfunction

  // LSB at which a measurement window gives this count.
  function automatic real lsb_for_count(input int count);
    return WINDOW * 1000.0 / 8.0 / (count + 0.5);
  endfunction

  function automatic real vhold_for(input real lsb);
    return model.lsb_vhold[0] + (lsb - model.lsb_ps[0]) * (model.lsb_vhold[1] - model.lsb_vhold[0])
           / (model.lsb_ps[1] - model.lsb_ps[0]);
  endfunction

  // MEASUREMENT WINDOWS
  // Every window must be exactly eight reference cycles. The count is the model's once the ring froze.
  int  windows, bad_windows, last_count;
  int  window_count [MAX_PULSES];

  initial begin : window
    real t_rise;
    windows     = 0;
    bad_windows = 0;
    last_count  = -1;
    forever begin
      @(posedge cstart);
      t_rise = $realtime;
      @(posedge cstop);
      if (magnitude($realtime - t_rise - WINDOW) > 0.001) bad_windows++;
      @(posedge ring_done);
      last_count = model.count;
      if (windows < MAX_PULSES) window_count[windows] = last_count;
      windows++;
    end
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

  // The preset runs eight reference cycles.
  real preset_width;

  initial forever begin : preset
    real t_rise;
    @(posedge pre);
    t_rise = $realtime;
    @(negedge pre);
    preset_width = $realtime - t_rise;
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
  real intervals [6];
  real preset_levels [3];
  real start_levels [4];
  real up_scales [4];
  real down_scales [4];
  real lsb, v_held;
  int  cycles, expected, downs, cases;
  bit  decayed;

  task automatic power_down();
    en = 1'b0;
    #20.0;
    check(outputs === 20'd0, $sformatf("every output is 0 with en low: %b", outputs));
  endtask

  task automatic clear_logs();
    pulses       = 0;
    open_pulses  = 0;
    windows      = 0;
    bad_windows  = 0;
    last_count   = -1;
    preset_width = 0.0;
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
    local_slope = (model.lsb_at(model.vhold + 1e-3) - model.lsb_at(model.vhold - 1e-3)) / 2e-3;
    current     = model.pump_at(model.vhold, 1);
    if (model.pump_at(model.vhold, -1) > current) current = model.pump_at(model.vhold, -1);
    return local_slope * model.half_ratio * current * PERIOD * duty * 1e-9 / model.cap;
  endfunction

  task automatic check_open(input string name);
    check(aen && !mode && !iso && !cpen && !pre && !half && !up && !dn,
          $sformatf("%s: loop open at ready", name));
    check(code == 8'd0 && !ovf, $sformatf("%s: no code before the first conversion", name));
  endtask

  task automatic check_search(input string name, input int elapsed, input int expected_cycles);
    int first;
    first = expected_cycles == COLD_CYCLES ? 0 : 1;
    check(elapsed == expected_cycles, $sformatf("%s: ready after %0d cycles", name, elapsed));
    check(magnitude(lsb_now() - 100.0) <= 1.001 * final_step_ps(),
          $sformatf("%s: LSB %0.3f ps, final step %0.3f ps", name, lsb_now(), final_step_ps()));
    check(magnitude(preset_width - 8.0 * PERIOD) < 0.001,
          $sformatf("%s: preset lasts %0.3f ns", name, preset_width));
    check(pulses == 9 && open_pulses == 0,
          $sformatf("%s: %0d pulses, %0d with the pump open", name, pulses, open_pulses));
    check(windows == first + 9 && bad_windows == 0,
          $sformatf("%s: %0d windows, %0d not 51.2 ns", name, windows, bad_windows));
    for (int i = 0; i < 9 && i < pulses; i++) begin
      check(magnitude(pulse_width[i] - slots[i] * PERIOD) < 0.001 && pulse_half[i] == (i >= 7),
            $sformatf("%s: pulse %0d is %0.3f ns, half %0d", name, i, pulse_width[i], pulse_half[i]));
      check(magnitude(pulse_share[i] - (i >= 7 ? model.half_ratio : 1.0)) < 1e-6,
            $sformatf("%s: pulse %0d takes %0.4f of the full current", name, i, pulse_share[i]));
      check(pulse_count[i] == window_count[first + i] && pulse_dir[i] == (pulse_count[i] >= TARGET ? 1 : -1),
            $sformatf("%s: pulse %0d goes %0d after count %0d", name, i, pulse_dir[i], pulse_count[i]));
    end
    check_open(name);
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
    slots         = '{8.0, 4.0, 2.0, 2.0, 1.0, 0.5, 0.5, 0.5, 0.5};
    warm_counts   = '{60, 61, 62, 63, 64, 65, 66, 70};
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
    slope = (model.lsb_ps[1] - model.lsb_ps[0]) / (model.lsb_vhold[1] - model.lsb_vhold[0]) * 1e-3;
    power_up(1'b1, cycles);
    check_search("cold lock on the ideal ring", cycles, COLD_CYCLES);
    power_down();

    // COLD LOCK OVER SLOPE, PRESET AND PUMP MISMATCH
    // Up and down differ by 10 % of the nominal current, either with one of them 10 % strong or split
    // 5 % either side. The run starts from a held voltage away from the preset, or from the previous
    // lock where the start level is negative.
    cases = 0;
    for (int g = 0; g < 2; g++)
      for (int m = 0; m < 4; m++)
        for (int preset_lsb = 80; preset_lsb <= 120; preset_lsb += 5) begin
          set_ring(real'(preset_lsb), g == 0 ? 0.15 : 0.30, preset_levels[cases % 3], up_scales[m], down_scales[m]);
          if (start_levels[cases % 4] >= 0.0) hold_at(start_levels[cases % 4]);
          power_up(1'b1, cycles);
          check_search($sformatf("cold lock from %0d ps at %0.2f V, %0.2f ps/mV, up %0.2f down %0.2f", preset_lsb,
                                 model.preset_v, slope, up_scales[m], down_scales[m]), cycles, COLD_CYCLES);
          power_down();
          cases++;
        end

    // The half-cycle pulses follow the duty cycle of ref_clk.
    for (int d = 0; d < 2; d++) begin
      duty = d == 0 ? 0.45 : 0.55;
      set_ring(115.0, 0.30, 0.6, 1.1, 1.0);
      slots[5] = duty;
      slots[6] = duty;
      slots[7] = duty;
      slots[8] = duty;
      power_up(1'b1, cycles);
      check_search($sformatf("cold lock at duty %0.2f", duty), cycles, COLD_CYCLES);
      power_down();
    end
    duty = 0.5;
    slots[5] = 0.5;
    slots[6] = 0.5;
    slots[7] = 0.5;
    slots[8] = 0.5;

    // WARM RESUME
    set_ring(100.0, 0.20, 0.6, 1.0, 1.0);
    foreach (warm_counts[i]) begin
      lsb = lsb_for_count(warm_counts[i]);
      hold_at(vhold_for(lsb));
      v_held = model.vhold;
      power_up(1'b0, cycles);
      check(windows >= 1 && window_count[0] == warm_counts[i],
            $sformatf("warm resume at count %0d measures %0d", warm_counts[i], window_count[0]));
      if (warm_counts[i] >= 62 && warm_counts[i] <= 65) begin
        check(cycles == WARM_CYCLES && windows == 1,
              $sformatf("warm resume at count %0d: ready after %0d cycles, %0d windows", warm_counts[i], cycles, windows));
        check(pulses == 0 && open_pulses == 0 && preset_width == 0.0,
              $sformatf("warm resume at count %0d: %0d pulses, %0d open, no preset", warm_counts[i], pulses, open_pulses));
        check(model.vhold == v_held, $sformatf("warm resume at count %0d keeps vhold", warm_counts[i]));
        check_open($sformatf("warm resume at count %0d", warm_counts[i]));
      end else begin
        check_search($sformatf("warm resume at count %0d", warm_counts[i]), cycles, RECAL_CYCLES);
      end
      power_down();
    end

    // EN DROPPED MID-SEARCH
    // The first pulse goes up from 85 ps and is cut 26.6 ns in, which leaves the ring at count 70.
    set_ring(85.0, 0.15, 0.6, 1.0, 1.0);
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
    check_search("resume after en dropped mid-search", cycles, RECAL_CYCLES);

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
    model.lsb_points = 1;
    model.lsb_ps[0]  = lsb_for_count(58);
    power_up(1'b1, cycles);
    downs = 0;
    for (int i = 0; i < pulses && i < MAX_PULSES; i++) if (pulse_dir[i] < 0) downs++;
    check(pulses == 9 && downs == 9, $sformatf("search at count 58: %0d of %0d pulses down", downs, pulses));
    power_down();

    // CONVERSIONS THROUGH THE GATE
    // Start and stop stay high 20 ns after stop, so the halted count decays before the clear.
    set_ring(100.0, 0.20, 0.6, 1.0, 1.0);
    hold_at(vhold_for(lsb_for_count(64)));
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
