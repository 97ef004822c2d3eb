`timescale 1ns / 1ps

module ctrl_tb;
  import ctrl_pkg::*;

  localparam int CLOCK_LIMIT = 12000;
  localparam real PROBE = 1.0;
  localparam int PRINT_LIMIT = 20;

  typedef enum int {VTOP1, VBOT1, VTOP2, VBOT2, VTH1, VTH2} node_t;
  typedef enum int {BUF_TH1, BUF_TH2, BUF_MID, BUF_END} buffer_t;

  real half = 0.0;
  int half_ps;
  int clocks = 0;

  logic clk = 1'b0, rst_n = 1'b0, trim = 1'b0;
  logic dec_th1, dec_mid, dec_th2, done;
  logic model_th1, model_mid, model_th2;
  logic [7:0] code;
  logic [39:0] sw;
  real vin = 0.2;
  int input_code = 0;

  ctrl dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .trim   (trim),
      .dec_th1(dec_th1),
      .dec_mid(dec_mid),
      .dec_th2(dec_th2),
      .code   (code),
      .done   (done),
      .sw     (sw)
  );

  dac_model dac (
      .clk    (clk),
      .sw     (sw),
      .vin    (vin),
      .dec_th1(model_th1),
      .dec_mid(model_mid),
      .dec_th2(model_th2)
  );

  // the ideal comparators see equal inputs in trim mode and always decide low, so a seeded
  // pattern stands in for their offset and noise while the trim switches are closed
  logic [15:0] lfsr = 16'hace1;
  logic [2:0]  offset_flip = 3'b000;
  logic        compare_clock;

  assign compare_clock = sw[CMP_CLK];
  assign {dec_th1, dec_mid, dec_th2} = {model_th1, model_mid, model_th2} ^ offset_flip;

  always @(posedge compare_clock) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    offset_flip = sw[TRIM_SW] ? lfsr[2:0] : 3'b000;
  end

  // clock, limited by count
  initial begin
    wait (half > 0.0);
    forever begin
      #(half) clk = 1'b1;
      clocks++;
      if (clocks > CLOCK_LIMIT) $fatal(1, "ctrl_tb: clock limit of %0d reached", CLOCK_LIMIT);
      #(half) clk = 1'b0;
    end
  end

  // counts
  int checks = 0, failures = 0, printed = 0;
  int conversions = 0, samplings = 0, strobes = 0;

  function automatic void fail(input string message);
    failures++;
    if (printed < PRINT_LIMIT) $display("mismatch at %0t ps: %s", $time, message);
    printed++;
  endfunction

  // outputs move at clock edges alone, or as the reset is applied
  realtime reset_time = -1.0;

  always @(sw or done or code) begin
    real halves;
    halves = $realtime / half;
    if (half > 0.0 && $realtime != reset_time
        && (halves - $floor(halves + 0.5) > 1.0e-6 || $floor(halves + 0.5) - halves > 1.0e-6))
      fail($sformatf("outputs moved away from a clock edge"));
  end

  // reference switch states, from the architecture's tables

  function automatic int enable_of(input buffer_t buffer);
    case (buffer)
      BUF_TH1: return EN_T1;
      BUF_TH2: return EN_T2;
      BUF_MID: return EN_MID;
      default: return EN_END;
    endcase
  endfunction

  function automatic int output_of(input buffer_t buffer, input node_t node);
    case (buffer)
      BUF_TH1:
      case (node)
        VTOP1: return T1_TOP1;
        VBOT1: return T1_BOT1;
        VTOP2: return T1_TOP2;
        VBOT2: return T1_BOT2;
        default: return -1;
      endcase
      BUF_TH2:
      case (node)
        VTOP1: return T2_TOP1;
        VBOT1: return T2_BOT1;
        VTOP2: return T2_TOP2;
        VBOT2: return T2_BOT2;
        default: return -1;
      endcase
      BUF_MID:
      case (node)
        VTOP2: return M_TOP2;
        VBOT2: return M_BOT2;
        VTH1:  return M_TH1;
        VTH2:  return M_TH2;
        default: return -1;
      endcase
      default:
      case (node)
        VTOP1: return E_TOP1;
        VBOT1: return E_BOT1;
        VTH1:  return E_TH1;
        VTH2:  return E_TH2;
        default: return -1;
      endcase
    endcase
  endfunction

  function automatic logic [39:0] copy(input logic [39:0] state, input buffer_t buffer,
                                       input node_t node);
    logic [39:0] result;
    int index;
    result = state;
    index  = output_of(buffer, node);
    if (index < 0) $fatal(1, "ctrl_tb: no switch from %s to %s", buffer.name(), node.name());
    result[index] = 1'b1;
    result[enable_of(buffer)] = 1'b1;
    return result;
  endfunction

  function automatic logic [39:0] track_reference(input logic second_half);
    logic [39:0] state;
    state = '0;
    state[SMP] = 1'b1;
    state[RST] = 1'b1;
    state[R_TOP1] = 1'b1;
    state[R_BOT1] = 1'b1;
    state[ES_REST] = 1'b1;
    if (second_half) begin
      state[C3_SHORT] = 1'b1;
    end else begin
      state[PA_REF] = 1'b1;
      state[PB_REF] = 1'b1;
    end
    return state;
  endfunction

  function automatic logic [39:0] share_reference();
    logic [39:0] state;
    state = '0;
    state[MID_SHORT] = 1'b1;
    state[C3_SHARE] = 1'b1;
    state[ES_REST] = 1'b1;
    return state;
  endfunction

  function automatic logic [39:0] compare_reference();
    logic [39:0] state;
    state = '0;
    state[CMP_CLK] = 1'b1;
    state[ES_REST] = 1'b1;
    return state;
  endfunction

  // U and W are the threshold nodes above and below vmid before the step
  function automatic logic [39:0] recycle_reference(input logic [1:0] step_code,
                                                    input logic swapped, input logic first);
    logic [39:0] state;
    node_t upper, lower;
    buffer_t buffer_upper, buffer_lower;
    upper        = swapped ? VTH2 : VTH1;
    lower        = swapped ? VTH1 : VTH2;
    buffer_upper = swapped ? BUF_TH2 : BUF_TH1;
    buffer_lower = swapped ? BUF_TH1 : BUF_TH2;
    state        = '0;

    case (step_code)
      2'd3: begin
        if (first) begin
          // step 1 takes VREF1 from its pin, and W is vth2 there
          state[R_TOP1] = 1'b1;
          state[X_TH2]  = 1'b1;
        end else begin
          state[ES_TOP2] = 1'b1;
          state = copy(state, BUF_END, VTOP1);
          state = copy(state, BUF_END, lower);
        end
        state = copy(state, buffer_upper, VBOT1);
        state = copy(state, buffer_upper, VBOT2);
        state[PA_TOP1] = 1'b1;
        state[PB_BOT2] = 1'b1;
      end
      2'd2: begin
        state = copy(state, buffer_upper, VBOT1);
        state = copy(state, buffer_upper, VTOP2);
        state = copy(state, BUF_MID, VBOT2);
        state = copy(state, BUF_MID, lower);
        state[PA_TOP2] = 1'b1;
        state[PB_BOT2] = 1'b1;
      end
      2'd1: begin
        state = copy(state, BUF_MID, VTOP2);
        state = copy(state, BUF_MID, upper);
        state = copy(state, buffer_lower, VBOT1);
        state = copy(state, buffer_lower, VBOT2);
        state[PA_TOP2] = 1'b1;
        state[PB_BOT2] = 1'b1;
      end
      default: begin
        state = copy(state, buffer_lower, VTOP1);
        state = copy(state, buffer_lower, VTOP2);
        if (first) begin
          // step 1 takes VREF2 from its pin, and U is vth1 there
          state[R_BOT1] = 1'b1;
          state[X_TH1]  = 1'b1;
        end else begin
          state[ES_BOT2] = 1'b1;
          state = copy(state, BUF_END, VBOT1);
          state = copy(state, BUF_END, upper);
        end
        state[PA_TOP2] = 1'b1;
        state[PB_BOT1] = 1'b1;
      end
    endcase

    if (!state[EN_END]) state[ES_REST] = 1'b1;
    return state;
  endfunction

  function automatic logic [39:0] hold_reference(input logic [39:0] recycle);
    logic [39:0] state;
    state = recycle;
    state[PA_TOP1] = 1'b0;
    state[PA_TOP2] = 1'b0;
    state[PB_BOT2] = 1'b0;
    state[PB_BOT1] = 1'b0;
    state[C3_SHORT] = 1'b1;
    return state;
  endfunction

  function automatic logic [39:0] trim_reference(input logic fire);
    logic [39:0] state;
    state = '0;
    state[SMP] = 1'b1;
    state[TRIM_SW] = 1'b1;
    state[CMP_CLK] = fire;
    return state;
  endfunction

  // reference sequence

  int         position = -1;       // clock within the conversion, -1 while waiting for a track
  logic       trim_registered = 1'b0;
  logic       track_first_half = 1'b0;
  logic       whole_track = 1'b0;
  logic       strobe_due = 1'b0;   // the last half fired in trim mode with the pin high
  logic       swap = 1'b0;
  logic [7:0] target = '0;
  logic [39:0] recycle_expected = '0;

  function automatic logic [1:0] step_of(input int step);
    return target[9 - 2 * step -: 2];
  endfunction

  task automatic check_half(input string half_name, input logic [39:0] expected,
                            input logic expected_done, input logic [7:0] expected_code);
    checks += 2;
    if (sw !== expected)
      fail($sformatf("%s at position %0d: sw %h, expected %h (differs in %h)", half_name,
                     position, sw, expected, sw ^ expected));
    if (done !== expected_done)
      fail($sformatf("%s at position %0d: done %b, expected %b", half_name, position, done,
                     expected_done));
    if (expected_done) begin
      checks++;
      if (code !== expected_code)
        fail($sformatf("%s at position %0d: code %0d, expected %0d", half_name, position, code,
                       expected_code));
    end
  endtask

  // the swap flag as the recycle half shows it: the threshold buffer on
  task automatic check_swap(input logic [1:0] step_code);
    logic upper_on_th1;
    checks++;
    upper_on_th1 = step_code[1] ? sw[EN_T1] && !sw[EN_T2] : sw[EN_T2] && !sw[EN_T1];
    if (upper_on_th1 !== !swap)
      fail($sformatf("recycle at position %0d, step code %0d: swap shown %b, expected %b",
                     position, step_code, !upper_on_th1, swap));
  endtask

  always @(posedge clk) begin
    logic even_trim, fired_pin, in_reset;
    logic [2:0] decisions;

    // the even half decodes the mode registered at the edge before
    even_trim = trim_registered;
    trim_registered = rst_n && trim;
    in_reset = !rst_n;
    decisions = {dec_th2, dec_mid, dec_th1};
    fired_pin = strobe_due;
    strobe_due = 1'b0;
    #(PROBE);
    track_first_half = 1'b0;

    if (in_reset || !rst_n) begin
      position = -1;
      whole_track = 1'b0;
      check_half("reset", track_reference(1'b0), 1'b0, '0);
    end else if (even_trim) begin
      position = -1;
      whole_track = 1'b0;
      if (fired_pin) strobes++;
      check_half("trim", trim_reference(1'b0), fired_pin, {5'd0, decisions});
    end else if (position == -1 && !whole_track) begin
      track_first_half = sw === track_reference(1'b0);
      check_half("waiting track", track_reference(1'b0), 1'b0, '0);
    end else begin
      if (position == -1 || position == 0) begin
        // sampling edge
        position = 1;
        target = input_code[7:0];
        swap = 1'b0;
        samplings++;
      end else begin
        position = (position + 1) % 8;
      end
      whole_track = 1'b0;

      if (position == 0) begin
        conversions++;
        check_half("track", track_reference(1'b0), 1'b1, target);
      end else if (position % 2 == 1) begin
        check_half("share", share_reference(), 1'b0, '0);
      end else begin
        recycle_expected = recycle_reference(step_of(position / 2), swap, position == 2);
        check_half("recycle", recycle_expected, 1'b0, '0);
        check_swap(step_of(position / 2));
        if (step_of(position / 2) == 2'd3 || step_of(position / 2) == 2'd0) swap = !swap;
      end
    end
  end

  always @(negedge clk) begin
    logic odd_trim, pin, in_reset;
    odd_trim = trim_registered;
    pin = trim;
    in_reset = !rst_n;
    #(PROBE);

    if (in_reset || !rst_n) begin
      position = -1;
      whole_track = 1'b0;
      check_half("reset", track_reference(1'b0), 1'b0, '0);
    end else if (odd_trim) begin
      position = -1;
      whole_track = 1'b0;
      strobe_due = pin;
      check_half("trim fire", trim_reference(1'b1), 1'b0, '0);
    end else if (position == -1) begin
      // reset and trim mode leave through track halves, and a whole track starts a conversion
      checks += 2;
      if (sw === track_reference(1'b1)) begin
        whole_track = track_first_half;
      end else begin
        whole_track = 1'b0;
        if (sw !== track_reference(1'b0))
          fail($sformatf("waiting: sw %h is no track state", sw));
      end
      if (done !== 1'b0) fail("waiting: done high");
    end else if (position == 0) begin
      check_half("track", track_reference(1'b1), 1'b1, target);
    end else if (position % 2 == 1) begin
      check_half("compare", compare_reference(), 1'b0, '0);
    end else begin
      check_half("hold", hold_reference(recycle_expected), 1'b0, '0);
    end
  end

  // stimulus

  task automatic set_input(input int value);
    input_code = value;
    vin = 0.2 + (value + 0.5) * 0.8 / 256.0;
  endtask

  // returns just after the probe of a rising edge
  task automatic await_count(ref int counter, input int count, input int budget,
                             input string what);
    int start, waited;
    start  = counter;
    waited = 0;
    while (counter < start + count && waited < budget) begin
      @(posedge clk);
      #(2 * PROBE);
      waited++;
    end
    if (counter < start + count) fail($sformatf("%s: %0d in %0d clocks, expected %0d", what,
                                                counter - start, budget, count));
  endtask

  // to an offset after the rising edge that lies some clocks after the last one
  realtime last_rise = 0;

  always @(posedge clk) last_rise = $realtime;

  task automatic to_phase(input int clocks_ahead, input real offset);
    realtime at;
    at = last_rise + clocks_ahead * 2.0 * half + offset;
    if (at <= $realtime) $fatal(1, "ctrl_tb: phase %0t lies in the past", at);
    #(at - $realtime);
  endtask

  real offsets[6];
  real pulse_widths[4] = '{0.04, 0.4, 0.9, 1.3};
  int  expected_conversions;

  initial begin
    if (!$value$plusargs("half_ps=%d", half_ps)) $fatal(1, "ctrl_tb: +half_ps missing");
    half = half_ps / 1000.0;

    // near and away from both edges
    offsets = '{0.001, half / 2.0, half - 0.001, half + 0.001, 1.5 * half, 2.0 * half - 0.001};

    // reset
    set_input(0);
    repeat (3) @(posedge clk);
    #(half / 2.0) rst_n = 1'b1;

    // every code, input at the code's centre
    for (int n = 0; n < 256; n++) begin
      set_input(n);
      await_count(samplings, 1, 12, "samplings");
    end
    await_count(conversions, 1, 10, "last conversion");
    if (conversions != 256) fail($sformatf("%0d conversions of 256 codes", conversions));

    // trim mode entered at every clock of a conversion and left at six phases
    for (int index = 0; index < 48; index++) begin
      set_input((37 + 29 * index) % 256);
      await_count(conversions, 1, 20, "conversions before trim mode");
      to_phase(1 + index % 8, offsets[(index / 8 + index) % 6]);
      trim = 1'b1;
      to_phase(2 + index % 3, offsets[index / 8]);
      trim = 1'b0;
      await_count(conversions, 2, 24, "conversions after trim mode");
    end

    // trim mode entered again before the first conversion after it
    for (int index = 0; index < 12; index++) begin
      set_input((201 + 13 * index) % 256);
      await_count(conversions, 1, 20, "conversions before trim mode");
      to_phase(1 + index % 4, offsets[index % 6]);
      trim = 1'b1;
      to_phase(2, offsets[(index + 3) % 6]);
      trim = 1'b0;
      to_phase(1 + index % 6, offsets[(index + 1) % 6]);
      trim = 1'b1;
      to_phase(1, offsets[(index + 2) % 6]);
      trim = 1'b0;
      await_count(conversions, 2, 24, "conversions after trim mode");
    end

    // trim pulses shorter than a clock
    for (int index = 0; index < 24; index++) begin
      set_input((90 + 41 * index) % 256);
      await_count(conversions, 1, 20, "conversions before a trim pulse");
      to_phase(1 + index % 8, offsets[index % 6]);
      trim = 1'b1;
      #(pulse_widths[index % 4] * half);
      trim = 1'b0;
      await_count(conversions, 2, 24, "conversions after a trim pulse");
    end

    // reset applied at every clock of a conversion and released near both edges
    for (int index = 0; index < 16; index++) begin
      set_input((150 + 53 * index) % 256);
      await_count(conversions, 1, 20, "conversions before a reset");
      to_phase(1 + index % 8, offsets[(index + 2) % 6]);
      reset_time = $realtime;
      rst_n = 1'b0;
      to_phase(1 + index % 3, offsets[index % 6]);
      rst_n = 1'b1;
      await_count(conversions, 2, 24, "conversions after a reset");
    end

    if (strobes < 100) fail($sformatf("%0d trim-mode decisions strobed", strobes));
    $display("ctrl_tb result: %0d clocks, %0d checks, %0d failures", clocks, checks, failures);
    $finish;
  end

endmodule
