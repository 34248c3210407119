// Behavioural model of the trimlink macro for logic testbenches, not for synthesis.

`timescale 1ns / 1ps

module macro_model #(
  parameter real R_INTACT      = 75.0,
  parameter real R_GOOD_BLOW   = 200.0e3,
  // Flip resistances of the sense testbench at typical, normal read and PVR
  parameter real R_READ_FLIP   = 8.5e3,
  parameter real R_VERIFY_FLIP = 34.0e3,
  parameter real T_ACCESS      = 200.0,
  parameter real T_PGM_MIN     = 500.0
) (
  input  logic       RSTb,
  input  logic [4:0] A,
  input  logic       DIN,
  input  logic       PGM,
  input  logic       RD,
  input  logic       TM_EN,
  output logic [7:0] DOUT,
  output logic       PFb
);

  // Links and the blow table
  real resistance [0:31];
  real first_blow [0:31];
  real retry_blow [0:31];
  int  pulses     [0:31];

  logic [7:0] latch;
  logic       pfb_latch;
  int         protocol_errors;
  int         reads;

  logic       program_active;
  realtime    program_start;
  logic [4:0] program_address;
  logic       program_data;

  logic       read_active;
  realtime    read_start;
  logic [1:0] read_row;
  logic       read_verify;

  initial begin
    fresh_array();
    latch           = 'x;
    pfb_latch       = 1'bx;
    DOUT            = 'x;
    protocol_errors = 0;
    reads           = 0;
    program_active  = 1'b0;
    read_active     = 1'b0;
  end

  task automatic fresh_array();
    for (int i = 0; i < 32; i++) begin
      resistance[i] = R_INTACT;
      first_blow[i] = R_GOOD_BLOW;
      retry_blow[i] = R_GOOD_BLOW;
      pulses[i]     = 0;
    end
  endtask

  task automatic set_blow(input int row, input int column, input real first, input real retry);
    first_blow[8 * row + column] = first;
    retry_blow[8 * row + column] = retry;
  endtask

  function automatic logic [7:0] sense(input int row, input logic verify);
    real flip;
    flip = verify ? R_VERIFY_FLIP : R_READ_FLIP;
    for (int column = 0; column < 8; column++)
      sense[column] = resistance[8 * row + column] > flip;
  endfunction

  task automatic protocol_error(input string what);
    protocol_errors++;
    $display("macro_model: protocol error at %0t: %s", $realtime, what);
  endtask

  // Program
  always @(posedge PGM)
    if (RSTb === 1'b1) begin
      if (RD !== 1'b0)
        protocol_error("PGM rose while RD is high");
      program_active  = 1'b1;
      program_start   = $realtime;
      program_address = A;
      program_data    = DIN;
      latch[A[2:0]]   = DIN;
    end

  // A pulse cut by RSTb is no protocol error, since RSTb deselects every link at once.
  always @(negedge PGM)
    if (program_active) begin
      program_active = 1'b0;
      if (RSTb !== 1'b1)
        $display("macro_model: PGM pulse aborted by RSTb at %0t", $realtime);
      else if ($realtime - program_start < T_PGM_MIN)
        protocol_error($sformatf("PGM pulse of %0.1f ns", $realtime - program_start));
      else if (program_data === 1'b1)
        blow(program_address);
    end

  task automatic blow(input logic [4:0] address);
    int index;
    index = address;
    if (pulses[index] == 0)
      resistance[index] = first_blow[index];
    else if (retry_blow[index] > resistance[index])
      resistance[index] = retry_blow[index];
    pulses[index]++;
  endtask

  // Read and PVR
  always @(posedge RD)
    if (RSTb === 1'b1) begin
      if (PGM !== 1'b0)
        protocol_error("RD rose while PGM is high");
      reads++;
      read_active = 1'b1;
      read_start  = $realtime;
      read_row    = A[4:3];
      read_verify = TM_EN;
      DOUT        = 'x;
      pfb_latch   = 1'bx;
      #(T_ACCESS);
      if (read_active && RD === 1'b1) begin
        DOUT      = sense(read_row, read_verify);
        pfb_latch = DOUT == latch;
      end
    end

  always @(negedge RD)
    if (read_active) begin
      read_active = 1'b0;
      if (RSTb === 1'b1 && $realtime - read_start < T_ACCESS)
        protocol_error($sformatf("RD of %0.1f ns, below the access time", $realtime - read_start));
    end

  assign PFb = TM_EN ? pfb_latch : 1'b0;

  // Protocol checks
  always @(A or DIN)
    if (program_active && RSTb === 1'b1)
      protocol_error("A or DIN changed while PGM is high");

  always @(A or TM_EN)
    if (read_active && RSTb === 1'b1)
      protocol_error("A or TM_EN changed while RD is high");

  always @(A or DIN or PGM or RD or TM_EN or RSTb)
    if (RSTb === 1'b1 && ^{A, DIN, PGM, RD, TM_EN} === 1'bx)
      protocol_error("unknown control input");

endmodule
