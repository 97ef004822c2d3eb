`timescale 1ns / 1ps

module dac_network (
    input  logic        settle_step,
    input  logic [39:0] sw,
    input  real         vin_hold,
    input  real         buffer_out[4],
    input  real         buffer_residual[4],
    input  real         buffer_copy_end[4],
    output real         th1,
    output real         th2,
    output real         top1,
    output real         bot1,
    output real         top2,
    output real         bot2,
    output real         end_in
);

  import ctrl_pkg::*;
  import model_pkg::*;

  localparam int T1 = 0, T2 = 1, MID = 2, END = 3;

  real vref1, vref2;
  real c_threshold, c_bridge, c_plate, mid_weight;
  real upper_shift, lower_shift, mid_shift, mid_split, join_share;
  real plate_a, plate_b;
  logic [39:0] last;

  initial begin
    vref1       = model_param("dac.vref1");
    vref2       = model_param("dac.vref2");
    c_threshold = model_param("dac.c_threshold");
    c_bridge    = model_param("dac.c_bridge");
    c_plate     = model_param("dac.c_plate");
    mid_weight  = model_param("dac.mid_weight");
    upper_shift = model_param("dac.upper_shift");
    lower_shift = model_param("dac.lower_shift");
    mid_shift   = model_param("dac.mid_shift");
    mid_split   = model_param("dac.mid_split");
    join_share  = model_param("buf_end.join");
    th1 = 0.0; th2 = 0.0; top1 = 0.0; bot1 = 0.0; top2 = 0.0; bot2 = 0.0;
    plate_a = 0.0; plate_b = 0.0;
    last = '0;
  end

  // buf_end rests on buf_mid's output between uses
  assign end_in = sw[ES_TOP2] ? top2 : sw[ES_BOT2] ? bot2 : buffer_out[MID];

  // a buffer's copy: the new end, less what has not settled, plus the shift as its switch opens
  function automatic real copied(input real node, input int source);
    return buffer_out[source] + buffer_residual[source] * (node - buffer_out[source])
           + buffer_copy_end[source];
  endfunction

  function automatic logic closes(input int index);
    return sw[index] && !last[index];
  endfunction

  function automatic logic opens(input int index);
    return !sw[index] && last[index];
  endfunction

  real joined, sum, difference, mid;

  always @(posedge settle_step) begin

    // buf_end joins a holder with the charge of its input at the rest level
    joined = 0.0;
    if (closes(ES_TOP2)) begin
      joined = join_share * (buffer_out[MID] - top2);
      top2 = top2 + joined;
    end
    if (closes(ES_BOT2)) begin
      joined = join_share * (buffer_out[MID] - bot2);
      bot2 = bot2 + joined;
    end

    // reference pins
    if (sw[RST]) begin
      top2 = vref1; th1 = vref1; bot2 = vref2; th2 = vref2;
    end
    if (sw[R_TOP1]) top1 = vref1;
    if (sw[R_BOT1]) bot1 = vref2;
    if (sw[X_TH1]) th1 = vref2;
    if (sw[X_TH2]) th2 = vref1;

    // copies, each taken once as its output switch closes
    if (sw[EN_T1]) begin
      if (closes(T1_TOP1)) top1 = copied(top1, T1);
      if (closes(T1_BOT1)) bot1 = copied(bot1, T1);
      if (closes(T1_TOP2)) top2 = copied(top2, T1);
      if (closes(T1_BOT2)) bot2 = copied(bot2, T1);
    end
    if (sw[EN_T2]) begin
      if (closes(T2_TOP1)) top1 = copied(top1, T2);
      if (closes(T2_BOT1)) bot1 = copied(bot1, T2);
      if (closes(T2_TOP2)) top2 = copied(top2, T2);
      if (closes(T2_BOT2)) bot2 = copied(bot2, T2);
    end
    if (sw[EN_MID]) begin
      if (closes(M_TOP2)) top2 = copied(top2, MID);
      if (closes(M_BOT2)) bot2 = copied(bot2, MID);
      if (closes(M_TH1)) th1 = copied(th1, MID);
      if (closes(M_TH2)) th2 = copied(th2, MID);
    end
    if (sw[EN_END]) begin
      if (closes(E_TOP1)) top1 = copied(top1, END) + joined;
      if (closes(E_BOT1)) bot1 = copied(bot1, END) + joined;
      if (closes(E_TH1)) th1 = copied(th1, END) + joined;
      if (closes(E_TH2)) th2 = copied(th2, END) + joined;
    end

    // cth3 plates: preset from the new ends, then shorted at their mean
    if (sw[PA_REF]) plate_a = vref1;
    if (sw[PA_TOP1]) plate_a = top1;
    if (sw[PA_TOP2]) plate_a = top2;
    if (sw[PB_REF]) plate_b = vref2;
    if (sw[PB_BOT1]) plate_b = bot1;
    if (sw[PB_BOT2]) plate_b = bot2;
    if (sw[C3_SHORT]) begin
      plate_a = (plate_a + plate_b) / 2.0;
      plate_b = plate_a;
    end

    // mid pair: charge of the two units shared
    if (closes(MID_SHORT)) begin
      mid  = mid_weight * top1 + (1.0 - mid_weight) * bot1;
      top1 = mid;
      bot1 = mid;
    end
    if (opens(MID_SHORT)) begin
      top1 = top1 + mid_shift;
      bot1 = top1 - mid_split;
    end

    // threshold pair bridged by cth3: each island keeps its charge
    //   c_threshold th1 + c_plate plate_a + c_bridge (plate_a - plate_b)
    //     = (c_threshold + c_plate) th1' + c_bridge (th1' - th2'), and alike for th2
    if (closes(C3_SHARE)) begin
      sum = (c_threshold * (th1 + th2) + c_plate * (plate_a + plate_b)) / (c_threshold + c_plate);
      difference = (c_threshold * (th1 - th2) + (c_plate + 2.0 * c_bridge) * (plate_a - plate_b))
                   / (c_threshold + c_plate + 2.0 * c_bridge);
      th1 = (sum + difference) / 2.0;
      th2 = (sum - difference) / 2.0;
      plate_a = th1;
      plate_b = th2;
    end
    if (opens(C3_SHARE)) begin
      if (th1 > th2) begin
        th1 = th1 + upper_shift;
        th2 = th2 + lower_shift;
      end else begin
        th1 = th1 + lower_shift;
        th2 = th2 + upper_shift;
      end
    end

    // trim mode: every reference on the hold node
    if (sw[TRIM_SW]) begin
      th1 = vin_hold; th2 = vin_hold; top1 = vin_hold;
    end

    last = sw;
  end

endmodule
