// Cold calibration of tdc_ctrl on the real-number model, then an optional code-density ramp.
`timescale 1ns / 1fs

module model_bench;

  localparam real PERIOD = 6.4;  // ns, 156.25 MHz

  logic       ref_clk, en, cal, start, stop;
  logic       rst, done, ck0;
  logic [4:0] cnt;
  logic [7:0] lat;
  logic       aen, pre, iso, cpen, up, dn, half, mode, cstart, cstop, ready, ovf;
  logic [1:0] band;
  logic [7:0] code;

  tdc_ctrl ctrl (.*);

  tdc_model ring (
    .aen, .pre, .iso, .cpen, .up, .dn, .half, .mode, .cstart, .cstop, .start, .stop, .band,
    .rst, .done, .ck0, .cnt, .lat
  );

  initial begin
    ref_clk = 1'b0;
    forever #(PERIOD / 2) ref_clk = ~ref_clk;
  end

  // CONVERSION
  // Start rises 7 ns after the last capture, stop after the interval, and both fall 3 ns after stop,
  // so they stay low together for more than 2 ns before the next start.
  task automatic convert(input real interval, output int value, output bit over);
    #7.0 start = 1'b1;
    #(interval) stop = 1'b1;
    @(posedge done);
    #1.0;
    value = code;
    over  = ovf;
    #2.0;
    start = 1'b0;
    stop  = 1'b0;
    #4.0;
  endtask

  string params, histogram;
  int    ramp, lock_cycles, hits [256], value, file, overflows;
  bit    over;
  real   t_en, lsb, interval;

  initial begin
    en    = 1'b0;
    cal   = 1'b1;
    start = 1'b0;
    stop  = 1'b0;
    if ($value$plusargs("params=%s", params)) ring.load(params);
    if (!$value$plusargs("ramp=%d", ramp)) ramp = 0;
    if (!$value$plusargs("histogram=%s", histogram)) histogram = "histogram.txt";

    // COLD CALIBRATION
    #(20.0 * PERIOD + 1.3);
    t_en = $realtime;
    en   = 1'b1;
    lock_cycles = 0;
    while (!ready && lock_cycles < 400) begin
      @(posedge ref_clk);
      lock_cycles++;
    end
    if (!ready) $fatal(1, "no lock within 400 reference cycles");
    lsb = ring.lsb_at(ring.band_of(band), ring.vhold);
    $display("lock_ns = %0.3f", $realtime - t_en);
    $display("vhold_lock_mv = %0.3f", ring.vhold * 1e3);
    $display("lsb_ps = %0.4f", lsb);

    // CODE DENSITY
    // A ramp over 0 to 256 LSB of the locked ring, ramp conversions per LSB, so a code's count is
    // exact within one conversion.
    if (ramp > 0) begin
      foreach (hits[k]) hits[k] = 0;
      overflows = 0;
      for (int i = 0; i < 256 * ramp; i++) begin
        interval = (i + 0.5) * lsb * 1e-3 / ramp;
        convert(interval, value, over);
        if (over) overflows++;
        else      hits[value]++;
      end
      file = $fopen(histogram, "w");
      if (file == 0) $fatal(1, "cannot write %s", histogram);
      $fdisplay(file, "code hits");
      foreach (hits[k]) $fdisplay(file, "%0d %0d", k, hits[k]);
      $fclose(file);
      $display("conversions = %0d", 256 * ramp);
      $display("overflows = %0d", overflows);
    end
    $finish;
  end

endmodule
