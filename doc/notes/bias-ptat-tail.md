# PTAT bias for the amplifier

The amplifier's input pair runs in weak inversion, so its Gm at balance is 2 I0 / ((K+4) n U_T). With a tail current copied from the bench current, Gm fell with temperature and spread the loop's crossover: in the ota_bias bench with the old sink (MNO, 0.5u x 8u on vpre) Gm was 11.37 uS at -40 C and 6.96 uS at 105 C against 8.88 uS at 27 C (tt). The drawn amplifier keeps its layout, so pqc_bias now sinks a current that rises with absolute temperature from the amplifier's ib pin.

## Design

The sink is a weak-inversion Widlar pair with a feedback mirror. MWD is a diode of one 4u x 2u finger, and MWF is sixteen such fingers with the rppd RWF in its source. Their bodies sit at vss, which cancels the slope factor to first order, so the drop across RWF is U_T ln(16 I_D / I_F), where I_D is the diode's current and I_F that of MWF. MPFD and MPF (2u x 8u each) return I_F to the diode, and MPB (0.5u x 5u on gp) adds a floor of about 0.24 uA from the bench current. The diode then carries I_F plus the floor, the logarithm's argument stays close to 16 (k + I_B/I_F) at every temperature, and I_F follows U_T / R. The floor also removes the zero-current state of the loop, so the cell needs no start-up circuit of its own. MWO and RWO copy MWF and RWF and sink the amplifier's bias through MNOS, the enable switch, which doubles as a cascode.

While en is low, MOFF pulls gp to vdd, which removes the floor, and MOFF2 pulls fb to vdd, which opens the feedback. The diode then discharges ptat and MNOS opens the output. The sink passes 0.24 nA at tt and 20.9 nA at ff_hot with en low, the same as the old sink, since that leakage is the amplifier's own.

| Device | Size | Role |
|---|---|---|
| MPB | 0.5u x 5u | floor from the bench current, about 0.24 uA |
| MPF, MPFD | 2u x 8u each | 1:1 feedback mirror |
| MOFF2 | 0.5u x 0.13u | opens the feedback while en is low |
| MWD | 4u x 2u | weak-inversion diode, about 1.25 uA at 27 C |
| MWF, MWO | 64u x 2u, sixteen fingers each | degenerated devices, sixteen diode fingers |
| RWF, RWO | rppd, 0.5u x 207u, about 108 kOhm | set 1.02 uA at tt and 27 C |
| MNOS | 1u x 0.5u | enable switch and output cascode |

rppd has a first-order coefficient of 170 ppm/K, so R is about 1% low at -40 C and 1.6% high at 105 C. This is what keeps Gm from being flat at tt (+3.3% and -3.1%). The enable buffer of the cell is gone, and the ports are `vdd vss en enb ibias ir isc iota vpre`, with en and enb full-rail from the loop's one run-enable buffer.

## Results

The figures are from `signoff sim signoff/pipquietclock.toml ota_bias --samples 0 --corner CORNER` (schematic netlist of pqc_bias, pqc_ota extracted from build/layout/pqc_ota.gds), with `--at temp=-40` and `--at temp=105` for the tt rows at those temperatures. The old sink was run in the same bench with the netlist of the previous commit.

| Corner | iota before | Gm before | iota after | Gm after | Gm after, from tt 27 C |
|---|---|---|---|---|---|
| tt, 27 C | 1.0225 uA | 8.883 uS | 1.0207 uA | 8.868 uS | 0 |
| tt, -40 C | 1.0246 uA | 11.371 uS | 0.8141 uA | 9.159 uS | +3.3% |
| tt, 105 C | 1.0209 uA | 6.959 uS | 1.2724 uA | 8.591 uS | -3.1% |
| ss | 1.0026 uA | 6.833 uS | 1.1017 uA | 7.479 uS | -15.7% |
| ss_cold | 1.0001 uA | 11.049 uS | 0.7022 uA | 7.915 uS | -10.7% |
| ff | 1.0474 uA | 11.660 uS | 0.9429 uA | 10.567 uS | +19.2% |
| ff_hot | 1.0203 uA | 6.926 uS | 1.4119 uA | 9.446 uS | +6.5% |

The spread of Gm over the five corners falls from 1.71:1 to 1.41:1, and over temperature at tt from 1.63:1 to 1.07:1. The rest comes from process. The rppd corners move R by 10% (wcs at ss and ss_cold, bcs at ff and ff_hot), which moves the current by the same amount, and the sink's NMOS corner adds about 5%, because the drop across RWF is about 1.35 U_T ln(...) in the model rather than U_T ln(...). The slope factor therefore does not cancel fully. The row ota_gm_temperature holds Gm at tt to 7.98 to 9.75 uS (10% about the 27 C value) at -40, 27 and 105 C, which the sink meets. The same band would be missed at ss, ss_cold and ff, because it is a process spread that the temperature tracking does not address. The loop's crossover at each corner, and with it the stability row, carries that spread.

The amplifier's tail headroom improves where it was tightest. In scratch runs of the bench with the schematic amplifier (`--schematic`), vds - vdss of MT1 is 256 mV at ss_cold (238 mV with the old sink) and 311 mV at ss (318 mV).

The bias start and the mirror rows are from `signoff sim signoff/pipquietclock.toml mirror_mc -j 2 --samples 0` (every corner, 1.08 V), and the sigma from `signoff sim signoff/pipquietclock.toml mirror_mc -j 1 --corner tt,ss_cold --samples 40`.

| Corner | headroom_mv | start_us | iota_start_us | vpre_v | iota_ua at 0.48 V |
|---|---|---|---|---|---|
| tt | 51.9 | 0.83 | 0.94 | 0.5116 | 0.970 |
| ss | 56.7 | 0.90 | 0.90 | 0.5769 | 1.076 |
| ss_cold | 58.8 | 0.77 | 1.13 | 0.5497 | 0.689 |
| ff | 43.3 | 0.77 | 0.88 | 0.4543 | 0.878 |
| ff_hot | 46.7 | 0.89 | 0.62 | 0.4786 | 1.368 |

The sigma of ratio_pct is 0.120% at tt and 0.137% at ss_cold. vpre is unchanged to the fourth digit, since the sink no longer hangs on it. The old sink settled within 0.30 to 0.43 us of enable, because vpre was already up. The new one must charge ptat from the floor and the feedback, and takes up to 1.13 us (ss_cold), a little less than the amplifier's own tails took in the loop (about 1.3 us, loop-start-dip.md). The row ota_bias_start holds it to 1.5 us. The loop was not run with the new cell, because spice/pqc_top.spice still has the old ports.

The mirror bench holds iota at vdd - 0.6 V, where MWO's drain is 0.3 V lower than in the amplifier, and the drain-induced barrier lowering of the 2 um fingers costs about 5% of current there. In the loop the iota node sits at the amplifier's diode level, as in the ota_bias bench.

The ota_bias bench takes 2.9 s of CPU at tt and 0.9 s at ff_hot for ngspice alone (`/usr/bin/time ngspice -b run.sp` in the run folder).
