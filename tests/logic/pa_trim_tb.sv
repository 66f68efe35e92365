// Self-checking testbench of pa_trim around a behavioural die: DAC, replica and comparator.
`timescale 1ns / 1ps

module pa_trim_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       cmp;
  logic [7:0] trim_in = 8'd0;
  logic       search = 1'b1;
  logic       read_load = 1'b0;
  logic       read_shift = 1'b0;
  logic [7:0] code, code_out;
  logic       done, fail, sense_en, cmp_clk, read_data;

  int failures = 0;
  int unknown_outputs = 0;
  int strobes = 0;
  real gains[5] = '{0.62, 0.80, 1.00, 1.14, 1.55};

  pa_trim dut (.*);

  always #5 clk = ~clk;

  // behavioural die
  // Summed core current against its target: die_gain * (0.6 + 1.3 * code / 255). The comparator latches on the
  // rising edge of cmp_clk after 3 ns, as the StrongARM and its SR latch do. A faulty comparator can be stuck,
  // answer one strobe late, stick high or low after the MSB, or invert its answers from the seventh strobe on
  // (bits 1 and 0 and the check) or on bits 1 and 0 alone.
  typedef enum {HEALTHY, STUCK_HIGH, STUCK_LOW, LATE, HIGH_AFTER_MSB, LOW_AFTER_MSB, INVERTED_TAIL,
                INVERTED_BITS} fault_t;

  real    die_gain = 1.0;
  fault_t fault = HEALTHY;
  logic   cmp_latched = 1'b0;
  logic   previous_truth = 1'b0;

  function automatic real iq_ratio(input logic [7:0] value, input real gain);
    return gain * (0.6 + 1.3 * real'(value) / 255.0);
  endfunction

  always @(posedge cmp_clk) begin
    logic truth, answer;
    strobes = strobes + 1;
    truth   = iq_ratio(code, die_gain) > 1.0;
    case (fault)
      LATE:           answer = previous_truth;
      HIGH_AFTER_MSB: answer = (strobes == 1) ? truth : 1'b1;
      LOW_AFTER_MSB:  answer = (strobes == 1) ? truth : 1'b0;
      INVERTED_TAIL:  answer = (strobes >= 7) ? !truth : truth;
      INVERTED_BITS:  answer = (strobes == 7 || strobes == 8) ? !truth : truth;
      default:        answer = truth;
    endcase
    previous_truth = truth;
    cmp_latched <= #3 answer;
  end

  assign cmp = (fault == STUCK_HIGH) ? 1'b1 : (fault == STUCK_LOW) ? 1'b0 : cmp_latched;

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
    logic [28:0] outputs;
    outputs = {code, code_out, done, fail, sense_en, cmp_clk, read_data};
    for (int i = 0; i < 29; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN output bit %0d %s", i, when);
      end
  endtask

  // Tester readout: load, then one strobe for each bit after the first. Each level is held four clock cycles
  // to cover the two-stage synchroniser and the edge detector.
  task automatic read_serial(output logic [9:0] frame);
    @(negedge clk) read_load = 1'b1;
    repeat (4) @(negedge clk);
    read_load = 1'b0;
    repeat (4) @(negedge clk);
    frame[9] = read_data;
    for (int i = 8; i >= 0; i--) begin
      read_shift = 1'b1;
      repeat (4) @(negedge clk);
      read_shift = 1'b0;
      repeat (4) @(negedge clk);
      frame[i] = read_data;
    end
  endtask

  task automatic check_frame(input string what, input logic [9:0] want);
    logic [9:0] frame;
    read_serial(frame);
    check($sformatf("%s: serial frame %b, expected %b", what, frame, want), frame === want);
  endtask

  // want_code < 0 takes any code, for a faulty comparator whose result is not defined
  task automatic run_search(input string name, input real gain, input fault_t fault_mode,
                            input int want_code, input logic want_fail);
    int waited = 0;
    int want_strobes;
    die_gain = gain;
    fault = fault_mode;
    previous_truth = 1'b0;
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

    // eight bits, then the check at the code and the code plus one, one of which is left out at either end
    want_strobes = (code_out == 8'd0 || code_out == 8'd255) ? 9 : 10;
    check({name, ": done within 400 cycles"}, done === 1'b1);
    check({name, ": comparator strobes"}, strobes == want_strobes);
    if (want_code >= 0) check({name, ": code"}, code_out == want_code[7:0]);
    check({name, ": fail flag"}, fail === want_fail);
    check({name, ": sense_en low after the search"}, sense_en === 1'b0);
    check({name, ": searched code on the DAC"}, code == code_out);
    $display("case %-20s gain %5.3f  code %3d (expected %3d)  fail %b", name, gain, code_out, want_code, fail);
    // a pin code unlike the searched one, so the check sees the mux
    search = 1'b0;
    trim_in = code_out ^ 8'hA5;
    @(negedge clk);
    check({name, ": trim pins on the DAC"}, code == trim_in);
    search = 1'b1;
  endtask

  initial begin
    // reset test: every output known while reset is held and just after it is released
    rst_n = 1'b0;
    #1 count_unknown("during reset");
    check("nominal code in reset", code == 8'd78);
    check("sense_en low in reset", sense_en === 1'b0);
    check("read_data low in reset", read_data === 1'b0);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) count_unknown("after reset");
    check("no done after reset", done === 1'b0);

    // searches over the untrimmed spread
    run_search("gain 0.55", 0.55, HEALTHY, expected_code(0.55), 1'b0);
    run_search("gain 0.80", 0.80, HEALTHY, expected_code(0.80), 1'b0);
    run_search("gain 1.00", 1.00, HEALTHY, expected_code(1.00), 1'b0);
    run_search("gain 1.14", 1.14, HEALTHY, expected_code(1.14), 1'b0);
    run_search("gain 1.30", 1.30, HEALTHY, expected_code(1.30), 1'b0);
    run_search("gain 1.60", 1.60, HEALTHY, expected_code(1.60), 1'b0);

    // out of range and broken comparators must raise fail
    run_search("gain 0.45", 0.45, HEALTHY, 255, 1'b1);
    run_search("gain 1.80", 1.80, HEALTHY, 0, 1'b1);
    run_search("stuck high", 1.00, STUCK_HIGH, 0, 1'b1);
    run_search("stuck low", 1.00, STUCK_LOW, 255, 1'b1);

    // wrong decisions that end inside the range must raise fail too
    foreach (gains[i]) begin
      run_search($sformatf("late %4.2f", gains[i]), gains[i], LATE, -1, 1'b1);
      run_search($sformatf("high after MSB %4.2f", gains[i]), gains[i], HIGH_AFTER_MSB, -1, 1'b1);
      run_search($sformatf("low after MSB %4.2f", gains[i]), gains[i], LOW_AFTER_MSB, -1, 1'b1);
      run_search($sformatf("inverted tail %4.2f", gains[i]), gains[i], INVERTED_TAIL, -1, 1'b1);
      run_search($sformatf("inverted bits %4.2f", gains[i]), gains[i], INVERTED_BITS, -1, 1'b1);
    end

    // result held while the mode pins move
    begin
      logic [7:0] held;
      run_search("gain 1.14 held", 1.14, HEALTHY, expected_code(1.14), 1'b0);
      held = code_out;
      for (int i = 0; i < 24; i++) begin
        @(negedge clk);
        search  = i[0] ^ i[2];
        trim_in = 8'(i * 37 + 11);
        #1;
        check($sformatf("hold step %0d: code_out", i), code_out == held);
        check($sformatf("hold step %0d: done and fail", i), done === 1'b1 && fail === 1'b0);
        check($sformatf("hold step %0d: DAC code", i), code == (search ? held : trim_in));
      end
      search = 1'b1;

      // A second search on another die. Until it ends, code_out keeps the first result, while done and fail
      // read low from the start.
      begin
        int   waited;
        logic dac_moved;
        waited    = 0;
        dac_moved = 1'b0;
        die_gain  = 0.80;
        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        check("second start: done low", done === 1'b0);
        while (!done && waited < 400) begin
          check($sformatf("second search cycle %0d: code_out held", waited), code_out == held);
          check($sformatf("second search cycle %0d: fail low", waited), fail === 1'b0);
          if (code != held) dac_moved = 1'b1;
          @(negedge clk);
          waited++;
        end
        check("second search: DAC moved away from the held code", dac_moved);
        check("second search: done", done === 1'b1);
        check("second search: new code", code_out == expected_code(0.80) && code_out != held);
        $display("case %-20s code %3d then %3d", "hold across a start", held, code_out);
      end
    end

    // serial readout of a good die (code 127 at gain 0.80) and of a failed search
    check_frame("readout of a good die", {1'b0, 1'b1, 8'(expected_code(0.80))});
    run_search("stuck high readout", 1.00, STUCK_HIGH, 0, 1'b1);
    check_frame("readout of a failed search", {1'b1, 1'b1, 8'h00});
    run_search("gain 1.14 readout", 1.14, HEALTHY, expected_code(1.14), 1'b0);
    check_frame("readout of a second good die", {1'b0, 1'b1, 8'(expected_code(1.14))});

    // reset in the middle of a search returns the nominal code and drops sense_en
    die_gain = 1.0;
    fault = HEALTHY;
    @(negedge clk) start = 1'b1;
    repeat (30) @(negedge clk);
    start = 1'b0;
    rst_n = 1'b0;
    #1 count_unknown("reset during a search");
    check("reset during a search: nominal code", code == 8'd78);
    check("reset during a search: sense_en low", sense_en === 1'b0);
    check("reset during a search: done low", done === 1'b0);
    @(negedge clk) rst_n = 1'b1;

    // Reset in the middle of a readout clears the frame, and the next readout gives the reset result. Code 238
    // puts a one on read_data after two strobes, so the reset has a high bit to clear.
    run_search("gain 0.55 readout", 0.55, HEALTHY, expected_code(0.55), 1'b0);
    @(negedge clk) read_load = 1'b1;
    repeat (4) @(negedge clk);
    read_load = 1'b0;
    repeat (2) begin
      read_shift = 1'b1;
      repeat (4) @(negedge clk);
      read_shift = 1'b0;
      repeat (4) @(negedge clk);
    end
    check("readout before reset: code bit 7 out", read_data === 1'b1);
    read_shift = 1'b1;
    rst_n = 1'b0;
    #1 count_unknown("reset during a readout");
    check("reset during a readout: read_data low", read_data === 1'b0);
    repeat (4) @(negedge clk);
    check("reset during a readout: read_data held low", read_data === 1'b0);
    read_shift = 1'b0;
    rst_n = 1'b1;
    check_frame("readout after reset", {1'b0, 1'b0, 8'd78});

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
