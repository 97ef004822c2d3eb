`timescale 1ns / 1ps

module ctrl_reset_tb;
  localparam real HALF = 25.0;
  localparam int CLOCK_LIMIT = 400;

  logic clk = 1'b0, rst_n, trim = 1'b0;
  logic dec_th1, dec_mid, dec_th2, done;
  logic model_th1, model_mid, model_th2;
  logic [7:0] code;
  logic [39:0] sw;
  real vin = 0.2 + 100.5 * 0.8 / 256.0;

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

  // the comparators' latches hold no known state until they first fire
  logic fired = 1'b0;

  assign {dec_th1, dec_mid, dec_th2} = fired ? {model_th1, model_mid, model_th2} : 3'bxxx;

  always @(posedge sw[ctrl_pkg::CMP_CLK]) #(HALF / 2.0) fired = 1'b1;

  int clocks = 0;

  always begin
    #(HALF) clk = 1'b1;
    clocks++;
    if (clocks > CLOCK_LIMIT) $fatal(1, "ctrl_reset_tb: clock limit of %0d reached", CLOCK_LIMIT);
    #(HALF) clk = 1'b0;
  end

  // unknown bits on every output, just after each edge and in the middle of each half
  logic counting = 1'b0;
  int samples = 0, unknown = 0, failures = 0, strobes = 0;

  function automatic int unknown_bits(input logic [48:0] value);
    int count;
    count = 0;
    for (int index = 0; index < 49; index++)
      if (value[index] === 1'bx || value[index] === 1'bz) count++;
    return count;
  endfunction

  task automatic sample();
    int count;
    count = unknown_bits({code, done, sw});
    samples++;
    unknown += count;
    if (count > 0 && unknown - count < 20)
      $display("unknown at %0t ps: code %b done %b sw %b", $time, code, done, sw);
  endtask

  always @(clk) begin
    #0.001;
    if (counting) sample();
    #(HALF / 2.0 - 0.001);
    if (counting) sample();
  end

  always @(posedge done) strobes++;

  // release phases after a rising edge (ns), near both edges and between them
  real release_offsets[10] = '{-0.001, 0.0, 0.001, 12.5, 24.999, 25.0, 25.001, 37.5, 49.0, 1.0};

  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #0.001 counting = 1'b1;

    for (int index = 0; index < 10; index++) begin
      int first_strobe;

      // reset applied at a different clock of the conversion each time
      if (index > 0) begin
        repeat (index % 8) @(posedge clk);
        #(HALF / 3.0) rst_n = 1'b0;
      end
      repeat (3) @(posedge clk);
      if (release_offsets[index] < 0.0) begin
        @(negedge clk);
        #(HALF + release_offsets[index]);
      end else begin
        #(release_offsets[index]);
      end
      rst_n = 1'b1;

      // a conversion with its strobe must follow every release
      first_strobe = strobes;
      repeat (14) @(posedge clk);
      if (strobes == first_strobe) begin
        failures++;
        $display("no done within 14 clocks of the release at %0t", $time);
      end
    end

    // trim mode held through a reset and its release, then a conversion
    trim = 1'b1;
    @(posedge clk);
    #(HALF / 3.0) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(HALF / 2.0) rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #(HALF / 2.0) trim = 1'b0;
    begin
      int first_strobe;
      first_strobe = strobes;
      repeat (20) @(posedge clk);
      if (strobes < first_strobe + 2) begin
        failures++;
        $display("no conversion within 20 clocks of leaving trim mode at %0t", $time);
      end
    end

    $display("ctrl_reset_tb result: %0d clocks, %0d samples, %0d unknown, %0d failures",
             clocks, samples, unknown, failures);
    $finish;
  end

endmodule
