`timescale 1ns / 1ps

module rutsar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic [5:0] trim_th1,
    input  logic [5:0] trim_mid,
    input  logic [5:0] trim_th2,
    input  real        vin,
    input  real        temperature,
    input  logic       sample_step,
    input  logic       settle_step,
    input  logic       decide_step,
    output logic [7:0] code,
    output logic       done,
    output logic       sampling,
    output logic [39:0] switches,
    output real        probe[8]
);

  import ctrl_pkg::*;

  logic [39:0] sw;
  logic        dec_th1, dec_mid, dec_th2;
  real         vin_hold, vin_seen, th1, th2, top1, bot1, top2, bot2, end_in;
  real         dac_nodes[6];
  real         buffer_out[4], buffer_residual[4], buffer_copy_end[4];

  assign sampling = sw[SMP];
  assign switches = sw;

  // node values for model/probe.py, in the order of its table
  assign probe[0] = vin_seen;
  assign probe[1] = th1;
  assign probe[2] = th2;
  assign probe[3] = top1;
  assign probe[4] = bot1;
  assign probe[5] = top2;
  assign probe[6] = bot2;
  assign probe[7] = end_in;

  ctrl controller (
      .clk, .rst_n, .trim, .dec_th1, .dec_mid, .dec_th2, .code, .done, .sw
  );

  assign dac_nodes = '{th1, th2, top1, bot1, top2, bot2};

  sampler sample_switch (
      .sample_step, .smp(sw[SMP]), .vin, .nodes(dac_nodes), .hold(vin_hold), .seen(vin_seen)
  );

  dac_network dac (
      .settle_step, .sw, .vin_hold, .buffer_out, .buffer_residual, .buffer_copy_end,
      .th1, .th2, .top1, .bot1, .top2, .bot2, .end_in
  );

  // buffers in the order of dac_network's sources
  buffer_copy #(.NAME("buf_th1")) buf_th1 (
      .source(th1), .out(buffer_out[0]), .residual(buffer_residual[0]), .copy_end(buffer_copy_end[0])
  );
  buffer_copy #(.NAME("buf_th2")) buf_th2 (
      .source(th2), .out(buffer_out[1]), .residual(buffer_residual[1]), .copy_end(buffer_copy_end[1])
  );
  buffer_copy #(.NAME("buf_mid")) buf_mid (
      .source(top1), .out(buffer_out[2]), .residual(buffer_residual[2]), .copy_end(buffer_copy_end[2])
  );
  buffer_copy #(.NAME("buf_end")) buf_end (
      .source(end_in), .out(buffer_out[3]), .residual(buffer_residual[3]), .copy_end(buffer_copy_end[3])
  );

  comparator_model #(.NAME("cmp_th1")) cmp_th1 (
      .decide_step, .fire(sw[CMP_CLK]), .inp(vin_seen), .inn(th1), .trim_word(trim_th1),
      .temperature, .decision(dec_th1)
  );
  comparator_model #(.NAME("cmp_mid")) cmp_mid (
      .decide_step, .fire(sw[CMP_CLK]), .inp(vin_seen), .inn(top1), .trim_word(trim_mid),
      .temperature, .decision(dec_mid)
  );
  comparator_model #(.NAME("cmp_th2")) cmp_th2 (
      .decide_step, .fire(sw[CMP_CLK]), .inp(vin_seen), .inn(th2), .trim_word(trim_th2),
      .temperature, .decision(dec_th2)
  );

endmodule
