// Self-checking testbench of the test-mode sequencer against a cycle model of the sequence.
`timescale 1ns / 1ps

module dolvik_seq_tb;

  localparam int SEED = 20261222;
  localparam int RANDOM_CYCLES = 40000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        test_mode = 1'b0;
  logic        start = 1'b0;
  logic [15:0] hold_count = 16'd3;
  logic        g1_in = 1'b0;
  logic        g0_in = 1'b0;
  wire         g1, g0, park, psel, busy;
  wire  [2:0]  step;

  dolvik_seq dut (.*);

  always #10 clk = ~clk;   // 50 MHz

  int failures = 0;
  int checks = 0;
  int cycle = 0;

  // REFERENCE MODEL
  // The eight steps as the tester sees them: code G1 G0, then PSEL.
  function automatic logic [2:0] pins_of_step(input int index);
    case (index)
      0: return {2'b00, 1'b0};
      1: return {2'b00, 1'b1};
      2: return {2'b01, 1'b0};
      3: return {2'b01, 1'b1};
      4: return {2'b10, 1'b0};
      5: return {2'b10, 1'b1};
      6: return {2'b11, 1'b0};
      7: return {2'b11, 1'b1};
      default: return 3'bxxx;
    endcase
  endfunction

  bit running;
  int step_index;
  int step_age;        // cycles the model's step has lasted by the next edge
  bit start_before;
  bit exp_g1, exp_g0, exp_park, exp_psel, exp_busy;
  int exp_step;

  // what the model counts, to show that the random part reached each case
  int runs_completed, runs_left_by_mode, runs_cut_by_reset, starts_ignored_in_run, starts_ignored_at_zero;

  function automatic void model_outputs(input bit normal, input bit code1, input bit code0);
    exp_park = !normal;
    exp_busy = !normal && running;
    exp_step = exp_busy ? step_index : 0;
    if (normal) {exp_g1, exp_g0, exp_psel} = {code1, code0, 1'b0};
    else if (running) {exp_g1, exp_g0, exp_psel} = pins_of_step(step_index);
    else {exp_g1, exp_g0, exp_psel} = 3'b000;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      if (running) runs_cut_by_reset++;
      running = 0;
      start_before = 1;
      model_outputs(0, 0, 0);
    end else begin
      if (!test_mode) begin
        if (running) runs_left_by_mode++;
        running = 0;
      end else if (!running) begin
        if (start && !start_before) begin
          if (hold_count == 0) starts_ignored_at_zero++;
          else begin
            running = 1;
            step_index = 0;
            step_age = 1;
          end
        end
      end else begin
        if (start && !start_before) starts_ignored_in_run++;
        if (step_age >= hold_count) begin
          step_index++;
          step_age = 1;
          if (step_index == 8) begin
            running = 0;
            runs_completed++;
          end
        end else begin
          step_age++;
        end
      end
      start_before = start;
      model_outputs(!test_mode, g1_in, g0_in);
    end
  end

  // CHECKER
  task automatic compare(input string where);
    checks++;
    if ({g1, g0, park, psel, busy, step} !== {exp_g1, exp_g0, exp_park, exp_psel, exp_busy, 3'(exp_step)}) begin
      failures++;
      if (failures <= 20)
        $display("MISMATCH %s cycle %0d t=%0t: g1 g0 park psel busy step = %b %b %b %b %b %0d, expected %b %b %b %b %b %0d",
                 where, cycle, $time, g1, g0, park, psel, busy, step,
                 exp_g1, exp_g0, exp_park, exp_psel, exp_busy, exp_step);
    end
  endtask

  always @(posedge clk) begin
    cycle++;
    #5 compare("edge");
  end

  always @(negedge rst_n) #1 compare("reset");

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAILED %s (cycle %0d)", what, cycle);
    end
  endtask

  // STIMULUS
  // Inputs change on the falling edge, half a period from the edges that sample them.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // bounded by a cycle count, so a run that never ends fails instead of hanging the bench
  task automatic until_idle(input int most);
    for (int c = 0; c < most && busy !== 1'b0; c++) cycles(1);
    expect_true(busy === 1'b0, "run ended");
  endtask

  task automatic pulse_start;
    start = 1'b1;
    cycles(1);
    start = 1'b0;
  endtask

  // One run observed from the pins alone: each step in order, each held exactly hold cycles.
  task automatic observe_run(input int hold);
    logic [5:0] sampled;
    hold_count = 16'(hold);
    start = 1'b1;
    for (int s = 0; s < 8; s++) begin
      for (int c = 0; c < hold; c++) begin
        @(posedge clk) #5;
        start = 1'b0;
        sampled = {g1, g0, psel, step};
        expect_true(busy === 1'b1 && park === 1'b1, $sformatf("busy and PARK high in step %0d, hold %0d", s, hold));
        expect_true(sampled === {pins_of_step(s), 3'(s)}, $sformatf("step %0d pins, hold %0d", s, hold));
      end
    end
    @(posedge clk) #5;
    expect_true(busy === 1'b0 && park === 1'b1 && {g1, g0, psel, step} === 6'b0,
                $sformatf("idle after the run, hold %0d", hold));
    @(negedge clk);
  endtask

  task automatic reset_pulse(input real at_ns, input int length);
    #(at_ns) rst_n = 1'b0;
    cycles(length);
    rst_n = 1'b1;
  endtask

  task automatic directed;
    // normal mode passes every code
    rst_n = 1'b1;
    cycles(2);
    for (int code = 0; code < 4; code++) begin
      {g1_in, g0_in} = 2'(code);
      cycles(2);
      expect_true({g1, g0, park, psel, busy} === {2'(code), 3'b000}, $sformatf("code %0d passed in normal mode", code));
    end

    // a start in normal mode does nothing
    pulse_start();
    cycles(3);
    expect_true(busy === 1'b0 && park === 1'b0, "start ignored in normal mode");

    // test mode idle, then runs of 1, 2, 3 and 7 cycles a step
    test_mode = 1'b1;
    cycles(2);
    expect_true({g1, g0, park, psel, busy, step} === 8'b0010_0000, "idle in test mode");
    observe_run(1);
    observe_run(2);
    observe_run(3);
    cycles(4);
    observe_run(7);

    // back to back: a start on the edge after busy falls
    hold_count = 2;
    pulse_start();
    until_idle(40);
    pulse_start();
    cycles(18);

    // a count of 0 starts nothing
    hold_count = 0;
    pulse_start();
    cycles(5);
    expect_true(busy === 1'b0, "start ignored with a count of 0");

    // a start during a run is ignored and a held start runs once
    hold_count = 4;
    pulse_start();
    cycles(9);
    pulse_start();
    cycles(30);
    expect_true(busy === 1'b0, "second start ignored during the run");
    start = 1'b1;
    cycles(80);
    expect_true(busy === 1'b0, "held start runs once");
    start = 1'b0;

    // the count lowered mid-step, and to 0
    hold_count = 10;
    pulse_start();
    cycles(25);
    hold_count = 3;
    cycles(5);
    hold_count = 0;
    cycles(3);
    hold_count = 10;
    cycles(80);

    // test mode left mid-run
    hold_count = 5;
    {g1_in, g0_in} = 2'b10;
    pulse_start();
    cycles(17);
    test_mode = 1'b0;
    cycles(3);
    expect_true({g1, g0, park, psel, busy, step} === 8'b1000_0000, "normal mode right after a run is left");
    test_mode = 1'b1;
    cycles(3);

    // reset mid-run, between edges, then a start held through release
    pulse_start();
    reset_pulse(13.0, 2);
    expect_true(busy === 1'b0 && park === 1'b1, "run cleared by reset");
    cycles(3);
    start = 1'b1;
    reset_pulse(7.0, 1);
    cycles(5);
    expect_true(busy === 1'b0, "start held through reset release ignored");
    start = 1'b0;
    cycles(2);
    pulse_start();
    cycles(3);
    expect_true(busy === 1'b1, "start after reset runs");
    until_idle(200);

    // the longest count, first step only
    hold_count = 16'hffff;
    pulse_start();
    cycles(65534);
    expect_true(step === 3'd0 && busy === 1'b1, "step 0 held through 65535 cycles");
    cycles(1);
    expect_true(step === 3'd1, "step 1 after 65535 cycles");
    test_mode = 1'b0;
    cycles(2);
  endtask

  int seed = SEED;

  function automatic int unsigned below(input int unsigned limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic random_part;
    int unsigned draw;
    for (int c = 0; c < RANDOM_CYCLES; c++) begin
      @(negedge clk);
      draw = below(1000);

      if (test_mode ? draw < 2 : draw < 30) test_mode = !test_mode;

      if (start) start = below(4) == 0;
      else start = below(25) == 0;

      if (!busy && start) begin
        case (below(8))
          0: hold_count = 0;
          1, 2: hold_count = 1;
          3: hold_count = 2;
          4: hold_count = 3;
          5: hold_count = 16'(below(40));
          default: hold_count = 16'(1 + below(6));
        endcase
      end else if (below(400) == 0) begin
        hold_count = 16'(below(8));
      end

      if (below(3) == 0) {g1_in, g0_in} = 2'(below(4));

      // reset asserted between edges, away from the sampling edge and the checker
      if (below(1500) == 0) begin
        if (below(2)) #(1 + below(7));
        else #(11 + below(3));
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
      end
    end
  endtask

  initial begin
    rst_n = 1'b0;
    #5 compare("power-on reset");
    directed();
    random_part();

    // the random part must have reached every case
    expect_true(runs_completed >= 100, $sformatf("runs completed %0d of at least 100", runs_completed));
    expect_true(runs_left_by_mode >= 10, $sformatf("runs left by test mode %0d of at least 10", runs_left_by_mode));
    expect_true(runs_cut_by_reset >= 5, $sformatf("runs cut by reset %0d of at least 5", runs_cut_by_reset));
    expect_true(starts_ignored_in_run >= 50, $sformatf("starts ignored in a run %0d of at least 50", starts_ignored_in_run));
    expect_true(starts_ignored_at_zero >= 10, $sformatf("starts ignored at count 0 %0d of at least 10", starts_ignored_at_zero));
    expect_true(checks > RANDOM_CYCLES, "every cycle checked");

    $display("checks %0d; runs completed %0d, left by test mode %0d, cut by reset %0d; starts ignored in a run %0d, at count 0 %0d",
             checks, runs_completed, runs_left_by_mode, runs_cut_by_reset, starts_ignored_in_run, starts_ignored_at_zero);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
