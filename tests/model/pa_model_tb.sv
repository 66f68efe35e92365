// Known-answer testbench of pa_model on the tt or expand row of tests/cases/model_params.txt.
`timescale 1ns / 1ps

module pa_model_tb;

  real vin = 0.0;
  real vout, idd;
  int  checks = 0;
  int  failures = 0;

  pa_model dut (.vin(vin), .vout(vout), .idd(idd));

  // Relative error against the expected value, absolute where zero is expected. 1e-6 is far below what a
  // factor of 2 in any gain or a swapped sign moves.
  task automatic check(input string name, input real got, input real want);
    real error = (want == 0.0) ? got : (got - want) / want;
    checks++;
    if (error > 1e-6 || error < -1e-6 || got != got) begin
      failures++;
      $display("FAIL %-22s %.12g, expected %.12g", name, got, want);
    end else begin
      $display("ok   %-22s %.12g", name, got);
    end
  endtask

  task automatic drive(input string name, input real level, input real want_vout, input real want_idd);
    vin = level;
    #1;
    check({name, " vout"}, vout, want_vout);
    check({name, " idd"}, idd, want_idd);
  endtask

  // The driver's linear swing u and its expanded swing x1, read inside the model.
  task automatic check_driver(input string name, input real want_u, input real want_x1);
    check({name, " u"}, dut.u, want_u);
    check({name, " x1"}, dut.x1, want_x1);
  endtask

  // Expected outputs of the tt row (gain_drive 4, expand_drive 0, vsat_drive 2, p_drive 1, gain_core 3,
  // vsat_core 2.5, p_core 2, r_core 12.5, eta 0.8, currents 0.035, 0.012, 0.05, 0.021, 0.004). With these
  // values
  //   vg   = 4a / sqrt(1 + (2a)^2)
  //   vd   = 3 vg / (1 + (1.2 vg)^4)^(1/4)
  //   vout = sign(vin) sqrt(100 * 0.8 * 4 / 25) vd = sign(vin) sqrt(12.8) vd
  //   idd  = sqrt(0.035^2 + (0.012 vg)^2) + 4 sqrt(0.05^2 + (0.021 vd)^2) + 0.004
  // and the constants below are these expressions worked out to 15 digits with bc.
  task automatic run_tt;
    // no drive: exactly the quiescent currents, i_drive + 4 i_core + i_other
    drive("zero", 0.0, 0.0, 0.239);

    // small signal: vout is sqrt(12.8) * 12 * vin to within 1e-11
    drive("small signal", 1e-6, 4.29325051679101e-5, 0.239000000002573);
    drive("small", 1e-3, 0.0429324192975457, 0.239002573047847);

    // x1 exactly at vsat_drive: vg = sqrt(2), vd = 3 sqrt(2) / 9.2944^(1/4). Both terms of each root
    // count here, since k_drive vg is half of i_drive and k_core vd about equals i_core.
    drive("drive at vsat", 0.5, 8.69332463093280, 0.328659629532765);

    // deep compression: vg = 200 / sqrt(10001)
    drive("deep compression", 50.0, 8.87810361204333, 0.335314516685053);

    // negative envelope keeps its sign, the current does not
    drive("negative at vsat", -0.5, -8.69332463093280, 0.328659629532765);
    drive("negative small", -1e-3, -0.0429324192975457, 0.239002573047847);

    // back to rest, so nothing is held from the last sample
    drive("zero again", 0.0, 0.0, 0.239);
  endtask

  // The expand row is the tt row with expand_drive 0.5 and vexp_drive 0.25, so with u = 4a
  //   x1 = u (1 + 0.5 u^2 / (u^2 + 0.0625))
  //   vg = x1 / sqrt(1 + (x1 / 2)^2)
  // and vd, vout and idd as above. At u = vexp_drive the factor is exactly 1.25, where twice expand_drive
  // would give 1.5 and a swapped sign 0.75. A vexp_drive other than 1 also catches a square left off it.
  task automatic run_expand;
    drive("zero", 0.0, 0.0, 0.239);

    // small signal: the gain has risen by 1.3e-4 here, far above the tolerance
    drive("small", 1e-3, 0.0429379132187835, 0.239002573706414);

    // u at vexp_drive: half the rise
    drive("drive at vexp", 0.0625, 3.29846263058094, 0.253665884182046);
    check_driver("drive at vexp", 0.25, 0.3125);

    // u at twice vexp_drive: factor 1.4, x1 = 0.7
    drive("twice vexp", 0.125, 6.52494899097802, 0.291818193827851);
    check_driver("twice vexp", 0.5, 0.7);

    // deep compression: x1 = 200 (1 + 20000 / 40000.0625)
    drive("deep compression", 50.0, 8.87811082819229, 0.335315015907075);
    check_driver("deep compression", 200.0, 299.999843750244);

    // u^2 would overflow a real here: vg = 2 and vd = 6 / 34.1776^(1/4)
    drive("beyond any drive", 1e160, 8.87811660085476, 0.335315415308690);
    check_driver("beyond any drive", 4e160, 6e160);

    // negative envelope expands the same way
    drive("negative at vexp", -0.0625, -3.29846263058094, 0.253665884182046);
    check_driver("negative at vexp", 0.25, 0.3125);

    drive("zero again", 0.0, 0.0, 0.239);
  endtask

  // The expected set follows the corner that the model is told to read, tt unless the plusarg names another.
  initial begin
    string corner;
    corner = "tt";
    void'($value$plusargs("pa_model_corner=%s", corner));
    wait (dut.ready);
    // if rather than case, because Icarus cannot compare strings in a case statement
    if (corner == "tt") run_tt();
    else if (corner == "expand") run_expand();
    else $fatal(1, "pa_model_tb: no known answers for corner %s", corner);

    $display("pa_model_tb: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "pa_model_tb: %0d failures", failures);
    $finish(0);
  end

endmodule
