`timescale 1ns / 1ps

module buffer_copy #(
    parameter string NAME = "buf_th1"
) (
    input  real source,
    output real out,
    output real residual,
    output real copy_end
);

  import model_pkg::*;

  real offset_low, offset_middle, offset_high;

  initial begin
    offset_low    = model_param($sformatf("%s.offset_low", NAME));
    offset_middle = model_param($sformatf("%s.offset_middle", NAME));
    offset_high   = model_param($sformatf("%s.offset_high", NAME));
    residual      = model_param($sformatf("%s.residual", NAME));
    copy_end      = model_param($sformatf("%s.copy_end", NAME));
  end

  always_comb out = source + across_levels(source, offset_low, offset_middle, offset_high);

endmodule
