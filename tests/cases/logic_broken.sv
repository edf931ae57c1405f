// Unit-test input: a sequencer source that does not compile.
module dolvik_seq (input logic clk
endmodule
