`timescale 1ns / 1ps

module comparator_model #(
    parameter string NAME = "cmp_th1"
) (
    input  logic       decide_step,
    input  logic       fire,
    input  real        inp,
    input  real        inn,
    input  logic [5:0] trim_word,
    input  real        temperature,
    output logic       decision
);

  import model_pkg::*;

  // threshold tables at the trim temperature and at the corner, for each level and code
  real offset_trim[3][64];
  real offset_corner[3][64];
  real trim_celsius, corner_celsius;
  real noise_trim, noise_corner;

  initial begin
    trim_celsius   = model_param("trim_celsius");
    corner_celsius = model_param("corner_celsius");
    noise_trim     = model_param($sformatf("%s.noise_trim", NAME));
    noise_corner   = model_param($sformatf("%s.noise_corner", NAME));
    for (int level = 0; level < 3; level++)
      for (int code = 0; code < 64; code++) begin
        offset_trim[level][code]   = model_param($sformatf("%s.offset_trim.%0d.%0d", NAME, level, code));
        offset_corner[level][code] = model_param($sformatf("%s.offset_corner.%0d.%0d", NAME, level, code));
      end
    decision = 1'b0;
  end

  // linear in temperature between the two tables
  function automatic real between(input real at_trim, input real at_corner);
    if (corner_celsius == trim_celsius) return at_corner;
    return at_trim + (at_corner - at_trim) * (temperature - trim_celsius)
           / (corner_celsius - trim_celsius);
  endfunction

  real offset, sigma;

  // one noise draw for each decision
  always @(posedge decide_step)
    if (fire) begin
      offset = between(across_levels(inp, offset_trim[0][trim_word], offset_trim[1][trim_word],
                                     offset_trim[2][trim_word]),
                       across_levels(inp, offset_corner[0][trim_word], offset_corner[1][trim_word],
                                     offset_corner[2][trim_word]));
      sigma = between(noise_trim, noise_corner);
      decision = inp - inn - offset + sigma * model_gauss() > 0.0;
    end

endmodule
