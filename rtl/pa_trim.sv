// Quiescent-current trim controller of the power amplifier.
// A search asserts sense_en, waits for the bias to settle, and then tests one DAC bit per step from the MSB down:
// the bit is set, the DAC is given time to settle, the comparator is clocked once, and the bit is cleared again
// when the replica current exceeds the reference (cmp high). After the LSB the code is held, sense_en drops and
// done rises, with fail when the result sits at either end of the range; search = 0 passes trim_in to the DACs.
`timescale 1ns / 1ps

module pa_trim #(
  parameter int          SETTLE_CYCLES = 8,
  parameter int          DAC_CYCLES    = 3,
  parameter logic [7:0]  NOMINAL_CODE  = 8'd78
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  input  logic [7:0] trim_in,
  input  logic       search,
  output logic [7:0] code,
  output logic [7:0] code_out,
  output logic       done,
  output logic       fail,
  output logic       sense_en,
  output logic       cmp_clk
);

  typedef enum logic [2:0] {IDLE, SETTLE, DAC_WAIT, STROBE, DECIDE, FINISH} state_t;

  localparam int COUNT_BITS = $clog2((SETTLE_CYCLES > DAC_CYCLES ? SETTLE_CYCLES : DAC_CYCLES) + 1);

  state_t                 state;
  logic [7:0]             trial;
  logic [2:0]             bit_index;
  logic [COUNT_BITS-1:0]  count;
  logic [1:0]             start_sync;
  logic                   start_seen;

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

  // search sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      trial     <= NOMINAL_CODE;
      bit_index <= 3'd7;
      count     <= '0;
      sense_en  <= 1'b0;
      cmp_clk   <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge) begin
            state     <= SETTLE;
            trial     <= 8'h80;
            bit_index <= 3'd7;
            count     <= '0;
            sense_en  <= 1'b1;
            done      <= 1'b0;
            fail      <= 1'b0;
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

        DAC_WAIT: begin
          if (count == COUNT_BITS'(DAC_CYCLES - 1)) begin
            state   <= STROBE;
            count   <= '0;
            cmp_clk <= 1'b1;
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
          if (cmp) trial[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state <= FINISH;
          end else begin
            trial[bit_index - 3'd1] <= 1'b1;
            bit_index               <= bit_index - 3'd1;
            state                   <= DAC_WAIT;
          end
        end

        FINISH: begin
          sense_en <= 1'b0;
          done     <= 1'b1;
          fail     <= (trial == 8'h00) || (trial == 8'hFF);
          state    <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // code to the DACs and readout
  always_comb begin
    code     = search ? trial : trim_in;
    code_out = trial;
  end

endmodule
