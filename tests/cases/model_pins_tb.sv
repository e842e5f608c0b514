// Pin-level channel testbench
`timescale 1ps / 1ps

module pins_testbench ();

  logic clk = 1'b0;
  logic [2:0] tau = 3'd2;
  logic gain = 1'b0;
  logic hold = 1'b0;
  logic reset = 1'b0;
  real charge_pc = 0.0;
  real sh;
  real out;
  longint steps = 0;

  noonshaper_pins channel (.clk, .tau, .gain, .hold, .reset, .charge_pc, .sh, .out);

  // 0.25 ns steps
  always #125 clk = ~clk;

  always @(posedge clk)
    steps++;

  // one 10-pe event in the step at 100 ns, OUT read at 600 ns
  initial begin
    repeat (400) @(negedge clk);
    charge_pc = 10 * 0.16;
    @(negedge clk);
    charge_pc = 0.0;
    repeat (1999) @(negedge clk);
    $display("held = %.15g", out);
    $display("steps = %0d", steps);
    $finish;
  end

endmodule
