// Reset test of sikomp_cal for Icarus: a reset held while the clock is stopped must leave no unknown output.
`timescale 1ns / 1ps

module sikomp_cal_reset_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       cal = 1'b0;
  logic       dec = 1'bx;
  logic       mode = 1'b0;
  logic       en = 1'b1;
  logic [1:0] hyst = 2'd3;
  logic [5:0] trim;
  logic       half;
  logic       done;
  logic [2:0] group;

  sikomp_cal dut (.clk, .rst_n, .cal, .dec, .mode, .en, .hyst, .trim, .half, .done, .group);

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // Comparator that trims to code 37 in both modes. Its SR latch holds an unknown value until the first
  // decision.
  always @(posedge clk) #4 dec = trim > 6'd37;

  int unknown_outputs = 0;
  int wrong_results = 0;
  int samples = 0;

  task automatic expect_code(input string where, input logic [10:0] want);
    if ({group, done, half, trim} !== want) begin
      wrong_results++;
      $display("%s: group %b done %b half %b trim %b", where, group, done, half, trim);
    end
  endtask

  task automatic sample(input string where);
    automatic logic [10:0] outputs = {group, done, half, trim};
    samples++;
    for (int i = 0; i < 11; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
    if ($isunknown(outputs))
      $display("unknown at %.1f ns (%s): group %b done %b half %b trim %b", $realtime, where, group, done, half, trim);
  endtask

  initial begin
    // Power-up with the clock stopped
    #5 rst_n = 1'b0;
    #100 sample("reset held, clock stopped");
    expect_code("first reset", {3'b000, 2'b00, 6'b100000});
    #100 rst_n = 1'b1;
    #50 sample("reset released, clock stopped");
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #1 sample("three edges after clock start");
    repeat (80) @(posedge clk);
    #1 sample("after the search");
    expect_code("search after reset", {3'b000, 2'b11, 6'd37});

    // Reset again while the clock is stopped mid-search
    cal = 1'b1;
    repeat (10) @(posedge clk);
    cal = 1'b0;
    clock_on = 1'b0;
    #100 rst_n = 1'b0;
    #50 sample("second reset, clock stopped");
    expect_code("second reset", {3'b000, 2'b00, 6'b100000});
    #50 rst_n = 1'b1;
    #50 clock_on = 1'b1;
    repeat (80) @(posedge clk);
    #1 sample("after the second search");
    expect_code("search after the second reset", {3'b000, 2'b11, 6'd37});

    // Reset with EN low and MODE high while the clock is stopped: nothing runs until EN rises
    clock_on = 1'b0;
    #30 en = 1'b0;
    mode = 1'b1;
    #20 rst_n = 1'b0;
    #50 sample("reset with en low, clock stopped");
    expect_code("reset with en low", {3'b000, 2'b00, 6'b100000});
    #50 rst_n = 1'b1;
    #50 sample("reset released with en low, clock stopped");
    clock_on = 1'b1;
    repeat (200) @(posedge clk);
    #1 sample("200 edges with en low");
    expect_code("no search with en low", {3'b000, 2'b00, 6'b100000});
    en = 1'b1;
    repeat (200) @(posedge clk);
    #1 sample("continuous search after en rose");
    expect_code("continuous search after en rose", {3'b111, 2'b11, 6'd37});

    // Reset with EN high and MODE high while the clock is stopped
    clock_on = 1'b0;
    #100 rst_n = 1'b0;
    #50 sample("reset in continuous mode, clock stopped");
    expect_code("reset in continuous mode", {3'b000, 2'b00, 6'b100000});
    #50 rst_n = 1'b1;
    #50 clock_on = 1'b1;
    repeat (80) @(posedge clk);
    #1 sample("after the continuous search");
    expect_code("continuous search after reset", {3'b111, 2'b11, 6'd37});

    $display("samples = %0d", samples);
    $display("wrong_results = %0d", wrong_results);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
