// Steady-envelope sweep of pa_model over +levels (available input power in dBm), one line a level.
`timescale 1ns / 1ps

module pa_model_sweep;

  import pa_model_text::*;

  real vin = 0.0;
  real vout, idd;

  pa_model model (.vin(vin), .vout(vout), .idd(idd));

  task automatic apply_level(input string text);
    real pin_dbm, pout, pout_dbm;
    if (!is_number(text)) $fatal(1, "pa_model_sweep: level '%s' is not a number", text);
    pin_dbm = text.atoreal();
    if (!is_finite(pin_dbm)) $fatal(1, "pa_model_sweep: level '%s' is not finite", text);

    // available power into 50 ohm sets the envelope peak
    vin = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (pin_dbm / 10.0));
    #1;

    pout = vout ** 2 / (2.0 * 50.0);
    if (!(pout > 0.0) || !is_finite(pout))
      $fatal(1, "pa_model_sweep: no output power at %s dBm in", text);
    pout_dbm = 10.0 * $log10(pout / 1e-3);
    $display("model_level pin_dbm=%.4f pout_dbm=%.4f gain_db=%.4f idd_ma=%.4f", pin_dbm, pout_dbm,
             pout_dbm - pin_dbm, idd * 1e3);
  endtask

  initial begin
    string levels;
    int    start;

    if (!$value$plusargs("levels=%s", levels) || levels == "")
      $fatal(1, "pa_model_sweep: no levels (+levels=DBM,DBM,...)");

    start = 0;
    for (int index = 0; index <= levels.len(); index++) begin
      if (index == levels.len() || levels[index] == ",") begin
        if (index == start) $fatal(1, "pa_model_sweep: empty level in '%s'", levels);
        apply_level(levels.substr(start, index - 1));
        start = index + 1;
      end
    end
    $finish(0);
  end

endmodule
