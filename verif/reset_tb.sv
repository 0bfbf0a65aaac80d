`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic start = 1'bx;
  logic rst_n = 1'bx;
  logic pd = 1'bx;
  logic cmp_p = 1'bx;
  logic cmp_n = 1'bx;
  logic sample, sample_b, rejoin, compare, latch_clk, done;
  logic [9:0] dac_p, dac_n, data;

  sar_logic dut (.*);

  always #31.25 clk = ~clk;

  // every output bit that is x or z, counted at each check
  function automatic int unknown_bits();
    logic [35:0] outputs;
    outputs = {sample, sample_b, rejoin, compare, latch_clk, done, dac_p, dac_n, data};
    unknown_bits = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown_bits++;
  endfunction

  int unknown = 0;

  initial begin
    // reset asserted while every other input is still unknown
    #1 rst_n = 1'b0;
    #9 unknown += unknown_bits();
    repeat (3) @(negedge clk) unknown += unknown_bits();

    // inputs settle, reset released, outputs must stay known through idle cycles
    start = 1'b0;
    pd = 1'b0;
    cmp_p = 1'b0;
    cmp_n = 1'b1;
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(negedge clk) unknown += unknown_bits();

    // reset in the middle of a conversion
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (8) @(negedge clk);
    rst_n = 1'b0;
    #1 unknown += unknown_bits();
    @(negedge clk) unknown += unknown_bits();

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
