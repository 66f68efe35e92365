# Real-number model of the amplifier

`pa_model` is an envelope-domain model of the amplifier's gain, AM-AM compression and supply current, for
chip simulations of the radio in SystemVerilog. It takes one envelope sample at RFIN and gives the envelope
at RFOUT and the VDD current in the same time step. Its parameters are fitted per corner from the
transistor benches and read from a table at time 0.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| vin | input | real | Signed envelope at RFIN, volts peak in 50 ohm. The available input power is vin^2 / (2 * 50). |
| vout | output | real | Signed envelope at RFOUT across 50 ohm, with the sign of vin. |
| idd | output | real | VDD supply current (A). |

## Equations

With a = |vin| and s = sign(vin):

    u  = gain_drive * a     x1 = u * (1 + expand_drive * u^2 / (u^2 + vexp_drive^2))
    vg = x1 / (1 + (x1 / vsat_drive)^(2 p_drive))^(1 / (2 p_drive))
    x2 = gain_core * vg     vd = x2 / (1 + (x2 / vsat_core)^(2 p_core))^(1 / (2 p_core))
    pout = eta * 4 * vd^2 / (2 * r_core)     vout = s * sqrt(2 * 50 * pout)
    idd = sqrt(i_drive^2 + (k_drive * vg)^2) + 4 * sqrt(i_core^2 + (k_core * vd)^2) + i_other

Each stage is Rapp's AM-AM curve. The first is the driver with its interstage, and vg is the differential
peak voltage at a core's gates. The class-AB driver's gain rises by about 1 dB before it compresses, which
Rapp's curve alone cannot follow, so its linear swing u is expanded to x1 first. The gain rises by the
fraction expand_drive at large signal, and half of that rise is reached at u = vexp_drive. For example,
expand_drive = 0.12 gives about 1 dB, and x1 = 1.06 u at u = vexp_drive. With expand_drive = 0 the driver
is Rapp's curve alone. The second is one core, and vd is its differential peak drain voltage into
r_core, the differential load that each core sees. The combiner adds the power of four equal cores with
efficiency eta. The signals u, x1, vg, vd and pout can be read in the instance by hierarchical name.

A class-AB stage draws its quiescent current until the swing reaches about the bias, and from there its
DC current grows about linearly with the swing, as in class B. Each stage's supply current is the root
of the sum of squares of the two, so i_drive and i_core are the quiescent currents at zero swing and
k_drive and k_core are the slopes in class B. With no input, idd is exactly i_drive + 4 i_core + i_other.
In the example row below, k_core * vd reaches i_core at vd = 2.4 V, where each core draws sqrt(2) i_core
(71 mA), and each core stays within 1% of i_core up to vd = 0.34 V.

## Parameter table

The table is text with one row per corner. Its first line that is not blank or a comment is the header,
which names the columns. Its first column is `corner`, and the other fifteen can come in any order.
Anything after `#` on a line is a comment, and the file should say in a comment which generator wrote it.

    # written by <generator>
    corner gain_drive expand_drive vexp_drive vsat_drive p_drive gain_core vsat_core p_core r_core eta i_drive k_drive i_core k_core i_other
    tt     4          0.12         0.5        2          1       3         2.5       2      12.5   0.8 0.035   0.012   0.05   0.021  0.004

| Column | Unit | Allowed | Meaning |
|---|---|---|---|
| gain_drive, gain_core | V/V | above 0 | small-signal gain of the driver (RFIN to vg) and of one core (vg to vd) |
| expand_drive | | 0 or more | fraction by which the driver's gain rises at large signal |
| vexp_drive | V | above 0 | driver swing u at half the rise |
| vsat_drive, vsat_core | V | above 0 | saturated vg and vd |
| p_drive, p_core | | above 0 | Rapp smoothness |
| r_core | ohm | above 0 | differential load of one core |
| eta | | above 0, at most 1 | combiner efficiency |
| i_drive, i_core | A | 0 or more | quiescent current of the driver and of one core |
| k_drive, k_core | A/V | 0 or more | class-B slope of the driver against vg and of one core against vd |
| i_other | A | 0 or more | bias current, which does not follow the drive |

The module parameters `PARAM_FILE` and `CORNER` (default `tt`) select the table and the row, and the
plusargs `+pa_model_params=PATH` and `+pa_model_corner=NAME` override them. The run stops with `$fatal`
when the file cannot be opened, the corner has no row or more than one, a column is missing, unknown or
repeated, a row has the wrong number of fields, or a value of the chosen row is not a plain decimal number
(nan and inf included), is out of range of a real, or is outside the table above. Rows of other corners
are checked only for their number of fields.

## Sweep

`make model` builds `build/model/pa_model_sweep.vvp`, which applies each level as a steady envelope and
prints one line per level:

    $ vvp -n build/model/pa_model_sweep.vvp +pa_model_params=tests/cases/model_params.txt +levels=-50,3.9794
    model_level pin_dbm=-50.0000 pout_dbm=-17.3443 gain_db=32.6557 idd_ma=239.0026
    model_level pin_dbm=3.9794 pout_dbm=28.7837 gain_db=24.8043 idd_ma=328.6596

The levels are available input power in dBm. A level that is not a number, or a missing `+levels`, stops
the run with a non-zero exit.

## What the model leaves out

The model is memoryless and has no phase, so AM-PM, bandwidth, gain ripple across the band and any
settling of the bias with the envelope are not in it. It assumes four equal cores and one load for each,
although the combiner loads the outer and inner cores differently. The parameters hold one corner, one
supply and one temperature, and the trim code that was in place when they were fitted. There is no noise,
no harmonic output, no output mismatch (the load is 50 ohm) and no reverse path from RFOUT to RFIN.

`make model-test` (part of `make unit`) runs the known-answer testbench `tests/model/pa_model_tb.sv` and
the error cases in `tests/model/run.tcl`.
