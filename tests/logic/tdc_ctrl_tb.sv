`timescale 1ns / 1fs

module tdc_ctrl_tb;

  localparam real PERIOD       = 6.4;    // ns
  localparam real WINDOW       = 51.2;   // ns, eight reference cycles
  localparam real CAP_PF       = 10.0;
  localparam real PUMP_UA      = 16.0;
  localparam int  COLD_CYCLES  = 112;
  localparam int  WARM_CYCLES  = 18;
  localparam int  RECAL_CYCLES = 126;
  localparam int  MAX_PULSES   = 32;

  // DEVICE UNDER TEST
  logic       ref_clk, en, cal, rst, done, ck0;
  logic [4:0] cnt;
  logic [7:0] lat;
  logic       aen, pre, iso, cpen, up, dn, half, mode, cstart, cstop, ready, ovf;
  logic [7:0] code;
  logic [19:0] outputs;

  tdc_ctrl dut (.*);

  assign outputs = {aen, pre, iso, cpen, up, dn, half, mode, cstart, cstop, ready, ovf, code};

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

  // GATE STAND-IN
  logic ext_start, ext_stop;
  logic start_gate, stop_gate, rst_gate, done_gate;

  assign start_gate = mode ? cstart : ext_start;
  assign stop_gate  = mode ? cstop : ext_stop;
  assign rst_gate   = !start_gate && !stop_gate;
  assign #2.0 done_gate = stop_gate;

  // Direct drive of the DUT inputs for the encoder cases.
  logic       manual, rst_drive, done_drive, ck0_drive;
  logic [4:0] cnt_drive;
  logic [7:0] lat_drive;

  // RING AND COUNTER STAND-IN
  // The LSB is linear in the hold voltage, and vhold is in mV above the preset.
  real lsb_preset;  // ps
  real gain;        // ps per mV
  real mismatch;    // (up - down) / nominal pump current
  real vhold;

  logic [4:0] cnt_ring;
  logic       ck0_ring;
  logic [7:0] lat_ring;
  bit         running;
  real        t_stop;
  int         last_count;

  function automatic real lsb_now();
    real lsb;
    lsb = lsb_preset + gain * vhold;
    return lsb < 20.0 ? 20.0 : lsb;
  endfunction

  initial begin : ring
    real t_start, period, elapsed;
    int  periods, pos;

    cnt_ring   = 5'd0;
    ck0_ring   = 1'b1;
    lat_ring   = 8'b1110_0001;
    running    = 1'b0;
    t_stop     = 0.0;
    last_count = 0;

    forever begin
      @(negedge rst_gate);
      t_start = $realtime;
      period  = 8.0 * lsb_now() / 1000.0;
      periods = 0;
      running = 1'b1;
      fork : ring_run
        forever begin
          // verilator lint_off ZERODLY
          #(t_start + (periods + 1) * period - $realtime);
          // verilator lint_on ZERODLY
          periods++;
          cnt_ring = 5'(periods);
        end
        @(posedge stop_gate);
      join_any
      disable ring_run;

      running    = 1'b0;
      t_stop     = $realtime;
      elapsed    = t_stop - t_start;
      last_count = periods;
      pos        = int'($floor((elapsed - periods * period) / period * 8.0));
      if (pos > 7) pos = 7;
      ck0_ring   = pos <= 3;
      #0.1 lat_ring = pattern(pos);

      // The TSPC clear follows rst, so bit 4 falls while the extension is already held.
      @(posedge rst_gate);
      #0.05;
      cnt_ring = 5'd0;
      ck0_ring = 1'b1;
    end
  end

  // The dynamic counter decays 13 ns after the ring halts.
  initial forever begin
    @(posedge stop_gate);
    #13.0;
    if (!running && !rst_gate && $realtime - t_stop > 12.9) cnt_ring = 'x;
  end

  assign rst  = manual ? rst_drive : rst_gate;
  assign done = manual ? done_drive : done_gate;
  assign ck0  = manual ? ck0_drive : ck0_ring;
  assign cnt  = manual ? cnt_drive : cnt_ring;
  assign lat  = manual ? lat_drive : lat_ring;

  // PUMP AND HOLD STAND-IN
  real pulse_width [MAX_PULSES];
  int  pulse_dir   [MAX_PULSES];
  bit  pulse_half  [MAX_PULSES];
  int  pulses;
  int  open_pulses;  // pulses while the pump is off or disconnected

  task automatic log_pulse(input real width, input int dir, input bit connected, input bit halved);
    if (!connected) open_pulses++;
    else begin
      vhold += dir * PUMP_UA * (1.0 + dir * mismatch / 2.0) * (halved ? 0.5 : 1.0) * width / CAP_PF;
      if (pulses < MAX_PULSES) begin
        pulse_width[pulses] = width;
        pulse_dir[pulses]   = dir;
        pulse_half[pulses]  = halved;
      end
      pulses++;
    end
  endtask

  // The pump state is taken at the leading edge, because en low drops cpen and the pulse together.
  initial forever begin : up_pulse
    real t_rise;
    bit  connected, halved;
    @(posedge up);
    t_rise    = $realtime;
    connected = cpen && iso;
    halved    = half;
    @(negedge up);
    log_pulse($realtime - t_rise, 1, connected, halved);
  end

  initial forever begin : down_pulse
    real t_rise;
    bit  connected, halved;
    @(posedge dn);
    t_rise    = $realtime;
    connected = cpen && iso;
    halved    = half;
    @(negedge dn);
    log_pulse($realtime - t_rise, -1, connected, halved);
  end

  initial forever begin
    @(posedge ref_clk);
    if (pre && iso) vhold = 0.0;
  end

  // Every measurement window must be exactly eight reference cycles.
  int bad_windows;

  initial begin : window
    real t_rise;
    bad_windows = 0;
    forever begin
      @(posedge cstart);
      t_rise = $realtime;
      @(posedge cstop);
      if (magnitude($realtime - t_rise - WINDOW) > 0.001) bad_windows++;
    end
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
  real slots [8];   // pulse widths in reference cycles
  int  warm_counts [8];
  real intervals [6];
  int  cycles, expected, downs;
  real lsb;

  task automatic power_down();
    en = 1'b0;
    #20.0;
    check(outputs === 20'd0, $sformatf("every output is 0 with en low: %b", outputs));
  endtask

  // En rises 1.3 ns after a rising edge of ref_clk. Cycles count from the first edge after it to ready.
  task automatic power_up(input bit cold, output int elapsed);
    real t_first;
    pulses      = 0;
    open_pulses = 0;
    bad_windows = 0;
    cal         = cold;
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

  function automatic real final_step_ps();
    return gain * PUMP_UA * 0.5 * (1.0 + magnitude(mismatch) / 2.0) * PERIOD * duty / CAP_PF;
  endfunction

  function automatic bit locked();
    return magnitude(lsb_now() - 100.0) <= 1.001 * final_step_ps();
  endfunction

  // One conversion through the external start and stop.
  task automatic convert(input real interval);
    #7.0 ext_start = 1'b1;
    // verilator lint_off ZERODLY
    #(interval) ext_stop = 1'b1;
    // verilator lint_on ZERODLY
    #20.0;
    ext_start = 1'b0;
    ext_stop  = 1'b0;
    #5.0;
  endtask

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

  // LSB at which a measurement window gives this count.
  function automatic real lsb_for_count(input int count);
    return WINDOW * 1000.0 / 8.0 / (count + 0.5);
  endfunction

  task automatic check_search(input string name, input int elapsed, input int expected_cycles);
    check(elapsed == expected_cycles, $sformatf("%s: ready after %0d cycles", name, elapsed));
    check(locked(), $sformatf("%s: LSB %0.3f ps, final step %0.3f ps", name, lsb_now(), final_step_ps()));
    check(pulses == 8 && open_pulses == 0,
          $sformatf("%s: %0d pulses, %0d with the pump open", name, pulses, open_pulses));
    for (int i = 0; i < 8 && i < pulses; i++)
      check(magnitude(pulse_width[i] - slots[i] * PERIOD) < 0.001 && pulse_half[i] == (i == 7),
            $sformatf("%s: pulse %0d is %0.3f ns, half %0d", name, i, pulse_width[i], pulse_half[i]));
    check(bad_windows == 0, $sformatf("%s: %0d windows not 51.2 ns", name, bad_windows));
    check(aen && !mode && !iso && !cpen && !pre, $sformatf("%s: loop open at ready", name));
    check(code == 8'd0 && !ovf, $sformatf("%s: no code before the first conversion", name));
  endtask

  initial begin
    en         = 1'bx;
    cal        = 1'b1;
    ext_start  = 1'b0;
    ext_stop   = 1'b0;
    manual     = 1'b0;
    rst_drive  = 1'b1;
    done_drive = 1'b0;
    ck0_drive  = 1'b1;
    cnt_drive  = 5'd0;
    lat_drive  = 8'b1110_0001;
    lsb_preset = 100.0;
    gain       = 0.2;
    mismatch   = 0.0;
    vhold      = 0.0;
    slots       = '{8.0, 4.0, 2.0, 2.0, 1.0, 0.5, 0.5, 0.5};
    warm_counts = '{60, 61, 62, 63, 64, 65, 66, 70};
    intervals   = '{0.35, 0.77, 3.14, 10.05, 12.81, 25.15};
    #1.0;
    power_down();

    // COLD LOCK OVER THE LSB RANGE
    for (int g = 0; g < 2; g++)
      for (int m = 0; m < 2; m++)
        for (int start = 80; start <= 120; start += 5) begin
          gain       = g == 0 ? 0.15 : 0.30;
          mismatch   = m == 0 ? 0.10 : -0.10;
          lsb_preset = real'(start);
          vhold      = 37.0;
          power_up(1'b1, cycles);
          check_search($sformatf("cold lock from %0d ps, gain %0.2f ps/mV, mismatch %0.2f", start, gain, mismatch),
                       cycles, COLD_CYCLES);
          power_down();
        end

    // The half-cycle pulses follow the duty cycle of ref_clk.
    for (int d = 0; d < 2; d++) begin
      duty       = d == 0 ? 0.45 : 0.55;
      gain       = 0.30;
      mismatch   = 0.10;
      lsb_preset = 115.0;
      slots[5] = duty;
      slots[6] = duty;
      slots[7] = duty;
      power_up(1'b1, cycles);
      check_search($sformatf("cold lock at duty %0.2f", duty), cycles, COLD_CYCLES);
      power_down();
    end
    duty = 0.5;
    slots[5] = 0.5;
    slots[6] = 0.5;
    slots[7] = 0.5;

    // WARM RESUME
    gain       = 0.2;
    mismatch   = 0.0;
    lsb_preset = 100.0;
    foreach (warm_counts[i]) begin
      lsb   = lsb_for_count(warm_counts[i]);
      vhold = (lsb - lsb_preset) / gain;
      power_up(1'b0, cycles);
      if (warm_counts[i] >= 62 && warm_counts[i] <= 65) begin
        check(cycles == WARM_CYCLES && pulses == 0 && open_pulses == 0 && last_count == warm_counts[i],
              $sformatf("warm resume at count %0d: ready after %0d cycles, %0d pulses", warm_counts[i], cycles, pulses));
        check(magnitude(lsb_now() - lsb) < 1e-9, $sformatf("warm resume at count %0d keeps vhold", warm_counts[i]));
      end else begin
        check_search($sformatf("warm resume at count %0d", warm_counts[i]), cycles, RECAL_CYCLES);
      end
      power_down();
    end

    // EN DROPPED MID-SEARCH
    lsb_preset = 90.0;
    pulses     = 0;
    cal        = 1'b1;
    @(posedge ref_clk);
    #1.3 en = 1'b1;
    wait (up === 1'b1);
    repeat (8) @(posedge ref_clk);
    #1.0 en = 1'b0;
    #0.01 check(!up && !dn && !aen, "en low stops the pump at once");
    check(vhold > 70.0 && vhold < 90.0, $sformatf("half of the first pulse taken, vhold %0.1f mV", vhold));
    #100.0;
    power_up(1'b0, cycles);
    check_search("resume after en dropped mid-search", cycles, RECAL_CYCLES);

    // EXTENSION HELD THROUGH RST
    // Every clear of a count of 48 to 63 drops cnt[4], which must not reach the extension.
    for (int count = 48; count <= 63; count++) begin
      convert((count + 0.5) * 8.0 * lsb_now() / 1000.0);
      check(dut.ext_cap == 2'd1 && dut.cnt_cap == 5'(count - 32) && ovf && code == 8'd255,
            $sformatf("conversion of count %0d reads ext %0d cnt %0d ovf %0d", count, dut.ext_cap, dut.cnt_cap, ovf));
    end
    convert(1.55);
    expected = int'($floor(1.55e3 / lsb_now()));
    check(!ovf && code == 8'(expected), $sformatf("short conversion after long ones: code %0d ovf %0d", code, ovf));
    power_down();

    // A search held at count 58 must pulse down at every step.
    gain       = 0.0;
    lsb_preset = lsb_for_count(58);
    power_up(1'b1, cycles);
    downs = 0;
    for (int i = 0; i < pulses && i < MAX_PULSES; i++) if (pulse_dir[i] < 0) downs++;
    check(pulses == 8 && downs == 8, $sformatf("search at count 58: %0d of %0d pulses down", downs, pulses));
    power_down();

    // CONVERSIONS THROUGH THE GATE
    gain       = 0.2;
    lsb_preset = 100.0;
    vhold      = (lsb_for_count(64) - lsb_preset) / gain;
    power_up(1'b0, cycles);
    check(cycles == WARM_CYCLES, $sformatf("warm resume before conversions: %0d cycles", cycles));
    foreach (intervals[i]) begin
      convert(intervals[i]);
      expected = int'($floor(intervals[i] * 1000.0 / lsb_now()));
      check(code == 8'(expected) && !ovf && ^code !== 1'bx,
            $sformatf("%0.2f ns converts to %0d after cnt decayed: %0d", intervals[i], expected, code));
    end
    convert(26.05);
    check(ovf && code == 8'd255, "26.05 ns sets ovf");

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
