`timescale 1ns / 1ps

module sampler (
    input  logic sample_step,
    input  logic smp,
    input  real  vin,
    output real  hold
);

  import model_pkg::*;

  real  pedestal_low, pedestal_middle, pedestal_high;
  real  ktc_sigma;
  logic tracking;

  initial begin
    pedestal_low    = model_param("sampler.pedestal_low");
    pedestal_middle = model_param("sampler.pedestal_middle");
    pedestal_high   = model_param("sampler.pedestal_high");
    ktc_sigma       = model_param("sampler.ktc_sigma");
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
    tracking = smp;
  end

endmodule
