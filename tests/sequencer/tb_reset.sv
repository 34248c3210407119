// Reset test of the sequencer with unknown inputs.

`timescale 1ns / 1ps

module tb_reset;

  localparam real CLOCK_PERIOD = 50.0;
  localparam int  OUTPUTS      = 9;
  localparam int  PLANNED      = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'bx;
  logic [1:0] row = 'x;
  logic [7:0] data = 'x;
  logic [7:0] DOUT = 'x;
  logic       PFb = 1'bx;

  logic [4:0] A;
  logic       DIN, PGM, RD, TM_EN;
  logic       busy, done, pass;
  logic [7:0] failed_bits;

  sequencer dut (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  string names [OUTPUTS] = '{"A", "DIN", "PGM", "RD", "TM_EN", "busy", "done", "pass", "failed_bits"};

  // An output counts as known only when every planned check found it so
  logic [OUTPUTS-1:0] seen_unknown = '0;
  int checks_run = 0;

  task automatic check_outputs(input string when);
    logic [OUTPUTS-1:0] unknown;
    unknown = {^failed_bits === 1'bx, ^pass === 1'bx, ^done === 1'bx, ^busy === 1'bx,
               ^TM_EN === 1'bx, ^RD === 1'bx, ^PGM === 1'bx, ^DIN === 1'bx, ^A === 1'bx};
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i])
        $display("FAIL at %0t: %s unknown %s", $realtime, names[i], when);
    seen_unknown |= unknown;
    checks_run++;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-up with every input unknown
    repeat (2) @(negedge clk);
    #10 rst_n = 1'b0;
    #1 check_outputs("at once after reset");
    repeat (3) @(negedge clk);
    check_outputs("while clocked in reset");

    // Released with the macro's outputs still unknown
    start = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    check_outputs("one cycle after release");
    repeat (10) @(negedge clk);
    check_outputs("ten cycles after release");

    if (checks_run != PLANNED)
      $display("sequencer.unknown_outputs = %0d", OUTPUTS);
    else
      $display("sequencer.unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

  initial begin
    #(1000 * CLOCK_PERIOD);
    $display("FAIL: no end after 1000 cycles");
    $display("sequencer.unknown_outputs = %0d", OUTPUTS);
    $finish;
  end

endmodule
