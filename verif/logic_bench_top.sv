`timescale 1ns / 1ps

// sar_logic around the real-number model with its noise off, for the cocotb bench
module logic_bench_top #(
    parameter PARAMETERS = "model_parameters.txt"
) (
    input  logic       clk,
    input  logic       start,
    input  logic       rst_n,
    input  logic       pd,
    input  real        vin,
    output logic       sample,
    output logic       sample_b,
    output logic       rejoin,
    output logic       compare,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic       latch_clk,
    output logic [9:0] data,
    output logic       done
);

  logic cmp_p, cmp_n;

  sar_logic logic_core (.*);
  sar_adc_model #(.PARAMETERS(PARAMETERS), .NOISE(1'b0), .SEED(1)) analog (.*);

endmodule
