// Self-checking testbench of the sequencer around the macro model.

`timescale 1ns / 1ps

module tb_sequencer;

  localparam real CLOCK_PERIOD = 50.0;
  localparam int  PGM_CYCLES   = 20;
  localparam int  RD_CYCLES    = 5;
  localparam int  CYCLE_LIMIT  = 5000;
  localparam int  PLANNED      = 44;

  localparam real R_WEAK    = 20.0e3;
  localparam real R_PARTIAL = 10.0e3;
  localparam real R_GOOD    = 150.0e3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [1:0] row = '0;
  logic [7:0] data = '0;

  logic [4:0] A;
  logic       DIN, PGM, RD, TM_EN, PFb;
  logic [7:0] DOUT;
  logic       busy, done, pass;
  logic [7:0] failed_bits;

  sequencer #(.PGM_CYCLES(PGM_CYCLES), .RD_CYCLES(RD_CYCLES)) dut (.*);

  // The macro's RSTb comes from the same power-on reset as the sequencer's.
  macro_model model (.RSTb(rst_n), .*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Bookkeeping
  int checks_run = 0;
  int checks_passed = 0;
  int cycles = 0;
  int pgm_pulses = 0;
  int rd_pulses = 0;
  logic [4:0] last_pulse_address;
  logic       last_pulse_din;
  bit reported = 0;

  always @(posedge PGM) begin
    pgm_pulses++;
    last_pulse_address = A;
    last_pulse_din = DIN;
  end

  always @(posedge RD) rd_pulses++;

  task automatic check(input logic condition, input string what);
    checks_run++;
    if (condition === 1'b1)
      checks_passed++;
    else
      $display("FAIL at %0t: %s", $realtime, what);
  endtask

  task automatic report();
    int failures;
    if (reported)
      return;
    reported = 1;
    failures = PLANNED - checks_passed + model.protocol_errors;
    if (checks_run > PLANNED)
      failures += checks_run - PLANNED;
    $display("sequencer.failures = %0d", failures);
    $finish;
  endtask

  always @(posedge clk) begin
    cycles++;
    if (cycles >= CYCLE_LIMIT) begin
      $display("FAIL: no end after %0d cycles", cycles);
      report();
    end
  end

  task automatic program_byte(input logic [1:0] which_row, input logic [7:0] byte_value);
    pgm_pulses = 0;
    rd_pulses = 0;
    @(negedge clk);
    row = which_row;
    data = byte_value;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    do @(negedge clk); while (done !== 1'b1);
  endtask

  // One row as a normal read would see it
  function automatic logic [7:0] stored(input int which_row);
    return model.sense(which_row, 1'b0);
  endfunction

  initial begin
    $timeformat(-9, 1, " ns", 0);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // All good blows
    model.fresh_array();
    program_byte(2'd0, 8'hA7);
    check(pass, "good byte passes");
    check(failed_bits == 8'h00, "good byte has no failed bit");
    check(!busy, "busy drops with done");
    check(pgm_pulses == 8, "every column pulsed once");
    check(rd_pulses == 1, "one PVR for a good byte");
    check(model.latch == 8'hA7, "latches hold the byte");
    check(stored(0) == 8'hA7, "row 0 reads back the byte");
    check(stored(1) == 8'h00, "other rows untouched");

    // Weak blow completed by its retry
    model.fresh_array();
    model.set_blow(1, 2, R_WEAK, R_GOOD);
    program_byte(2'd1, 8'h3C);
    check(pass, "weak blow passes after its retry");
    check(failed_bits == 8'h00, "no failed bit after a good retry");
    check(pgm_pulses == 9, "one retry pulse");
    check(rd_pulses == 2, "second PVR after the retry");
    check(last_pulse_address == {2'd1, 3'd2}, "retry on row 1, column 2");
    check(last_pulse_din == 1'b1, "retry with DIN high");
    check(model.latch == 8'h3C, "latches hold the byte after the retry");
    check(stored(1) == 8'h3C, "row 1 reads back the byte");

    // Weak blow read as 1 before its retry
    model.fresh_array();
    model.set_blow(1, 2, R_WEAK, R_GOOD);
    model.resistance[8 + 2] = R_WEAK;
    check(model.sense(1, 1'b0) == 8'h04 && model.sense(1, 1'b1) == 8'h00,
          "20 kohm reads 1 in normal read and 0 in PVR");

    // Partial blow that fails twice, beside a weak one that a retry completes
    model.fresh_array();
    model.set_blow(2, 5, R_PARTIAL, R_PARTIAL);
    model.set_blow(2, 7, R_WEAK, R_GOOD);
    program_byte(2'd2, 8'hF0);
    check(pass === 1'b0, "partial blow fails the byte");
    check(failed_bits == 8'h20, "failed_bits names column 5 alone");
    check(pgm_pulses == 10, "one retry pulse on each failing column");
    check(rd_pulses == 2, "second PVR after the retries");
    check(last_pulse_address == {2'd2, 3'd7}, "last retry on column 7");
    check(model.pulses[16 + 5] == 2 && model.pulses[16 + 7] == 2, "both failing links pulsed twice");
    check(model.pulses[16 + 4] == 1 && model.pulses[16 + 6] == 1, "passing links pulsed once");
    check(stored(2) == 8'hF0, "10 kohm still reads 1 in normal read");
    check(model.sense(2, 1'b1) == 8'hD0, "PVR sees all but column 5");

    // Byte of zeros
    model.fresh_array();
    model.latch = 8'hFF;
    program_byte(2'd3, 8'h00);
    check(pass, "zero byte passes");
    check(failed_bits == 8'h00, "zero byte has no failed bit");
    check(pgm_pulses == 8, "every column pulsed for a zero byte");
    check(rd_pulses == 1, "one PVR for a zero byte");
    check(model.latch == 8'h00, "zero pulses clear the latches");
    check(stored(3) == 8'h00, "no link blown in row 3");

    // Reset in the middle of a PGM pulse
    model.fresh_array();
    @(negedge clk);
    row = 2'd2;
    data = 8'h81;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait (PGM === 1'b1);
    repeat (PGM_CYCLES / 2) @(negedge clk);
    #7 rst_n = 1'b0;
    #1;
    check(PGM === 1'b0, "PGM drops at once on reset");
    check(RD === 1'b0 && TM_EN === 1'b0 && DIN === 1'b0 && A === 5'd0, "macro inputs cleared on reset");
    check(busy === 1'b0 && done === 1'b0 && pass === 1'b0 && failed_bits === 8'h00,
          "status cleared on reset");
    repeat (3) @(negedge clk);
    check(PGM === 1'b0 && busy === 1'b0, "outputs stay cleared while clocked in reset");
    check(stored(2) == 8'h00, "cut pulse blew no link");
    rst_n = 1'b1;
    pgm_pulses = 0;
    repeat (4) @(negedge clk);
    check(busy === 1'b0 && pgm_pulses == 0, "no start after reset without a start");
    program_byte(2'd2, 8'h81);
    check(pass, "byte passes after the restart");
    check(pgm_pulses == 8, "restart pulses every column");
    check(rd_pulses == 1, "one PVR after the restart");
    check(stored(2) == 8'h81, "row 2 reads back the byte after the restart");

    // Status held until the next start
    repeat (5) @(negedge clk);
    check(done && pass && !busy, "done and pass held");

    // Start ignored while busy
    model.fresh_array();
    @(negedge clk);
    row = 2'd0;
    data = 8'h0F;
    start = 1'b1;
    @(negedge clk);
    data = 8'hF0;
    repeat (3) @(negedge clk);
    start = 1'b0;
    do @(negedge clk); while (done !== 1'b1);
    check(pass, "byte passes with start held high");
    check(stored(0) == 8'h0F, "byte taken at the first start");

    check(model.protocol_errors == 0, "no protocol error in the macro model");
    report();
  end

endmodule
