`timescale 1ns / 1fs

module reset_tb;

  localparam real PERIOD     = 6.4;  // ns
  localparam int  LOCK_LIMIT = 400;  // reference cycles from en rising to ready
  localparam int  OUTPUTS    = 22;

  // DEVICE UNDER TEST AND MODEL
  logic        ref_clk, en, cal, start, stop;
  logic        rst, done, ck0;
  logic [4:0]  cnt;
  logic [7:0]  lat;
  logic        aen, pre, iso, cpen, up, dn, half, mode, cstart, cstop, ready, ovf;
  logic [1:0]  band;
  logic [7:0]  code;
  logic [21:0] outputs;

  tdc_ctrl dut (.*);

  tdc_model model (
    .aen, .pre, .iso, .cpen, .up, .dn, .half, .mode, .cstart, .cstop, .start, .stop, .band,
    .rst, .done, .ck0, .cnt, .lat
  );

  assign outputs = {aen, pre, iso, cpen, up, dn, half, mode, cstart, cstop, ready, band, ovf, code};

  initial begin
    ref_clk = 1'b0;
    forever #(PERIOD / 2) ref_clk = ~ref_clk;
  end

  // UNKNOWN OUTPUTS
  // Counted bit by bit: an output bit counts once if it is unknown at any reference edge or output change
  // from en falling to the end of the run. Each event is read 1 fs later, once the nonblocking updates of
  // its time step have settled. The first time and state of each are printed.
  logic [OUTPUTS-1:0] seen_unknown;
  bit                 watching;
  int                 unknown_outputs;

  initial begin
    seen_unknown = '0;
    watching     = 1'b0;
    forever begin
      @(ref_clk or outputs);
      #1e-6;
      if (watching)
        for (int b = 0; b < OUTPUTS; b++)
          if ($isunknown(outputs[b]) && !seen_unknown[b]) begin
            seen_unknown[b] = 1'b1;
            $display("unknown output bit %0d at %0.3f ns, en %b ready %b state %0d: %b", b, $realtime, en, ready,
                     dut.state, outputs);
          end
    end
  end

  // The run cannot finish without a lock, which fails the test rather than counting it.
  task automatic give_up(input string why);
    $display("reset test incomplete: %s", why);
`ifdef __ICARUS__
    $finish_and_return(2);
`else
    $fatal(1);
`endif
  endtask

  task automatic convert(input real interval);
    #7.0 start = 1'b1;
    // verilator lint_off ZERODLY
    #(interval) stop = 1'b1;
    // verilator lint_on ZERODLY
    #3.0;
    start = 1'b0;
    stop  = 1'b0;
    #4.0;
  endtask

  int  cycles;
  real intervals [4];

  initial begin
    en        = 1'bx;
    cal       = 1'b0;
    start     = 1'b0;
    stop      = 1'b0;
    intervals = '{0.42, 5.13, 17.77, 26.3};

    // UNKNOWN START
    // Every register of tdc_ctrl is made unknown after time 0, with the ring resting, so the start does
    // not hang on the order in which the simulator runs its processes at time 0. En is left unknown
    // until then and driven low just after, because an asynchronous reset acts in simulation only on
    // its edge.
    #0.5;
    dut.en_meta   = 1'bx;
    dut.en_sync   = 1'bx;
    dut.cal_q     = 1'bx;
    dut.ext       = 'x;
    for (int b = 0; b < 4; b++) dut.state[b] = 1'bx;  // bit by bit, since the enum takes no unknown as a whole
    dut.timer     = 'x;
    dut.step      = 'x;
    dut.check     = 1'bx;
    dut.choose    = 1'bx;
    dut.raise     = 1'bx;
    dut.band_q    = 'x;
    dut.band_out  = 'x;
    dut.aen_q     = 1'bx;
    dut.pre_q     = 1'bx;
    dut.iso_q     = 1'bx;
    dut.cpen_q    = 1'bx;
    dut.mode_q    = 1'bx;
    dut.cstart_q  = 1'bx;
    dut.cstop_q   = 1'bx;
    dut.ready_q   = 1'bx;
    dut.half_q    = 1'bx;
    dut.up_full   = 1'bx;
    dut.dn_full   = 1'bx;
    dut.up_half   = 1'bx;
    dut.dn_half   = 1'bx;
    dut.half_seen = 1'bx;
    dut.cnt_cap   = 'x;
    dut.ext_cap   = 'x;
    dut.ck0_cap   = 1'bx;
    dut.lat_cap   = 'x;

    // ASYNCHRONOUS RESET
    #0.5;
    en       = 1'b0;
    watching = 1'b1;
    repeat (10) @(posedge ref_clk);

    // RESUME FROM THE UNKNOWN BAND
    // With cal low the logic finds no band that a calibration wrote, and runs a cold calibration.
    #1.3 en = 1'b1;
    cycles = 0;
    while (ready !== 1'b1 && cycles < LOCK_LIMIT) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (ready !== 1'b1) give_up($sformatf("no ready within %0d reference cycles", LOCK_LIMIT));

    // CONVERSIONS
    foreach (intervals[i]) convert(intervals[i]);
    repeat (4) @(posedge ref_clk);

    // EN LOW AGAIN
    en = 1'b0;
    repeat (4) @(posedge ref_clk);

    unknown_outputs = 0;
    for (int b = 0; b < OUTPUTS; b++) unknown_outputs += int'(seen_unknown[b]);
    $display("unknown_outputs = %0d", unknown_outputs);
`ifdef __ICARUS__
    $finish_and_return(0);
`else
    $finish;
`endif
  end

endmodule
