// Start-up calibration and output encoder of the ring TDC.
`timescale 1ns / 1ps

module tdc_ctrl (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       cal,
  input  logic       rst,
  input  logic       done,
  input  logic       ck0,
  input  logic [4:0] cnt,
  input  logic [7:0] lat,
  output logic       aen,
  output logic       pre,
  output logic       iso,
  output logic       cpen,
  output logic       up,
  output logic       dn,
  output logic       half,
  output logic       mode,
  output logic       cstart,
  output logic       cstop,
  output logic       ready,
  output logic [1:0] band,
  output logic       ovf,
  output logic [7:0] code
);

  typedef enum logic [3:0] {
    IDLE, WAKE, PRESET, ARM, RUN, READ, PULSE, OPEN, LOCKED
  } state_t;

  localparam logic [3:0] LAST_STEP    = 4'd8;
  localparam logic [3:0] FIRST_HALF   = 4'd5;  // steps from here pulse for the high phase of ref_clk
  localparam logic [3:0] LOW_PUMP     = 4'd7;  // steps from here pulse at half the pump current
  localparam logic [6:0] TARGET       = 7'd64;
  localparam logic [6:0] WINDOW_LOW   = 7'd62;
  localparam logic [6:0] WINDOW_HIGH  = 7'd65;
  localparam logic [6:0] BAND_LIMIT_1 = 7'd18;  // two-cycle count above which the middle band is taken
  localparam logic [6:0] BAND_LIMIT_2 = 7'd18;  // and above which, in the middle band, the weakest

  // BAND CODES
  // Thermometer code of the tail finger groups that are switched off.
  localparam logic [1:0] STRONG = 2'b00;
  localparam logic [1:0] MIDDLE = 2'b01;
  localparam logic [1:0] WEAK   = 2'b11;

  // ENABLE SYNCHRONISER
  logic en_meta, en_sync;

  always_ff @(posedge ref_clk or negedge en)
    if (!en) {en_sync, en_meta} <= 2'b00;
    else     {en_sync, en_meta} <= {en_meta, 1'b1};

  // The last value taken while en_sync is low is the one at its rising edge.
  logic cal_q;

  always_ff @(posedge ref_clk or negedge en)
    if (!en)           cal_q <= 1'b0;
    else if (!en_sync) cal_q <= cal;

  // COUNT EXTENSION
  // Clearing the TSPC counter drops cnt[4], so the extension stays in clear for as long as rst is high.
  // The clear is released for the two cycles of the enable synchroniser, while the ring rests, so that
  // en_sync rising clears it again: an edge that rst, already high at power-up, would never give.
  logic [1:0] ext;
  logic       ext_clear;

  assign ext_clear = ~en | (rst & en_sync);

  always_ff @(negedge cnt[4] or posedge ext_clear)
    if (ext_clear)        ext <= 2'd0;
    else if (ext != 2'd3) ext <= ext + 2'd1;

  logic [6:0] count;
  assign count = {ext, cnt};

  // PULSE WIDTHS
  function automatic logic [3:0] last_slot(input logic [3:0] step);
    case (step)
      4'd0:       return 4'd7;
      4'd1:       return 4'd3;
      4'd2, 4'd3: return 4'd1;
      default:    return 4'd0;
    endcase
  endfunction

  // Only the three codes that a calibration writes count as a band. An unknown or 2'b10 left in the
  // register by power-up falls to the default arm, so a resume from it recalibrates.
  function automatic logic written(input logic [1:0] value);
    case (value)
      STRONG, MIDDLE, WEAK: return 1'b1;
      default:              return 1'b0;
    endcase
  endfunction

  // SEQUENCER
  state_t     state, state_next;
  logic [3:0] timer, timer_next;  // cycles left in the state, minus one
  logic [3:0] step, step_next;
  logic       check, check_next;    // warm-resume measurement, pump disconnected
  logic       choose, choose_next;  // band choice, two-cycle measurements
  logic       raise, raise_next;    // pulse direction, up when the ring is fast
  logic [1:0] band_q, band_next;

  // Every state that holds cstart low keeps the ring in reset, so a run follows a preset or a pulse at
  // once. The only arm cycle left is the one after a band change, for the tail groups to settle.
  always_comb begin
    state_next  = state;
    timer_next  = timer == 4'd0 ? 4'd0 : timer - 4'd1;
    step_next   = step;
    check_next  = check;
    choose_next = choose;
    raise_next  = raise;
    band_next   = band_q;

    case (state)
      IDLE:
        if (en_sync && (cal_q || !written(band_q))) begin
          state_next  = PRESET;
          timer_next  = 4'd7;
          choose_next = 1'b1;
          band_next   = STRONG;
        end else if (en_sync) begin
          state_next = WAKE;
          timer_next = 4'd4;
          check_next = 1'b1;
        end

      WAKE:
        if (timer == 4'd0) begin
          state_next = RUN;
          timer_next = 4'd7;
        end

      PRESET:
        if (timer == 4'd0) begin
          state_next = RUN;
          timer_next = choose ? 4'd1 : 4'd7;
          step_next  = 4'd0;
        end

      ARM: begin
        state_next = RUN;
        timer_next = 4'd1;
      end

      RUN:
        if (timer == 4'd0) state_next = READ;

      READ:
        if (check) begin
          if (count >= WINDOW_LOW && count <= WINDOW_HIGH) begin
            state_next = OPEN;
          end else begin
            state_next  = PRESET;
            timer_next  = 4'd7;
            check_next  = 1'b0;
            choose_next = 1'b1;
            band_next   = STRONG;
          end
        end else if (choose) begin
          // The band changes on the edge that ends the read, as the ring leaves its halt for reset.
          if (band_q == STRONG && count > BAND_LIMIT_1) begin
            state_next = ARM;
            band_next  = MIDDLE;
          end else begin
            state_next  = PRESET;
            timer_next  = 4'd5;
            choose_next = 1'b0;
            if (band_q == MIDDLE && count > BAND_LIMIT_2) band_next = WEAK;
          end
        end else begin
          state_next = PULSE;
          timer_next = last_slot(step);
          raise_next = count >= TARGET;
        end

      PULSE:
        if (timer == 4'd0) begin
          if (step == LAST_STEP) begin
            state_next = OPEN;
          end else begin
            state_next = RUN;
            timer_next = 4'd7;
            step_next  = step + 4'd1;
          end
        end

      OPEN: state_next = LOCKED;

      default: ;
    endcase
  end

  always_ff @(posedge ref_clk or negedge en)
    if (!en) begin
      state  <= IDLE;
      timer  <= 4'd0;
      step   <= 4'd0;
      check  <= 1'b0;
      choose <= 1'b0;
      raise  <= 1'b0;
    end else begin
      state  <= state_next;
      timer  <= timer_next;
      step   <= step_next;
      check  <= check_next;
      choose <= choose_next;
      raise  <= raise_next;
    end

  // The band register has no reset, so the band is kept through power-down together with vhold.
  always_ff @(posedge ref_clk)
    band_q <= band_next;

  // REGISTERED OUTPUTS
  // Control outputs come from flops loaded from the next state, to keep glitches off the analog blocks.
  logic aen_q, pre_q, iso_q, cpen_q, mode_q, cstart_q, cstop_q, ready_q, half_q;
  logic [1:0] band_out;
  logic up_full, dn_full, up_half, dn_half;
  logic aen_next, measuring, searching, pulsing, short_pulse;

  assign measuring   = state_next == ARM || state_next == RUN || state_next == READ;
  assign searching   = !check_next && (measuring || state_next == PULSE);
  assign pulsing     = state_next == PULSE;
  assign aen_next    = state_next != IDLE;
  assign short_pulse = step_next >= FIRST_HALF;

  always_ff @(posedge ref_clk or negedge en)
    if (!en) begin
      {aen_q, pre_q, iso_q, cpen_q, mode_q, cstart_q, cstop_q, ready_q, half_q} <= '0;
      {up_full, dn_full, up_half, dn_half} <= '0;
      band_out <= STRONG;
    end else begin
      aen_q    <= aen_next;
      band_out <= aen_next ? band_next : STRONG;
      pre_q    <= state_next == PRESET;
      iso_q    <= state_next == PRESET || searching;
      cpen_q   <= state_next == PRESET || searching;
      mode_q   <= aen_next && state_next != OPEN && state_next != LOCKED;
      cstart_q <= state_next == RUN || state_next == READ;
      cstop_q  <= state_next == READ;
      ready_q  <= state_next == LOCKED;
      half_q   <= searching && step_next >= LOW_PUMP;
      up_full  <= pulsing && !short_pulse && raise_next;
      dn_full  <= pulsing && !short_pulse && !raise_next;
      up_half  <= pulsing && short_pulse && raise_next;
      dn_half  <= pulsing && short_pulse && !raise_next;
    end

  // HALF-CYCLE PULSE
  // The short pulse is ref_clk high gated by up_half or dn_half. Those fall on the rising edge that ends the
  // slot, while ref_clk is already high, so a falling-edge copy blocks the gate for that clock-to-output delay.
  logic half_seen;

  always_ff @(negedge ref_clk or negedge en)
    if (!en) half_seen <= 1'b0;
    else     half_seen <= up_half | dn_half;

  assign up = up_full | (up_half & ref_clk & ~half_seen);
  assign dn = dn_full | (dn_half & ref_clk & ~half_seen);

  assign aen    = aen_q;
  assign pre    = pre_q;
  assign iso    = iso_q;
  assign cpen   = cpen_q;
  assign half   = half_q;
  assign mode   = mode_q;
  assign cstart = cstart_q;
  assign cstop  = cstop_q;
  assign ready  = ready_q;
  assign band   = band_out;

  // CONVERSION CAPTURE
  // The TSPC counter is dynamic, so done takes a static copy of every input of the code. The reset value is
  // the ring's own reset state (position 0, ck0 high), which encodes to code 0. Calibration measurements are
  // not captured, so code stays 0 until the first conversion after ready.
  logic [4:0] cnt_cap;
  logic [1:0] ext_cap;
  logic       ck0_cap;
  logic [7:0] lat_cap;

  always_ff @(posedge done or negedge en)
    if (!en) begin
      cnt_cap <= 5'd0;
      ext_cap <= 2'd0;
      ck0_cap <= 1'b1;
      lat_cap <= 8'b1110_0001;
    end else if (ready_q) begin
      cnt_cap <= cnt;
      ext_cap <= ext;
      ck0_cap <= ck0;
      lat_cap <= lat;
    end

  // PHASE ENCODER
  // A pattern with a bubble takes the position whose ideal pattern is nearest in Hamming distance, the lowest
  // position winning a tie. A clean pattern has distance 0 to exactly one position.
  function automatic logic [2:0] position(input logic [7:0] bits);
    logic [7:0] ideal, differ;
    logic [3:0] distance, best;
    best     = 4'd15;
    position = 3'd0;
    for (int k = 0; k < 8; k++) begin
      ideal    = (8'b0000_1111 << ((k + 5) % 8)) | (8'b0000_1111 >> (8 - (k + 5) % 8));
      differ   = bits ^ ideal;
      distance = 4'd0;
      for (int b = 0; b < 8; b++) distance = distance + {3'd0, differ[b]};
      if (distance < best) begin
        best     = distance;
        position = 3'(k);
      end
    end
  endfunction

  logic [2:0]  pos;
  logic [10:0] value;  // 8 x count + pos + 8; the correction only adds, so value is at least 8

  assign pos = position(lat_cap);

  // Tap 0 advances the counter on the wrap from position 7 to 0, and ck0 is high for positions 0 to 3.
  // The counter and the sampled ck0 share one held clock, which shows tap 0 up to four positions before the
  // latched position and never after it: it lags tap 0 through the Schmitt buffer and the hold latch, and
  // the buffer's feedback sets its rising trip above the mid-rail crossing at which the latches decide. So
  // ck0 low with the ring in positions 0 to 3 means the count has not yet taken this period's wrap, and ck0
  // high, or a position of 4 to 7, means it has.
  always_comb begin
    value = {1'b0, ext_cap, cnt_cap, pos} + 11'd8;
    if (!ck0_cap && pos <= 3'd3) value = value + 11'd8;
  end

  assign ovf  = value >= 11'd264 || ext_cap != 2'd0;
  assign code = ovf ? 8'd255 : 8'(value - 11'd8);

endmodule
