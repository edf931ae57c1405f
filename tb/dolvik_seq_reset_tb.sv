// Reset test of the test-mode sequencer: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module dolvik_seq_reset_tb;

  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n;
  logic        test_mode;
  logic        start;
  logic [15:0] hold_count;
  logic        g1_in;
  logic        g0_in;
  wire         g1, g0, park, psel, busy;
  wire  [2:0]  step;

  dolvik_seq dut (.*);

  always #10 if (clock_on) clk = ~clk;   // 50 MHz once started

  int unknowns = 0;
  int checks = 0;

  task automatic check(input string where);
    logic [7:0] pins;
    pins = {g1, g0, park, psel, busy, step};
    checks++;
    for (int b = 0; b < 8; b++) begin
      if (pins[b] === 1'bx || pins[b] === 1'bz) begin
        unknowns++;
        $display("UNKNOWN %s t=%0t: g1 g0 park psel busy step = %b %b %b %b %b %b", where, $time, g1, g0, park, psel, busy, step);
        break;
      end
    end
  endtask

  // every output, every cycle, from the first reset on
  logic watching = 1'b0;
  always @(posedge clk) if (watching) #5 check("cycle");

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // waits are bounded by a cycle count, so a wrong sequence ends the test instead of hanging it
  task automatic until_step(input logic [2:0] index, input int most);
    for (int c = 0; c < most && step !== index; c++) cycles(1);
  endtask

  task automatic until_idle(input int most);
    for (int c = 0; c < most && busy !== 1'b0; c++) cycles(1);
  endtask

  task automatic require(input bit condition, input string what);
    if (!condition) $fatal(1, "reset test did not reach its case: %s", what);
  endtask

  initial begin
    // power-on reset with every input unknown and no clock
    {test_mode, start, hold_count, g1_in, g0_in} = 'x;
    rst_n = 1'b0;
    #5 check("reset, no clock, inputs unknown");
    watching = 1'b1;

    // the clock runs while reset holds and the inputs are still unknown
    clock_on = 1'b1;
    cycles(4);

    // inputs set, reset released in normal mode
    {test_mode, start, hold_count, g1_in, g0_in} = {1'b0, 1'b0, 16'd4, 1'b1, 1'b0};
    cycles(1);
    rst_n = 1'b1;
    cycles(6);
    require(g1 === 1'b1 && park === 1'b0, "normal mode after power-on reset");

    // reset released straight into test mode
    rst_n = 1'b0;
    test_mode = 1'b1;
    #3 check("reset asserted in normal mode");
    cycles(2);
    rst_n = 1'b1;
    cycles(4);

    // a run, then reset between edges in step 3
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    until_step(3'd3, 100);
    cycles(1);
    require(busy === 1'b1 && step === 3'd3, "run in step 3");
    @(posedge clk) #7 rst_n = 1'b0;
    #1 check("reset mid-run");
    cycles(3);

    // released with start held high, then a full run
    start = 1'b1;
    rst_n = 1'b1;
    cycles(4);
    start = 1'b0;
    cycles(2);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(2);
    require(busy === 1'b1, "run after reset started");
    until_idle(200);
    require(busy === 1'b0, "run after reset completes");

    // reset mid-run with the clock stopped, then released with the clock still stopped
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    until_step(3'd2, 100);
    require(busy === 1'b1 && step === 3'd2, "second run in step 2");
    clock_on = 1'b0;
    #30 rst_n = 1'b0;
    #5 check("reset mid-run, clock stopped");
    #20 rst_n = 1'b1;
    #5 check("released, clock stopped");
    clock_on = 1'b1;
    cycles(10);

    $display("checks %0d", checks);
    require(checks >= 90, "every cycle checked");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
