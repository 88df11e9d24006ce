// Real-number model of the gate, ring, counter, phase latches, charge pump and hold node.
`timescale 1ns / 1fs

module tdc_model (
  input  logic       aen,
  input  logic       pre,
  input  logic       iso,
  input  logic       cpen,
  input  logic       up,
  input  logic       dn,
  input  logic       half,
  input  logic       mode,
  input  logic       cstart,
  input  logic       cstop,
  input  logic       start,
  input  logic       stop,
  input  logic [1:0] band,
  output logic       rst,
  output logic       done,
  output logic       ck0,
  output logic [4:0] cnt,
  output logic [7:0] lat
);

  localparam int POINTS = 64;
  localparam int CURVE  = 512;
  localparam int BANDS  = 3;

  // Every delay of the model is computed at run time.
  // verilator lint_off ZERODLY

  // PARAMETERS
  // Every value below is replaced by load() with figures of transistor block runs at one corner.
  // The defaults are an ideal converter at 100 ps, for benches that need no corner.
  int  lsb_points [BANDS];          // LSB against vhold per band, running points only
  real lsb_vhold  [BANDS][POINTS];  // V
  real lsb_ps     [BANDS][POINTS];
  int  pump_points;                 // pump current against vhold
  real pump_vhold [POINTS];         // V
  real pump_up    [POINTS];         // A, full current
  real pump_down  [POINTS];         // A, full current
  real half_ratio;                  // pump current with half set, against full
  real cap;                         // F on vhold
  real supply;                      // V, the rails bound vhold
  real leak;                        // A out of vhold with the pump and preset off
  real preset_v [BANDS];            // V that the preset settles to in each band, negative where not given
  real preset_tau;                  // ns
  int  curve_points;                // band 0 preset response from 0 V, 1 ns apart; none for an exponential
  real curve [CURVE];               // V
  real rise_frac [8];               // latch k input crosses upward, in periods after latch 0
  real fall_frac [8];               // and downward
  real count_frac;                  // tap 0 Schmitt output rises, in periods after latch 0
  real offset_cal;                  // LSB, stop path and coasting less start path and release
  real offset_ext;                  // LSB, the same for the external pair
  real smp_ns;                      // stop to latch sampling
  real done_ns;                     // stop to the capture strobe
  real rst_ns;                      // both low to rst
  real decay_ns;                    // halted TSPC count keeps its state this long

  // STATE
  real vhold;                       // V
  real vhold_time;                  // ns, when vhold was last brought up to date
  real period;                      // ns, of the run in progress
  real t_release;                   // ns
  bit  running;
  int  runs;

  // TABLES
  // Linear between points, held flat beyond the ends.
  function automatic real line(input real x, input real x0, input real y0, input real x1, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Band index of the band lines, -1 for 2'b10 or an unknown, which the logic never drives.
  function automatic int band_of(input logic [1:0] lines);
    case (lines)
      2'b00:   return 0;
      2'b01:   return 1;
      2'b11:   return 2;
      default: return -1;
    endcase
  endfunction

  function automatic real lsb_at(input int b, input real v);
    int n;
    if (b < 0 || b >= BANDS) $fatal(1, "tdc_model: no band %0d", b);
    n = lsb_points[b];
    if (n == 1 || v <= lsb_vhold[b][0]) return lsb_ps[b][0];
    for (int i = 1; i < n; i++)
      if (v <= lsb_vhold[b][i]) return line(v, lsb_vhold[b][i-1], lsb_ps[b][i-1], lsb_vhold[b][i], lsb_ps[b][i]);
    return lsb_ps[b][n-1];
  endfunction

  function automatic real pump_at(input real v, input int dir);
    real low, high;
    if (pump_points == 1 || v <= pump_vhold[0]) return dir > 0 ? pump_up[0] : pump_down[0];
    for (int i = 1; i < pump_points; i++)
      if (v <= pump_vhold[i]) begin
        low  = dir > 0 ? pump_up[i-1] : pump_down[i-1];
        high = dir > 0 ? pump_up[i] : pump_down[i];
        return line(v, pump_vhold[i-1], low, pump_vhold[i], high);
      end
    return dir > 0 ? pump_up[pump_points-1] : pump_down[pump_points-1];
  endfunction

  function automatic real frac(input real x);
    return x - $floor(x);
  endfunction

  // IDEAL DEFAULTS
  // The middle and weakest bands run 1.5 and 2.2 times slower than the strongest at any vhold, and each
  // band's preset lands on 100 ps.
  task automatic ideal();
    real scale [BANDS];
    scale = '{1.0, 1.5, 2.2};
    for (int b = 0; b < BANDS; b++) begin
      lsb_points[b]   = 2;
      lsb_vhold[b][0] = 0.0;
      lsb_ps[b][0]    = 40.0 * scale[b];
      lsb_vhold[b][1] = 1.2;
      lsb_ps[b][1]    = 160.0 * scale[b];
      preset_v[b]     = (100.0 / scale[b] - 40.0) / 100.0;
    end
    pump_points   = 1;
    pump_vhold[0] = 0.6;
    pump_up[0]    = 16e-6;
    pump_down[0]  = 16e-6;
    half_ratio = 0.5;
    cap        = 10e-12;
    supply     = 1.2;
    leak       = 0.0;
    preset_tau = 5.0;
    curve_points = 0;
    for (int k = 0; k < 8; k++) begin
      rise_frac[k] = k / 8.0;
      fall_frac[k] = (k + 4) / 8.0;
    end
    count_frac = 0.0;
    offset_cal = 0.0;
    offset_ext = 0.5;
    smp_ns     = 0.1;
    done_ns    = 1.6;
    rst_ns     = 0.2;
    decay_ns   = 13.0;
  endtask

  // PARAMETER FILE
  // One entry a line: a name and its values. lsb and pump entries add a point each, in rising vhold.
  //   lsb BAND VHOLD_V LSB_PS     band 0 strongest (lines 00), 1 middle (01), 2 weakest (11)
  //   preset_v BAND VHOLD_V
  //   curve VHOLD_V               band 0 preset response from 0 V, 1 ns apart
  // Band 0 is required, since every cold calibration starts in it. A band without lsb points or preset
  // stops the run when the logic selects it.
  task automatic load(input string path);
    int              file, got, k, b;
    logic [8*16-1:0] name;  // an entry's name, as $fscanf stores %s
    real             a, c, d;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tdc_model: cannot open %s", path);
    for (b = 0; b < BANDS; b++) begin
      lsb_points[b] = 0;
      preset_v[b]   = -1.0;
    end
    pump_points  = 0;
    curve_points = 0;
    while (!$feof(file)) begin
      got = $fscanf(file, " %s", name);
      if (got != 1) break;
      case (name)
        "lsb": begin
          got = $fscanf(file, " %d %f %f", k, a, c);
          if (got != 3) $fatal(1, "tdc_model: an lsb line of %s lacks its band, vhold or LSB", path);
          if (k < 0 || k >= BANDS) $fatal(1, "tdc_model: lsb line of band %0d in %s", k, path);
          if (lsb_points[k] >= POINTS) $fatal(1, "tdc_model: more than %0d lsb points in band %0d", POINTS, k);
          lsb_vhold[k][lsb_points[k]] = a;
          lsb_ps[k][lsb_points[k]]    = c;
          lsb_points[k]++;
        end
        "preset_v": begin
          got = $fscanf(file, " %d %f", k, a);
          if (got != 2) $fatal(1, "tdc_model: a preset_v line of %s lacks its band or level", path);
          if (k < 0 || k >= BANDS) $fatal(1, "tdc_model: preset_v of band %0d in %s", k, path);
          preset_v[k] = a;
        end
        "pump": begin
          got = $fscanf(file, " %f %f %f", a, d, c);
          if (pump_points >= POINTS) $fatal(1, "tdc_model: more than %0d pump points", POINTS);
          pump_vhold[pump_points] = a;
          pump_up[pump_points]    = d;
          pump_down[pump_points]  = c;
          pump_points++;
        end
        "curve": begin
          got = $fscanf(file, " %f", a);
          if (curve_points >= CURVE) $fatal(1, "tdc_model: more than %0d curve points", CURVE);
          curve[curve_points] = a;
          curve_points++;
        end
        "tap": begin
          got = $fscanf(file, " %d %f %f", k, a, d);
          if (got != 3) $fatal(1, "tdc_model: a tap line of %s lacks its index, rise or fall", path);
          if (k < 0 || k > 7) $fatal(1, "tdc_model: no tap %0d", k);
          rise_frac[k] = a;
          fall_frac[k] = d;
        end
        "half_ratio": got = $fscanf(file, " %f", half_ratio);
        "cap":        got = $fscanf(file, " %f", cap);
        "supply":     got = $fscanf(file, " %f", supply);
        "leak":       got = $fscanf(file, " %f", leak);
        "preset_tau": got = $fscanf(file, " %f", preset_tau);
        "count_frac": got = $fscanf(file, " %f", count_frac);
        "offset_cal": got = $fscanf(file, " %f", offset_cal);
        "offset_ext": got = $fscanf(file, " %f", offset_ext);
        "smp_ns":     got = $fscanf(file, " %f", smp_ns);
        "done_ns":    got = $fscanf(file, " %f", done_ns);
        "rst_ns":     got = $fscanf(file, " %f", rst_ns);
        "decay_ns":   got = $fscanf(file, " %f", decay_ns);
        default: $fatal(1, "tdc_model: unknown entry %0s in %s", name, path);
      endcase
      if (got < 1) $fatal(1, "tdc_model: entry %0s in %s lacks its values", name, path);
    end
    $fclose(file);
    if (lsb_points[0] < 1 || pump_points < 1) $fatal(1, "tdc_model: %s holds no band 0 lsb or no pump point", path);
    for (b = 0; b < BANDS; b++)
      for (int i = 1; i < lsb_points[b]; i++)
        if (lsb_vhold[b][i] <= lsb_vhold[b][i-1])
          $fatal(1, "tdc_model: band %0d lsb points of %s not in rising vhold", b, path);
  endtask

  // A band that the parameters leave out cannot be simulated.
  function automatic int band_used(input string what);
    int b;
    b = band_of(band);
    if (b < 0) $fatal(1, "tdc_model: band lines %b at the %0s", band, what);
    if (lsb_points[b] < 1) $fatal(1, "tdc_model: no lsb points for band %0d, needed at the %0s", b, what);
    return b;
  endfunction

  initial begin
    ideal();
    vhold      = 0.0;
    vhold_time = 0.0;
    running    = 1'b0;
    runs       = 0;
  end

  // HOLD NODE
  // C dv/dt = -leak between events; leakage only ever acts while neither pump nor preset drives the node.
  task automatic settle();
    vhold      = vhold - leak * ($realtime - vhold_time) * 1e-9 / cap;
    vhold_time = $realtime;
  endtask

  // PRESET
  // In band 0 vhold follows the preset's response from 0 V, taken up where it meets the level it starts
  // from; above that response's end, with no response loaded, or in another band, it settles as
  // preset_v + (v0 - preset_v) exp(-t / preset_tau).
  logic presetting;
  bit   preset_on;
  assign presetting = aen && pre && iso;

  function automatic real preset_from(input int b, input real v0, input real t_on);
    real t_start, t;
    int  k;
    if (preset_v[b] < 0.0) $fatal(1, "tdc_model: no preset_v for band %0d", b);
    if (b != 0 || curve_points < 2 || v0 >= curve[curve_points-1])
      return preset_v[b] + (v0 - preset_v[b]) * $exp(-t_on / preset_tau);
    t_start = 0.0;
    for (k = 1; k < curve_points && curve[k] <= v0; k++) t_start = k;
    if (k < curve_points && curve[k] > curve[k-1] && v0 > curve[k-1])
      t_start = (k - 1) + (v0 - curve[k-1]) / (curve[k] - curve[k-1]);
    t = t_start + t_on;
    if (t >= curve_points - 1) return curve[curve_points-1];
    k = int'($floor(t));
    return curve[k] + (curve[k+1] - curve[k]) * (t - k);
  endfunction

  // Only a preset that was fully on counts, so unknown controls at power-up leave vhold alone. Its band
  // is read 1 ps after the start, once the band lines that switched on the same edge have settled.
  int preset_band;

  initial begin
    preset_on = 1'b0;
    forever begin
      @(posedge presetting);
      if (presetting === 1'b1) begin
        settle();
        preset_on = 1'b1;
        #0.001 preset_band = band_used("start of a preset");
      end
    end
  end

  initial forever begin : preset
    @(negedge presetting);
    if (preset_on) begin
      vhold      = preset_from(preset_band, vhold, $realtime - vhold_time);
      vhold_time = $realtime;
      preset_on  = 1'b0;
    end
  end

  // CHARGE PUMP
  // dv = I(v) w / C, with I taken at the start of the pulse; the pump is connected while cpen and iso are high.
  real pulse_start;
  int  pulse_dir;
  bit  pulse_halved;

  task automatic pulse_begin(input int dir);
    settle();
    pulse_start  = $realtime;
    pulse_dir    = (cpen && iso && aen) ? dir : 0;
    pulse_halved = half;
  endtask

  task automatic pulse_end();
    real current, width;
    width   = ($realtime - pulse_start) * 1e-9;
    current = pump_at(vhold, pulse_dir);
    if (pulse_halved) current = current * half_ratio;
    vhold      = vhold + pulse_dir * current * width / cap;
    vhold      = vhold > supply ? supply : (vhold < 0.0 ? 0.0 : vhold);
    vhold_time = $realtime;
  endtask

  initial forever begin
    @(posedge up);
    pulse_begin(1);
    @(negedge up);
    pulse_end();
  end

  initial forever begin
    @(posedge dn);
    pulse_begin(-1);
    @(negedge dn);
    pulse_end();
  end

  // GATE
  // The calibration pair has no half-LSB shift on its stop path.
  logic start_sel, stop_sel;
  assign start_sel = aen && (mode ? cstart : start);
  assign stop_sel  = aen && (mode ? cstop : stop);

  always @(start_sel or stop_sel) begin
    if (!start_sel && !stop_sel) rst <= #(rst_ns) 1'b1;
    else                         rst <= 1'b0;
  end

  always @(stop_sel) done <= #(done_ns) stop_sel;

  // RING, COUNTER AND LATCHES
  // The phase in periods since release is (t - t_release) / period; stop freezes it after the offset.
  // Latch k reads 1 while the phase, less rise_frac[k], lies within its high half; the counter takes a
  // rising edge of tap 0 at every integer phase plus count_frac.
  real offset_now;
  int  count;

  function automatic real next_edge(input int n);
    real wait_ns;
    wait_ns = (n + count_frac - offset_now / 8.0) * period + t_release - $realtime;
    return wait_ns > 0.0 ? wait_ns : 0.0;
  endfunction

  function automatic bit latch_bit(input real rise, input real fall, input real phase);
    return frac(phase - rise) < frac(fall - rise);
  endfunction

  initial begin
    rst  = 1'b1;
    done = 1'b0;
    ck0  = 1'b1;
    cnt  = 5'd0;
    lat  = 8'b1110_0001;
  end

  initial forever begin : ring
    real phase;
    @(negedge rst);
    settle();
    // Without aen the release comes only from unknown controls at power-up, and the ring stays parked.
    period     = 8.0 * lsb_at(aen === 1'b1 ? band_used("ring's release") : 0, vhold) * 1e-3;
    offset_now = mode ? offset_cal : offset_ext;
    t_release  = $realtime;
    running    = 1'b1;
    count      = 0;
    runs++;
    fork : ring_run
      forever begin
        #(next_edge(count + 1));
        count++;
        cnt = 5'(count);
      end
      @(posedge stop_sel);
      @(negedge aen);
    join_any
    disable ring_run;
    running = 1'b0;

    if (aen) begin
      phase = ($realtime - t_release) / period + offset_now / 8.0;
      // edges due before the freeze but not yet taken
      while ($floor(phase - count_frac) > count) begin
        count++;
        cnt = 5'(count);
      end
      // tap 0 is high from the reset on, so its first rising edge is the wrap into period 1
      ck0 = phase < count_frac || latch_bit(count_frac, count_frac + fall_frac[0] - rise_frac[0], phase);
      #(smp_ns);
      for (int k = 0; k < 8; k++) lat[k] = latch_bit(rise_frac[k], fall_frac[k], phase);
    end
  end

  // The dynamic count decays once the ring has been halted for decay_ns without a reset.
  initial forever begin : decay
    int run_now;
    @(posedge stop_sel);
    run_now = runs;
    #(decay_ns);
    if (!rst && !running && runs == run_now) cnt = 'x;
  end

  initial forever begin
    @(posedge rst or negedge aen);
    if (!aen) settle();
    cnt = 5'd0;
    ck0 = 1'b1;
  end

  // verilator lint_on ZERODLY

endmodule
