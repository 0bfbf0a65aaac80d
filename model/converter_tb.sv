`timescale 1ns / 1ps

// sar_logic around the model, converting one input a conversion from a file of volts
module converter_tb #(
    parameter PARAMETERS = "model_parameters.txt",
    parameter INPUTS = "inputs.txt",
    parameter CODES = "codes.txt",
    parameter bit NOISE = 1'b1,
    parameter integer SEED = 1
);

  localparam real PERIOD_NS = 62.5;
  localparam integer MAX_INPUTS = 1 << 16;

  logic clk = 1'b0;
  logic start = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic cmp_p, cmp_n, sample, sample_b, rejoin, compare, latch_clk, done;
  logic [9:0] dac_p, dac_n, data;
  real vin = 0.0;

  sar_logic logic_core (.*);
  sar_adc_model #(.PARAMETERS(PARAMETERS), .NOISE(NOISE), .SEED(SEED)) analog (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  real inputs[MAX_INPUTS];
  integer count = 0;
  integer next = 0;
  integer converted = 0;
  integer codes_file;

  initial begin : read_inputs
    integer file, fields;
    real value;
    file = $fopen(INPUTS, "r");
    if (file == 0) $fatal(1, "converter_tb: cannot open %0s", INPUTS);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%f\n", value);
      if (fields != 1) $fatal(1, "converter_tb: %0s: unreadable line after %0d inputs", INPUTS, count);
      if (count == MAX_INPUTS) $fatal(1, "converter_tb: %0s holds more than %0d inputs", INPUTS, MAX_INPUTS);
      inputs[count] = value;
      count = count + 1;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "converter_tb: %0s holds no input", INPUTS);
    codes_file = $fopen(CODES, "w");
  end

  // each input is applied as tracking begins and held until the switches open
  always @(posedge sample) begin
    vin = next < count ? inputs[next] : 0.0;
    next = next + 1;
  end

  always @(negedge clk) begin
    if (done && converted < count) begin
      $fdisplay(codes_file, "%0d", data);
      converted = converted + 1;
      if (converted == count) begin
        $fclose(codes_file);
        $finish;
      end
    end
  end

  // back-to-back conversions from start held high
  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    #(PERIOD_NS * 17 * (count + 2));
    $fatal(1, "converter_tb: %0d of %0d conversions finished", converted, count);
  end

endmodule
