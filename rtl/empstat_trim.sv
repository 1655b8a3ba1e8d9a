// Successive-approximation controller for the empstat gain trim.
`timescale 1ns / 1ps

// The waits are counted in clock cycles and sized for the highest clock, 1 MHz. CE
// charges through the tester's 200 pF and settles in about 44 us, so clk must stay at or
// below 1 MHz; down to 100 kHz only the test time grows.
module empstat_trim #(
    parameter int SETTLE_CYCLES = 64,  // 64 us at 1 MHz: CE charging from 0 V
    parameter int WAIT_CYCLES   = 32   // 32 us at 1 MHz: TIA and comparator inputs
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [6:0] code_in,
    input  logic       load,
    output logic [5:0] trim,
    output logic       half,
    output logic       swap,
    output logic       tmode,
    output logic       cmp_clk,
    output logic       done,
    output logic       flag
);

  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam logic [5:0] TOP_CODE = 6'b111111;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    WAIT,
    STROBE,
    DECIDE
  } state_t;

  state_t state;
  logic [7:0] count;
  logic [5:0] bit_mask;
  logic [5:0] code_a;
  logic [5:0] kept;
  logic [6:0] mean;
  logic       too_high;
  logic       at_end;

  // cmp high: OUT/3 above TREF, so R_T is too high. The swap inverts the comparator.
  assign too_high = cmp ^ swap;
  assign kept     = too_high ? trim & ~bit_mask : trim;

  // Mean of both searches in half-LSB units. Each search truncates, so each loses half an
  // LSB on average, and the added unit gives that back.
  assign mean   = 7'(code_a) + 7'(kept) + 7'd1;
  assign at_end = code_a == '0 || code_a == TOP_CODE || kept == '0 || kept == TOP_CODE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      bit_mask <= '0;
      code_a   <= '0;
      trim     <= MID_SCALE;
      half     <= 1'b1;
      swap     <= 1'b0;
      tmode    <= 1'b0;
      cmp_clk  <= 1'b0;
      done     <= 1'b0;
      flag     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state    <= SETTLE;
            count    <= 8'(SETTLE_CYCLES - 1);
            bit_mask <= 6'b100000;
            trim     <= MID_SCALE;
            half     <= 1'b0;
            swap     <= 1'b0;
            tmode    <= 1'b1;
            done     <= 1'b0;
            flag     <= 1'b0;
          end else if (load) begin
            trim <= code_in[6:1];
            half <= code_in[0];
            done <= 1'b0;
            flag <= 1'b0;
          end
        end

        // first trial code is already applied while CE charges
        SETTLE, WAIT: begin
          if (count == 0) begin
            state   <= STROBE;
            cmp_clk <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        STROBE: begin
          state   <= DECIDE;
          cmp_clk <= 1'b0;
        end

        DECIDE: begin
          if (bit_mask != 6'b000001) begin
            state    <= WAIT;
            count    <= 8'(WAIT_CYCLES - 1);
            bit_mask <= bit_mask >> 1;
            trim     <= kept | (bit_mask >> 1);
          end else if (!swap) begin
            // second search, comparator swapped; the tap must settle again from mid-scale
            state    <= WAIT;
            count    <= 8'(WAIT_CYCLES - 1);
            bit_mask <= 6'b100000;
            code_a   <= kept;
            trim     <= MID_SCALE;
            swap     <= 1'b1;
          end else begin
            state <= IDLE;
            trim  <= mean[6:1];
            half  <= mean[0];
            swap  <= 1'b0;
            tmode <= 1'b0;
            done  <= 1'b1;
            flag  <= at_end;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
