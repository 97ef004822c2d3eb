`timescale 1ns / 1ps

module sampler (
    input  logic sample_step,
    input  logic smp,
    input  real  vin,
    input  real  nodes[6],
    output real  hold,
    output real  seen
);

  import model_pkg::*;

  real  pedestal_low, pedestal_middle, pedestal_high;
  real  ktc_sigma;
  real  couple[6], anchor[6];
  logic tracking;

  localparam string NODES[6] = '{"th1", "th2", "top1", "bot1", "top2", "bot2"};

  initial begin
    pedestal_low    = model_param("sampler.pedestal_low");
    pedestal_middle = model_param("sampler.pedestal_middle");
    pedestal_high   = model_param("sampler.pedestal_high");
    ktc_sigma       = model_param("sampler.ktc_sigma");
    foreach (couple[k]) begin
      couple[k] = model_param({"sampler.couple_", NODES[k]});
      anchor[k] = 0.0;
    end
    hold            = 0.0;
    tracking        = 1'b0;
  end

  // the opening of the switch leaves its pedestal and one draw of kT/C on the hold node
  always @(posedge sample_step) begin
    if (smp)
      hold = vin;
    else if (tracking)
      hold = hold + across_levels(hold, pedestal_low, pedestal_middle, pedestal_high)
             + ktc_sigma * model_gauss();
    if (smp)
      anchor = nodes;
    tracking = smp;
  end

  // the opened hold node follows the dac nodes through the wiring between them
  always_comb begin
    seen = hold;
    foreach (couple[k])
      seen = seen + couple[k] * (nodes[k] - anchor[k]);
  end

endmodule
