// Quiescent-current trim controller of the power amplifier.
// A search asserts sense_en and tests one DAC bit per comparator strobe from the MSB down, then checks that the
// result brackets the reference (cmp low at the code, high at the code plus one) and raises fail if it does not
// or if the result sits at either end of the range. The result (code_out, done, fail) is held from the end of
// the search until the next start or reset, and the tester reads it in parallel or bit-serially on read_data,
// fail first, then done and the code from its MSB. With search low the DACs take trim_in.
`timescale 1ns / 1ps

module pa_trim #(
  parameter int          SETTLE_CYCLES = 4,
  parameter int          DAC_CYCLES    = 3,
  parameter int          MSB_CYCLES    = 5,
  parameter logic [7:0]  NOMINAL_CODE  = 8'd78
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  input  logic [7:0] trim_in,
  input  logic       search,
  input  logic       read_load,
  input  logic       read_shift,
  output logic [7:0] code,
  output logic [7:0] code_out,
  output logic       done,
  output logic       fail,
  output logic       sense_en,
  output logic       cmp_clk,
  output logic       read_data
);

  typedef enum logic [2:0] {IDLE, SETTLE, DAC_WAIT, STROBE, DECIDE, FINISH} state_t;
  typedef enum logic [1:0] {SEARCHING, CHECK_LOW, CHECK_HIGH} phase_t;

  localparam int LONGEST    = SETTLE_CYCLES > MSB_CYCLES ? SETTLE_CYCLES : MSB_CYCLES;
  localparam int COUNT_BITS = $clog2((LONGEST > DAC_CYCLES ? LONGEST : DAC_CYCLES) + 1);

  state_t                 state;
  phase_t                 phase;
  logic [7:0]             trial;
  logic [7:0]             result;
  logic [2:0]             bit_index;
  logic [COUNT_BITS-1:0]  count;
  logic                   bracket_wrong;
  logic                   long_wait;
  logic [1:0]             start_sync;
  logic                   start_seen;
  logic [7:0]             decided;
  logic [1:0]             load_sync;
  logic [1:0]             shift_sync;
  logic                   shift_seen;
  logic [9:0]             frame;

  // start comes from the tester, so it is synchronised and taken on its rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b00;
      start_seen <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_seen <= start_sync[1];
    end
  end

  wire start_edge = start_sync[1] & ~start_seen;

  // trial with the current bit decided
  always_comb begin
    decided            = trial;
    decided[bit_index] = ~cmp;
  end

  // search sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      phase         <= SEARCHING;
      trial         <= NOMINAL_CODE;
      result        <= NOMINAL_CODE;
      bit_index     <= 3'd7;
      count         <= '0;
      bracket_wrong <= 1'b0;
      long_wait     <= 1'b0;
      sense_en      <= 1'b0;
      cmp_clk       <= 1'b0;
      code_out      <= NOMINAL_CODE;
      done          <= 1'b0;
      fail          <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge) begin
            state         <= SETTLE;
            phase         <= SEARCHING;
            trial         <= 8'h80;
            bit_index     <= 3'd7;
            count         <= '0;
            bracket_wrong <= 1'b0;
            long_wait     <= 1'b0;
            sense_en      <= 1'b1;
            done          <= 1'b0;
            fail          <= 1'b0;
          end
        end

        SETTLE: begin
          if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
            state <= DAC_WAIT;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        // The step after the MSB decision swaps the two largest DAC branches, whose switches take longest to
        // hand over at ss_hot, so that step waits MSB_CYCLES.
        DAC_WAIT: begin
          if (count == (long_wait ? COUNT_BITS'(MSB_CYCLES - 1) : COUNT_BITS'(DAC_CYCLES - 1))) begin
            state     <= STROBE;
            count     <= '0;
            long_wait <= 1'b0;
            cmp_clk   <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        // the comparator decides on the rising edge of cmp_clk and holds its output until the next one
        STROBE: begin
          cmp_clk <= 1'b0;
          state   <= DECIDE;
        end

        DECIDE: begin
          state <= DAC_WAIT;
          case (phase)
            SEARCHING: begin
              if (bit_index != 3'd0) begin
                trial     <= decided | (8'h01 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
                long_wait <= (bit_index == 3'd7);
              end else if (decided == 8'h00) begin
                // at code 0 only the step above can be checked
                result <= decided;
                trial  <= 8'h01;
                phase  <= CHECK_HIGH;
              end else begin
                result <= decided;
                trial  <= decided;
                phase  <= CHECK_LOW;
              end
            end

            CHECK_LOW: begin
              if (cmp) bracket_wrong <= 1'b1;
              if (result == 8'hFF) begin
                state <= FINISH;
              end else begin
                trial <= result + 8'd1;
                phase <= CHECK_HIGH;
              end
            end

            default: begin
              if (!cmp) bracket_wrong <= 1'b1;
              trial <= result;
              state <= FINISH;
            end
          endcase
        end

        FINISH: begin
          sense_en <= 1'b0;
          code_out <= result;
          done     <= 1'b1;
          fail     <= bracket_wrong || (result == 8'h00) || (result == 8'hFF);
          phase    <= SEARCHING;
          state    <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // code to the DACs
  assign code = search ? trial : trim_in;

  // Serial readout. read_load and read_shift come from the tester, so they are synchronised like start. The
  // frame follows the result register while read_load is high, and shifts by one bit on each rising edge of
  // read_shift after that.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      load_sync  <= 2'b00;
      shift_sync <= 2'b00;
      shift_seen <= 1'b0;
      frame      <= '0;
    end else begin
      load_sync  <= {load_sync[0], read_load};
      shift_sync <= {shift_sync[0], read_shift};
      shift_seen <= shift_sync[1];
      if (load_sync[1])
        frame <= {fail, done, code_out};
      else if (shift_sync[1] & ~shift_seen)
        frame <= {frame[8:0], 1'b0};
    end
  end

  assign read_data = frame[9];

endmodule
