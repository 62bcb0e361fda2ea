// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam int HALF = 50;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b1;
  logic        dem_en = 1'b1;
  logic [8:0]  trim = 9'd256;
  logic [15:0] ra, rb, rc;
  logic [8:0]  tq;
  logic        smp_en, rst_en, vcmz_en, hold_en, pre_en, su, pdq, ready;

  coeta_sequencer dut (.*);

  wire [64:0] outputs = {ready, pdq, su, pre_en, hold_en, vcmz_en, rst_en, smp_en,
                         tq, rc, rb, ra};

  logic [64:0] unknown = '0;
  int          checks = 0;

  always #HALF clk = ~clk;

  // Record every output bit that is X or Z
  task automatic sample(string when);
    logic [64:0] bad;
    for (int i = 0; i < 65; i++) bad[i] = $isunknown(outputs[i]);
    if (bad != '0) $display("  unknown bits %h %s", bad, when);
    unknown |= bad;
    checks++;
  endtask

  initial begin
    // Assert reset after power-up, when every output may still be unknown
    $display("reset_tb: reset asserted with the clock running");
    #5 rst_n = 1'b0;
    #1 sample("during reset at 6 ns");
    repeat (3) @(negedge clk) sample("during reset");

    $display("reset_tb: reset released, power-down held");
    rst_n = 1'b1;
    repeat (5) @(negedge clk) sample("in power-down");

    $display("reset_tb: power-down released");
    pd = 1'b0;
    repeat (40) @(negedge clk) sample("while active");

    $display("reset_tb: power-down entry through the clearing period");
    pd = 1'b1;
    repeat (3) @(negedge clk) sample("power-down entry");
    pd = 1'b0;
    repeat (5) @(negedge clk) sample("after a second release");

    $display("reset_tb: reset asserted while active");
    #7 rst_n = 1'b0;
    #1 sample("after asynchronous reset");
    repeat (2) @(negedge clk) sample("during reset");
    rst_n = 1'b1;
    repeat (5) @(negedge clk) sample("after release");

    $display("reset_tb: %0d checks", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
