`timescale 1ns / 1ps

package model_pkg;

  // parameters and seeded noise come from the harness, so one build serves every sample
  import "DPI-C" function real model_param(input string name);
  import "DPI-C" function real model_gauss();

  localparam real COMMON_MODES[3] = '{0.2, 0.6, 1.0};

  // piecewise linear in the input level over the three levels that the block benches use
  function automatic real across_levels(input real level, input real low, input real middle,
                                        input real high);
    if (level <= COMMON_MODES[1])
      return low + (middle - low) * (level - COMMON_MODES[0]) / (COMMON_MODES[1] - COMMON_MODES[0]);
    return middle + (high - middle) * (level - COMMON_MODES[1]) / (COMMON_MODES[2] - COMMON_MODES[1]);
  endfunction

endpackage
