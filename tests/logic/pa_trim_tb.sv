// Self-checking testbench of pa_trim around a behavioural die: DAC, replica and comparator.
`timescale 1ns / 1ps

module pa_trim_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       cmp;
  logic [7:0] trim_in = 8'd0;
  logic       search = 1'b1;
  logic [7:0] code, code_out;
  logic       done, fail, sense_en, cmp_clk;

  int failures = 0;
  int unknown_outputs = 0;
  int strobes = 0;

  pa_trim dut (.*);

  always #5 clk = ~clk;

  // behavioural die
  // Summed core current against its target: die_gain * (0.6 + 1.3 * code / 255). The comparator latches on the
  // rising edge of cmp_clk after 3 ns, as the StrongARM and its SR latch do.
  real  die_gain = 1.0;
  int   stuck = 0;      // 0 none, 1 comparator stuck high, 2 stuck low
  logic cmp_latched = 1'b0;

  function automatic real iq_ratio(input logic [7:0] value, input real gain);
    return gain * (0.6 + 1.3 * real'(value) / 255.0);
  endfunction

  always @(posedge cmp_clk) begin
    strobes = strobes + 1;
    cmp_latched <= #3 (iq_ratio(code, die_gain) > 1.0);
  end

  assign cmp = (stuck == 1) ? 1'b1 : (stuck == 2) ? 1'b0 : cmp_latched;

  function automatic int expected_code(input real gain);
    int best = 0;
    for (int value = 0; value < 256; value++)
      if (iq_ratio(value[7:0], gain) <= 1.0) best = value;
    return best;
  endfunction

  task automatic check(input string what, input logic condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic count_unknown(input string when);
    logic [27:0] outputs;
    outputs = {code, code_out, done, fail, sense_en, cmp_clk};
    for (int i = 0; i < 28; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN output bit %0d %s", i, when);
      end
  endtask

  task automatic run_search(input string name, input real gain, input int stuck_mode,
                            input int want_code, input logic want_fail);
    int waited = 0;
    die_gain = gain;
    stuck = stuck_mode;
    strobes = 0;
    search = 1'b1;
    @(negedge clk) start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    while (!done && waited < 400) begin
      @(negedge clk);
      waited++;
      if (sense_en !== 1'b1 && !done) begin
        failures++;
        $display("FAIL %s: sense_en low during the search", name);
        break;
      end
    end
    check({name, ": done within 400 cycles"}, done === 1'b1);
    check({name, ": eight comparator strobes"}, strobes == 8);
    check({name, ": code"}, code_out == want_code[7:0]);
    check({name, ": fail flag"}, fail === want_fail);
    check({name, ": sense_en low after the search"}, sense_en === 1'b0);
    check({name, ": searched code on the DAC"}, code == want_code[7:0]);
    $display("case %-14s gain %5.3f  code %3d (expected %3d)  fail %b", name, gain, code_out, want_code, fail);
    search = 1'b0;
    trim_in = code_out;
    @(negedge clk);
    check({name, ": trim pins on the DAC"}, code == want_code[7:0]);
    search = 1'b1;
  endtask

  initial begin
    // reset test: every output known while reset is held and just after it is released
    rst_n = 1'b0;
    #1 count_unknown("during reset");
    check("nominal code in reset", code == 8'd78);
    check("sense_en low in reset", sense_en === 1'b0);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) count_unknown("after reset");
    check("no done after reset", done === 1'b0);

    // searches over the untrimmed spread
    run_search("gain 0.55", 0.55, 0, expected_code(0.55), 1'b0);
    run_search("gain 0.80", 0.80, 0, expected_code(0.80), 1'b0);
    run_search("gain 1.00", 1.00, 0, expected_code(1.00), 1'b0);
    run_search("gain 1.14", 1.14, 0, expected_code(1.14), 1'b0);
    run_search("gain 1.30", 1.30, 0, expected_code(1.30), 1'b0);
    run_search("gain 1.60", 1.60, 0, expected_code(1.60), 1'b0);

    // out of range and broken comparators must raise fail
    run_search("gain 0.45", 0.45, 0, 255, 1'b1);
    run_search("gain 1.80", 1.80, 0, 0, 1'b1);
    run_search("stuck high", 1.00, 1, 0, 1'b1);
    run_search("stuck low", 1.00, 2, 255, 1'b1);

    // reset in the middle of a search returns the nominal code and drops sense_en
    die_gain = 1.0;
    stuck = 0;
    @(negedge clk) start = 1'b1;
    repeat (30) @(negedge clk);
    start = 1'b0;
    rst_n = 1'b0;
    #1 count_unknown("reset during a search");
    check("reset during a search: nominal code", code == 8'd78);
    check("reset during a search: sense_en low", sense_en === 1'b0);
    check("reset during a search: done low", done === 1'b0);
    @(negedge clk) rst_n = 1'b1;

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
