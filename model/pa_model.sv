// Envelope-domain real-number model of the PSCT power amplifier for chip simulations of the radio.
// Each envelope sample passes through two Rapp AM-AM stages, the driver with its interstage and then one
// core, and the combiner sums the power of four equal cores into 50 ohm. The driver's gain first expands,
// as class AB does, before its Rapp curve compresses it. Each stage draws its quiescent current at small
// signal and a current that grows linearly with its swing once it conducts in class B. Phase (AM-PM),
// memory and frequency response are not modelled, and the parameters are one corner's row of a table that
// the model reads at time 0.
`timescale 1ns / 1ps

package pa_model_text;

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Tab, line feed and carriage return are written as codes because Icarus reads "\r" as a plain r.
  function automatic bit is_space(input byte character);
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // Decimal number as C writes it (1, -0.5, 2.5e-3). Anything else, nan and inf included, is refused
  // here because atoreal() would quietly turn it into 0 or a non-finite value.
  function automatic bit is_number(input string text);
    int index = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
    while (index < text.len() && is_digit(text[index])) begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return index == text.len();
  endfunction

  function automatic bit is_finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

endpackage

module pa_model #(
  parameter string PARAM_FILE = "",
  parameter string CORNER     = "tt"
) (
  input  real vin,
  output real vout,
  output real idd
);

  import pa_model_text::*;

  localparam int COLUMNS = 15;

  // parameters of the corner
  real gain_drive, expand_drive, vexp_drive, vsat_drive, p_drive;
  real gain_core, vsat_core, p_core;
  real r_core, eta;
  real i_drive, k_drive, i_core, k_core, i_other;

  // internal envelope, kept visible for the fitting bench
  real a, s, u, x1, vg, x2, vd, pout;

  string param_file;
  string corner;
  bit    ready = 1'b0;
  string fields [0:31];
  int    count;

  // AM-AM of one stage after Rapp. Above vsat the same curve is written with vsat / x so that a large p
  // cannot overflow (x / vsat) ** (2 p) to inf and return 0.
  function automatic real rapp(input real x, input real vsat, input real p);
    if (x <= vsat) return x / (1.0 + (x / vsat) ** (2.0 * p)) ** (1.0 / (2.0 * p));
    return vsat / (1.0 + (vsat / x) ** (2.0 * p)) ** (1.0 / (2.0 * p));
  endfunction

  // Part of the driver's gain rise reached at a linear swing, swing^2 / (swing^2 + vexp^2). Above vexp it is
  // written with vexp / swing so that a huge swing cannot give inf / inf.
  function automatic real expansion(input real swing, input real vexp);
    if (swing <= vexp) return swing ** 2 / (swing ** 2 + vexp ** 2);
    return 1.0 / (1.0 + (vexp / swing) ** 2);
  endfunction

  task automatic evaluate;
    a = (vin < 0.0) ? -vin : vin;
    s = (vin > 0.0) ? 1.0 : (vin < 0.0) ? -1.0 : 0.0;

    // driver and interstage
    u  = gain_drive * a;
    x1 = u * (1.0 + expand_drive * expansion(u, vexp_drive));
    vg = rapp(x1, vsat_drive, p_drive);

    // one core
    x2 = gain_core * vg;
    vd = rapp(x2, vsat_core, p_core);

    // combiner
    pout = eta * 4.0 * vd ** 2 / (2.0 * r_core);
    vout = s * $sqrt(2.0 * 50.0 * pout);

    // supply current, quiescent joined to class B
    idd = $hypot(i_drive, k_drive * vg) + 4.0 * $hypot(i_core, k_core * vd) + i_other;
  endtask

  // table reading
  function automatic string column_name(input int column);
    case (column)
      0:  return "gain_drive";
      1:  return "expand_drive";
      2:  return "vexp_drive";
      3:  return "vsat_drive";
      4:  return "p_drive";
      5:  return "gain_core";
      6:  return "vsat_core";
      7:  return "p_core";
      8:  return "r_core";
      9:  return "eta";
      10: return "i_drive";
      11: return "k_drive";
      12: return "i_core";
      13: return "k_core";
      default: return "i_other";
    endcase
  endfunction

  task automatic set_column(input int column, input real value);
    case (column)
      0:  gain_drive   = value;
      1:  expand_drive = value;
      2:  vexp_drive   = value;
      3:  vsat_drive   = value;
      4:  p_drive      = value;
      5:  gain_core    = value;
      6:  vsat_core    = value;
      7:  p_core       = value;
      8:  r_core       = value;
      9:  eta          = value;
      10: i_drive      = value;
      11: k_drive      = value;
      12: i_core       = value;
      13: k_core       = value;
      default: i_other = value;
    endcase
  endtask

  // Split a line into whitespace-separated fields. A '#' starts a comment that runs to the end of the line.
  task automatic split(input string line);
    int index = 0;
    int start;
    count = 0;
    while (index < line.len() && line[index] != "#") begin
      if (is_space(line[index])) begin
        index++;
      end else begin
        start = index;
        while (index < line.len() && !is_space(line[index]) && line[index] != "#") index++;
        if (count >= 32) $fatal(1, "pa_model: %s: a line has more than 32 fields", param_file);
        fields[count] = line.substr(start, index - 1);
        count++;
      end
    end
  endtask

  task automatic read_table;
    int    handle;
    string line;
    int    width = 0;
    int    line_number = 0;
    int    found_line = 0;
    int    field_of [0:COLUMNS - 1];
    real   value;

    handle = $fopen(param_file, "r");
    if (handle == 0) $fatal(1, "pa_model: cannot open parameter file '%s'", param_file);

    while ($fgets(line, handle) > 0) begin
      line_number++;
      split(line);
      if (count == 0) continue;

      // header
      if (width == 0) begin
        if (fields[0] != "corner")
          $fatal(1, "pa_model: %s:%0d: the header must start with column corner", param_file, line_number);
        foreach (field_of[column]) field_of[column] = -1;
        for (int field = 1; field < count; field++) begin
          int match = -1;
          for (int column = 0; column < COLUMNS; column++)
            if (fields[field] == column_name(column)) match = column;
          if (match < 0)
            $fatal(1, "pa_model: %s:%0d: unknown column %s", param_file, line_number, fields[field]);
          if (field_of[match] >= 0)
            $fatal(1, "pa_model: %s:%0d: column %s appears twice", param_file, line_number, fields[field]);
          field_of[match] = field;
        end
        for (int column = 0; column < COLUMNS; column++)
          if (field_of[column] < 0)
            $fatal(1, "pa_model: %s: no column %s", param_file, column_name(column));
        width = count;
        continue;
      end

      // rows
      if (count != width)
        $fatal(1, "pa_model: %s:%0d: %0d fields where the header has %0d", param_file, line_number, count,
               width);
      if (fields[0] != corner) continue;
      if (found_line != 0)
        $fatal(1, "pa_model: %s:%0d: corner %s already given on line %0d", param_file, line_number, corner,
               found_line);
      found_line = line_number;
      for (int column = 0; column < COLUMNS; column++) begin
        string text = fields[field_of[column]];
        if (!is_number(text))
          $fatal(1, "pa_model: %s:%0d: %s = '%s' is not a number", param_file, line_number,
                 column_name(column), text);
        value = text.atoreal();
        if (!is_finite(value))
          $fatal(1, "pa_model: %s:%0d: %s = '%s' is not finite", param_file, line_number, column_name(column),
                 text);
        set_column(column, value);
      end
    end
    $fclose(handle);

    if (width == 0) $fatal(1, "pa_model: %s has no header line", param_file);
    if (found_line == 0) $fatal(1, "pa_model: %s has no row for corner %s", param_file, corner);
  endtask

  task automatic check_physical;
    if (gain_drive <= 0.0) $fatal(1, "pa_model: corner %s: gain_drive %g must be positive", corner, gain_drive);
    if (expand_drive < 0.0)
      $fatal(1, "pa_model: corner %s: expand_drive %g is negative", corner, expand_drive);
    if (vexp_drive <= 0.0) $fatal(1, "pa_model: corner %s: vexp_drive %g must be positive", corner, vexp_drive);
    if (vsat_drive <= 0.0) $fatal(1, "pa_model: corner %s: vsat_drive %g must be positive", corner, vsat_drive);
    if (p_drive <= 0.0)    $fatal(1, "pa_model: corner %s: p_drive %g must be positive", corner, p_drive);
    if (gain_core <= 0.0)  $fatal(1, "pa_model: corner %s: gain_core %g must be positive", corner, gain_core);
    if (vsat_core <= 0.0)  $fatal(1, "pa_model: corner %s: vsat_core %g must be positive", corner, vsat_core);
    if (p_core <= 0.0)     $fatal(1, "pa_model: corner %s: p_core %g must be positive", corner, p_core);
    if (r_core <= 0.0)     $fatal(1, "pa_model: corner %s: r_core %g must be positive", corner, r_core);
    if (eta <= 0.0 || eta > 1.0) $fatal(1, "pa_model: corner %s: eta %g is outside (0, 1]", corner, eta);
    if (i_drive < 0.0) $fatal(1, "pa_model: corner %s: i_drive %g is negative", corner, i_drive);
    if (k_drive < 0.0) $fatal(1, "pa_model: corner %s: k_drive %g is negative", corner, k_drive);
    if (i_core < 0.0)  $fatal(1, "pa_model: corner %s: i_core %g is negative", corner, i_core);
    if (k_core < 0.0)  $fatal(1, "pa_model: corner %s: k_core %g is negative", corner, k_core);
    if (i_other < 0.0) $fatal(1, "pa_model: corner %s: i_other %g is negative", corner, i_other);
  endtask

  // The outputs are evaluated once here as well as on every change of vin, because a vin set at time 0
  // may arrive before the table is read.
  initial begin
    param_file = PARAM_FILE;
    corner = CORNER;
    void'($value$plusargs("pa_model_params=%s", param_file));
    void'($value$plusargs("pa_model_corner=%s", corner));
    if (param_file == "") $fatal(1, "pa_model: no parameter file (+pa_model_params=PATH)");
    if (corner == "") $fatal(1, "pa_model: no corner (+pa_model_corner=NAME)");

    read_table();
    check_physical();
    ready = 1'b1;
    evaluate();
  end

  always @(vin) if (ready) evaluate();

endmodule
