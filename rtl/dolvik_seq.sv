// Test-mode sequencer of the Dolvik branch: code pins through in normal mode, the eight parked steps in test mode.
`timescale 1ns / 1ps

// BEHAVIOUR
// Every output is a register, updated on the rising clock edge, so the pins never glitch.
// - Normal mode (test_mode low): G1 G0 follow g1_in g0_in one clock later, PARK, PSEL, busy and step are low.
//   The clock must run for the code pins to pass.
// - Test mode, idle: PARK high, code 00, PSEL low, step 0, busy low. This is the state of the first step, so a
//   run starts with its first step already settled. Entering test mode, ending a run and leaving reset all
//   give this state.
// - A run starts on the first clock edge that sees start high after it was low, in test mode with busy low and
//   hold_count non-zero. Busy rises on that edge and steps 0 to 7 follow, each held exactly hold_count clock
//   cycles: code = step / 2, PSEL = step mod 2. Busy falls, and the idle state returns, hold_count cycles after
//   step 7 began, so busy is high for 8 x hold_count cycles.
// - A start during a run, a start held high, and a start with hold_count 0 are ignored (busy stays low).
// - hold_count is compared on every cycle and should be steady through a run. A step ends on the first edge at
//   which it has been held at least hold_count cycles, so a count lowered mid-step (to 0 too) ends that step on
//   the next edge.
// - test_mode falling ends a run on the next edge and the pins return to the code inputs.
// - rst_n low clears a run at once, without a clock: PARK high, code 00, PSEL low, step 0, busy low. The
//   branch powers up parked. After reset, a start counts only once it has been seen low.
module dolvik_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_mode,
  input  logic        start,
  input  logic [15:0] hold_count,
  input  logic        g1_in,
  input  logic        g0_in,
  output logic        g1,
  output logic        g0,
  output logic        park,
  output logic        psel,
  output logic        busy,
  output logic [2:0]  step
);

  logic        start_seen;   // start as sampled on the last edge
  logic [15:0] held;         // cycles the current step has been held, less one
  logic        step_done;
  logic [2:0]  step_next;

  assign step_done = {1'b0, held} + 17'd1 >= {1'b0, hold_count};
  assign step_next = step + 3'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_seen <= 1'b1;
      held       <= '0;
      busy       <= 1'b0;
      step       <= '0;
      park       <= 1'b1;
      psel       <= 1'b0;
      g1         <= 1'b0;
      g0         <= 1'b0;
    end else begin
      start_seen <= start;

      if (!test_mode) begin
        held <= '0;
        busy <= 1'b0;
        step <= '0;
        park <= 1'b0;
        psel <= 1'b0;
        g1   <= g1_in;
        g0   <= g0_in;
      end else if (!busy) begin
        held <= '0;
        step <= '0;
        park <= 1'b1;
        psel <= 1'b0;
        g1   <= 1'b0;
        g0   <= 1'b0;
        busy <= start && !start_seen && hold_count != '0;
      end else if (!step_done) begin
        held <= held + 16'd1;
      end else if (step == 3'd7) begin
        held <= '0;
        busy <= 1'b0;
        step <= '0;
        psel <= 1'b0;
        g1   <= 1'b0;
        g0   <= 1'b0;
      end else begin
        held <= '0;
        step <= step_next;
        psel <= step_next[0];
        g0   <= step_next[1];
        g1   <= step_next[2];
      end
    end
  end

endmodule
