// This sequencer programs one byte into a row of the trimlink macro and verifies it.
// It pulses PGM on every column of the row with DIN set to that bit of the byte, then runs a
// program-verify-read and samples DOUT and PFb at the end of RD. Each wanted 1 that reads back
// as 0 gets one more pulse and a second program-verify-read, after which the byte is reported as
// passed, or as failed with the bits that still differ.

`timescale 1ns / 1ps

module sequencer #(
  parameter int PGM_CYCLES = 20,
  // RD must outlast the macro's access time of 200 ns, so 5 cycles at a 50 ns clock
  parameter int RD_CYCLES = 5
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [1:0] row,
  input  logic [7:0] data,

  output logic [4:0] A,
  output logic       DIN,
  output logic       PGM,
  output logic       RD,
  output logic       TM_EN,
  input  logic [7:0] DOUT,
  input  logic       PFb,

  output logic       busy,
  output logic       done,
  output logic       pass,
  output logic [7:0] failed_bits
);

  localparam int LONGEST = PGM_CYCLES > RD_CYCLES ? PGM_CYCLES : RD_CYCLES;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);
  localparam logic [3:0] NO_COLUMN = 4'd8;

  typedef enum logic [2:0] {
    IDLE,
    SETUP,
    PULSE,
    HOLD,
    VERIFY_SETUP,
    VERIFY_READ,
    VERIFY_END
  } state_t;

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [7:0]             wanted;
  logic [7:0]             columns;
  logic                   retrying;
  logic [7:0]             dout_sample;
  logic                   pfb_sample;

  wire [2:0] column = A[2:0];
  wire [7:0] missing = wanted & ~dout_sample;

  // Lowest column at or above from in the set, NO_COLUMN if none
  function automatic logic [3:0] next_column(input logic [7:0] set, input logic [3:0] from);
    next_column = NO_COLUMN;
    for (int i = 7; i >= 0; i--)
      if (set[i] && 4'(i) >= from)
        next_column = 4'(i);
  endfunction

  // Lowest column of a set that is not empty
  function automatic logic [2:0] lowest_column(input logic [7:0] set);
    lowest_column = 3'd0;
    for (int i = 7; i >= 0; i--)
      if (set[i])
        lowest_column = 3'(i);
  endfunction

  wire [3:0] following = next_column(columns, {1'b0, column} + 4'd1);
  wire [2:0] first_retry = lowest_column(missing);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      count       <= '0;
      wanted      <= '0;
      columns     <= '0;
      retrying    <= 1'b0;
      dout_sample <= '0;
      pfb_sample  <= 1'b0;
      A           <= '0;
      DIN         <= 1'b0;
      PGM         <= 1'b0;
      RD          <= 1'b0;
      TM_EN       <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      pass        <= 1'b0;
      failed_bits <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            wanted      <= data;
            columns     <= 8'hFF;
            retrying    <= 1'b0;
            A           <= {row, 3'd0};
            DIN         <= data[0];
            busy        <= 1'b1;
            done        <= 1'b0;
            pass        <= 1'b0;
            failed_bits <= '0;
            state       <= SETUP;
          end

        // Program pulse on one column
        SETUP: begin
          PGM   <= 1'b1;
          count <= COUNT_WIDTH'(PGM_CYCLES - 1);
          state <= PULSE;
        end

        PULSE:
          if (count == '0) begin
            PGM   <= 1'b0;
            state <= HOLD;
          end else begin
            count <= count - 1'b1;
          end

        HOLD:
          if (following != NO_COLUMN) begin
            A[2:0] <= following[2:0];
            DIN    <= wanted[following[2:0]];
            state  <= SETUP;
          end else begin
            TM_EN <= 1'b1;
            state <= VERIFY_SETUP;
          end

        // Program-verify-read of the whole byte
        VERIFY_SETUP: begin
          RD    <= 1'b1;
          count <= COUNT_WIDTH'(RD_CYCLES - 1);
          state <= VERIFY_READ;
        end

        VERIFY_READ:
          if (count == '0) begin
            dout_sample <= DOUT;
            pfb_sample  <= PFb;
            RD          <= 1'b0;
            state       <= VERIFY_END;
          end else begin
            count <= count - 1'b1;
          end

        // Retry once, or report
        VERIFY_END: begin
          TM_EN <= 1'b0;
          // Only the failing columns are pulsed again, because every other data latch still
          // holds its bit from the first pass.
          if (!retrying && missing != '0) begin
            retrying <= 1'b1;
            columns  <= missing;
            A[2:0]   <= first_retry;
            DIN      <= 1'b1;
            state    <= SETUP;
          end else begin
            // PFb low with a matching DOUT means a data latch lost its bit, so the byte fails
            // even though no bit of failed_bits is set.
            pass        <= pfb_sample && dout_sample == wanted;
            failed_bits <= dout_sample ^ wanted;
            busy        <= 1'b0;
            done        <= 1'b1;
            state       <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
