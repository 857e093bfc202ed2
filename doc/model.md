# Model

`pipquietclock/model.py` predicts the locked frequency and the period jitter of pipquietclock from short runs of its blocks. It holds no figure from an earlier run: every parameter is read from the block runs that `pipquietclock/blocks.py` makes at the corner's process through the netlists that signoff judges.

## Equations

At balance the amplifier carries no mean output current, so the detector's mean voltage over a detector cycle equals the tap voltage plus the amplifier's input at zero output current. The detector removes C_S V_C once every two clock periods, and its mean is linear in I_SC / f:

    V_C = 2 I_SC / (C_S f) + V_inj
    V_C = V_R + V_os(V_R, VCTRL)
    V_R = I_R R_tap(code, VDD, T)

so that

    f = 2 (I_SC / I_R) / (R_tap C_S) / (1 + (V_os - V_inj) / V_R)

| Term | Block run | How it is read |
|---|---|---|
| R_tap, R_top | pqc_rtrim at every code, 1.08, 1.2 and 1.32 V, -40, 27 and 105 C, 2.8 uA into the top | tap and top voltage over the test current, quadratic in temperature, linear in supply |
| I_R, I_SC | pqc_bias with its outputs held at six string-top and detector-node voltages, every supply and temperature | each output against its own node voltage, so that the ratio is read where the loop holds the nodes |
| V_os | pqc_ota with VCTRL held at 0.4, 0.6 and 0.8 V and its inputs at 0.25, 0.35 and 0.45 V common mode, 3 mV either side of zero | the input that gives no output current: the systematic offset and the finite gain together |
| C_S, V_inj | pqc_scdet with the filter's switches on its phases, a 16 MHz clock through an inverter and two currents, 2.8 and 3.1 uA | the settled cycle mean from the cycle-to-cycle map of one 2.6 us run each, C_S from the slope against current and V_inj from the intercept |
| VCTRL | pqc_vco with pqc_buf at VCTRL of 0.5 and 0.7 V | the control voltage for f, which sets the amplifier's finite-gain term |
| C_I + C_z + C_2 | pqc_filter at 100 kHz with both phases on | the filter capacitance for the crossover |

The detector's pole lies near 0.76 Mrad/s, so a run that waits for vc to settle to 0.01% would last about 15 us. The run instead starts vc 20 to 60 mV below its settled value. Successive cycle means then follow m' = alpha m + beta, whose least-squares fit over 16 cycles gives the settled mean beta / (1 - alpha).

The equations are solved by fixed-point iteration. The string top voltage sets I_R, and VCTRL sets V_os, each within six passes. The trim code is the one nearest 16 MHz at 1.2 V and 27 C, as the loop's trim search picks it.

## Jitter estimate

The rms period jitter is an estimate from .noise of the blocks, not a transient measurement. The fractional frequency noise has two parts. Reference noise (the tap's resistor noise, the amplifier's input noise and the noise of I_SC - I_R) passes to f one for one below the loop's crossover. The ring's noise passes above it, taken as the input-referred noise of its voltage-to-current path at VCTRL times the ring's gain, with its power doubled for the mirror's output pair. Each is weighted by a first-order loop and by the sinc squared of one period's averaging, and integrated from 10 kHz to 100 MHz. The thermal noise of the ring's stages is added as kT over the rail energy of one period. The crossover is Gm K_VCO V_R / (f C), with C the filter capacitance measured as above.

The same .noise run checks that the kit's poly resistors make thermal noise: the tap's noise power from 10 to 100 kHz is compared with 4kT R_tap (row model_poly_noise).

## Error with mismatch

The trim is one code per process corner, so mismatch stays on every part. `error_with_mismatch_pct` adds three sigma of the mirror ratio, of the offset over V_R and of R_tap C_S, in quadrature, to a corner's error. `tools/mismatch_error.py` applies it to the loop's error at every corner with the sigmas of the mirror_mc, ota_dc and rc_mc samples, and writes doc/mismatch-error.md.

## Use

`make model CORNER=ss` runs the model bench at a corner and keeps its fitted parameters in `build/model/ss.json`. Then

    python3 -m pipquietclock.model --corner ss --vdd 1.08

prints the terms, the frequency, its error from 16 MHz and the jitter estimate at the model's own trim code. `--temp` (default the corner's own) and `--code` choose another point. An unknown corner, a supply outside 1.08 to 1.32 V, a temperature outside -40 to 105 C or a corner not yet fitted stops the command with exit code 2 and a message that says what to run. The detector and the ring are run at the corner's temperature (and at 27 C for the trim point), so at another temperature their terms are taken from the nearest one run.

In CI, the trimmed bench fits the model from its own block runs at its corner and prints `model_error_pct`, the model against its own loop windows at 1.08, 1.2 and 1.32 V (row model_agreement). The model bench prints `freq_code15_mhz` (row model_code15 at tt) and `jitter_pct` (row jitter_stretch).
