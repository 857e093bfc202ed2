Design review
=============

The plan of pipquietclock was reviewed before any circuit existed, by hand calculation from the plan and the PDK's model files, in passes that were given only the requirements and the plan. A second review of the plan added cases R2-1 and R2-2, a review of the first loop as landed, with its netlists, benches, CI record and timing runs, added RL1 to RL9, and a review of the loop with every corner closed, its drawn amplifier and drawn schematics added RC1 to RC6. Each finding below has a failing case, a fix, and the test or run that covers it. Where the covering part is not built yet, the finding is listed in ``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - fatal
     - Ripple at ss and 1.08 V. A ring starved on both sides switches near the opposite rail's threshold, so its period follows VDD with a sensitivity near 1. A 30 mV step on 1.08 V moves the period 2.8% peak to peak, and at 1 MHz the loop has a gain of about 0.05 left to remove it, against a 2% limit.
     - The ring runs from its own rail, fed by a cascoded PMOS source, and a level restorer brings the clock to full swing.
     - Row ``ripple`` (``trimmed.ripple_pp_pct``) at every corner, and the ``vco`` bench, which steps VDD by 30 mV with 1 ns edges at a fixed VCTRL (row ``vco_supply_sensitivity``, 0.3 or less).
   * - DR2
     - fatal
     - Trim step at ff, -40 C, top codes. Gm rises 1.29 times in the cold, V_R 1.1 times at the top codes and the VCO gain up to 1.5 times, so crossover reaches the detector pole. The trim step enters after that pole and the overshoot comes out at 20 to 39% against a 20% limit.
     - pqc_filter places R_z in series with C_I, sized so that its zero cancels the detector pole, and C_2 from VCTRL to ground. The zero also reaches the response to a trim step, which enters at the tap, so a capacitor C_R equal to C_H on the tap gives the reference the detector's pole and removes that closed-loop zero.
     - Row ``stability`` (``trimmed.overshoot_pct``) at every corner, from a four-code step at the trimmed code.
   * - DR3
     - serious
     - Lock at ss_cold with VCTRL starting at ground. The amplifier slews at I0/C_I for about 4.5 us and the frequency overshoots 28%, which leaves little of the 15 us lock limit.
     - While EN is low, VCTRL is held at vpre, the gate of the bias input diode that replicates the VCO's voltage-to-current device, and vc is held at the tap voltage. The ring's own frequency with VCTRL held at vpre is within 30% of 16 MHz. Because the tap is at 0 V while the mirrors are off, it would rise far faster than vc after enable, so a capacitor C_R equal to C_H on the tap gives both inputs the same time constant.
     - Row ``lock_time`` (``trimmed.lock_us``) at every corner, row ``vco_start`` at every corner.
   * - DR4
     - serious
     - Trim at ff. With rhigh at 0.75 of nominal, RC falls to 0.801 and needs code 31.2, so no code is left and a four-code step cannot go up.
     - Code 15 is R_nom, with linear steps of 1.645% from 0.753 to 1.263 R_nom. The fast corners land near code 30 and the slow ones near code 4.
     - Row ``locked_frequency`` at ff and ff_hot, with the code printed by the ``trimmed`` bench.
   * - DR5
     - minor
     - Temperature at ss_cold and code 5. A fixed rhigh share over-compensates the string at low codes, and the rppd heads lower the string's own coefficient, so a 0.5% temperature budget is too small.
     - rhigh is placed at the ground end of the string and sized from the string's simulated coefficient with its heads. The temperature budget is 0.9%.
     - Rows ``rtrim_drift_code4``, ``rtrim_drift_code15`` and ``rtrim_drift_code30`` (``rtrim_tc`` bench), row ``temperature_stretch``.
   * - DR6
     - serious
     - Power-up with EN already high. Without a reset of its own, the control logic starts unknown and can pass an unlocked clock.
     - RST_N clears pqc_ctrl asynchronously and its release is synchronized. pqc_ctrl runs inside the loop benches through d_cosim, and every loop run starts as a power-up with EN high and RST_N released 0.2 us in.
     - Row ``logic_reset`` (the Icarus reset test, with a power-up with EN high), rows ``ready_after_lock`` at every corner and ``function_typical``, whose sim bench starts the same way.
   * - DR7
     - serious
     - A part trimmed once, at 3 sigma of amplifier offset. 1.4 mV sigma is 1.3% of V_R at 3 sigma, which no corner row sees.
     - The offset budget is 1.0 mV sigma, and the model predicts the frequency spread from the amplifier's mismatch samples.
     - Row ``ota_offset_sigma`` (40 fixed-seed samples). The model's spread is not built yet.
   * - DR8
     - minor
     - Gm flatness at K = 3. The peak deviation is +4.2% at y = 1.12.
     - The pair is sized for an inversion coefficient of 0.1 or less.
     - Row ``ota_gm_flatness`` at every corner.
   * - DR9
     - minor
     - Planted bias fault. A doubled I_SC mirror asks for 32 MHz, beyond the VCO's range, so the loop rails.
     - The fault is six mirror units against five (+20%), which gives about 19.2 MHz at code 15.
     - A ``[[fault]]`` failing ``function_typical``. Not built yet (listed as pending).
   * - DR10
     - serious
     - CI time. At 5 s of CPU per simulated microsecond the ``trimmed`` bench takes about 9 minutes a corner.
     - ``trimmed`` runs one phased transient after a single search run at code 15, which gives the code because the steps are linear. The rate measured on the first loop was 71 s a microsecond at a 0.1 ns step, and the later cuts are under RL1.
     - CPU time of every bench in the closing note of each change. The CI run does not fit in 30 minutes at this rate (listed as pending under ``ci_time``).
   * - R2-1
     - serious
     - EN falls while CLK_OUT is high. The enable-gated ring stage pulls the clock low at once, so the gated clock carries a runt pulse. If pqc_ctrl synchronizes the fall of EN, the edges it needs never come and READY stays high.
     - pqc_ctrl must drive the analog enable. When EN falls it clears READY, closes the gate in a low phase, and only then stops the oscillator. Its bench stops the clock through that enable.
     - Row ``logic_bench``, whose testbench stops its clock with run_en, and in the trimmed bench, which ends with EN falling, rows ``gated_clock_pulse`` and ``gate_before_stop`` at every corner.
   * - R2-2
     - serious
     - Duty cycle of the ring clock. The integrator balances the average of the detector's sawtooth, but C_S removes a charge set by V_C at the end of its phase, so the two agree only near 50% duty. One point of duty moves the frequency by about 0.1%, and the restorer's trip point moves duty with supply.
     - pqc_scdet clocks its phases from the ring clock divided by two, which has 50% duty whatever the ring's duty. C_S and C_H are doubled (1 pF and 10 pF) to keep the loop equation, and R_z is matched to the detector pole at half the clock rate.
     - Row ``scdet_duty_shift`` (``scdet`` bench at 40 and 60% ring duty) at every corner, and row ``supply_shift``.
   * - RL1
     - serious
     - CI cost. The first loop's clean-clone CI run took 259 CPU-minutes (50.5 minutes on 8 cores), which a 2-core machine cannot finish in two hours. The loop cost about 30 s of CPU a simulated microsecond alone, and the trimmed bench simulated 56.5 us at seven points.
     - One search run at code 15, the sim bench cut to 10 us, the stretch row on its own short bench (``tempco``), and device counts cut in the tap selector, the detector's divider and non-overlap logic and the VCO's restorer. The trim search runs at a 0.4 ns step with trapezoidal integration, within 0.005% of a run at reltol 2e-5. A longer step saved only 4 to 10% and stalled, because the error control at the edges sets the step (doc/notes/loop-cpu-rate.md).
     - The CPU time of every bench in the closing note and in doc/notes/loop-cpu-rate.md. The clean-clone CI run of commit 28e0dd5 took 338 CPU-minutes and 79 minutes on 8 cores, still over its budget (listed as pending under ``ci_time``). Half the detector capacitance shortened lock but not the tails that set the phase lengths (doc/notes/loop-detector-pole.md).
   * - RL2
     - serious
     - Settling inside the phased run. At tt the loop is still 0.1% high 6 to 8 us after enable, at ss and ff the parted zero and pole leave a tail of about 1.3 us, and a supply window cut to 2.5 us reads 0.1 to 0.3% off.
     - Each window that the ``trimmed`` and ``tempco`` benches read must agree within 0.02% with the 0.5 us before it, or the bench fails. The lock phase is 12 us, each supply is held 6 us after its 0.5 us ramp, and the trim step is read 9 us after it. The trim search reads 9 to 10 us after its start and holds its window to 0.2%, an eighth of a code step, because a search read at 5.7 us chose codes one step low once the amplifier was extracted (doc/notes/loop-search-window.md).
     - The benches' own settling check (``settle_*_pct`` in their logs) at every corner and at both stretch temperatures.
   * - RL3
     - serious
     - Mirror ratio. I_SC/I_R has a mismatch sigma of 0.46% (40 samples of pqc_bias at tt), whose 3 sigma of 1.4% sits on every part and is removed by no per-corner trim. The mirror devices also left saturation at 1.08 V at ss and ff_hot.
     - Short, wide cascode fingers and an rppd cascode bias restore the saturation at every corner. The mirror units are 6 um by 20 um fingers, which bring the sigma to 0.11% at tt and 0.13% at ss_cold. Their gate area would slow the bias start to about 7.9 us with the first cut's diode current, so the diode runs at the current of twenty output fingers in five short fingers of about the same gate area, with its cascode and leg scaled to match, and I_R settles within 0.9 us of enable at every corner (doc/notes/bias-mirror-ratio.md).
     - Rows ``mirror_ratio_sigma`` (``mirror_mc`` bench, 40 fixed-seed samples at tt and ss_cold), ``mirror_headroom`` and ``bias_start`` (every corner at 1.08 V).
   * - RL4
     - serious
     - Trim selector. The tree of 134 transmission-gate devices was half the loop's devices, and binary segments shorted by switches would put one step of switch resistance into the reference current.
     - Two ranks of single NMOS switches that carry no current, driven by static NOR decoders, with five switches on at any code so that their gate current stays small (110 MOS in the cell).
     - Rows ``rtrim_step_min``, ``rtrim_step_max`` and ``rtrim_supply_change`` (``rtrim_codes`` bench, all 32 codes at 1.08 and 1.32 V) at every corner.
   * - RL5
     - serious
     - Corners without a figure. The phased run stalled at ff_hot on every solver attempt, always on a flip of the VCO's level restorer, whose comparator output reached only about 0.77 V and left the next inverter ratioed with static current.
     - The restorer is a cross-coupled latch with a current limit on each pull-up, whose outputs swing rail to rail with leakage only between edges. Later stalls still fell on the latch's flip at tt with gear integration, with or without 5 fF wire loads on its four internal nodes. A stall point moves with any change of the deck, and no setting has run every deck through, so a stalled run is repeated from the start with other settings. Long runs start with gear at 0.25 ns, which has run every long deck of the record through, and the search with trapezoidal integration, then gear at 0.25 ns (doc/notes/loop-cpu-rate.md gives the record of stalls). The detector bench runs every corner through with gmin and abstol in its netlist options.
     - Row ``vco_restorer_static`` at every corner, and every loop and detector row printing a figure at all five corners. No minimal deck shows the simulator at fault yet.
   * - RL6
     - moderate
     - Start. After enable the frequency first falls to 12.8 MHz and then rises to 21.5 MHz before it settles, although VCTRL starts at vpre.
     - The node that moved first was the amplifier's PMOS cascode bias vcp, which the enable switch held at vdd and which settled about 1 us after the NMOS one, so the output sank and then sourced a surge. vcp is now held at vss while EN is low, with a switch that opens its replica diode so that no current flows, and after enable it comes up within about 0.3 us, before vcn (doc/notes/loop-start-dip.md).
     - The ``trimmed`` bench prints the largest excursion from 16 MHz during the lock phase (``start_excursion_pct``) at every corner.
   * - RL7
     - moderate
     - Planted bias fault and the model. The model reads the faulty mirror ratio from the bias block's run, so it agrees with the faulty loop and a fault on model_agreement is never caught.
     - The model bench prints its own frequency at code 15 from block runs alone, held by a row at tt, and the bias fault gets a second entry on that row.
     - Row ``model_code15`` and the fault entry ``bias_six_units_model``.
   * - RL8
     - moderate
     - Schematics. The leaf cells are device lists typed out by a generator into grids of labelled symbols, from which no signal flow can be read.
     - The seven schematics are drawn by placing devices by signal flow, with wires for local nets, labels for ports and long nets, vector instances for the trim string's repeated steps, switches and decoder lines, and the reason for each size beside its device. The generator and the device lists are gone.
     - The netlists that xschem writes from the drawn schematics equal those of the generated ones device for device, and the planted faults patch the drawn schematics. Their pictures are in ``doc/schematics/``.
   * - RL9
     - serious
     - The scdet bench's duty sweep set 5, 4 and 6% duty instead of 50, 40 and 60%, and its option line stood before ``reset``, which discards it.
     - The duty is written as a fraction of one, and the bench prints the duty measured on ck for each setting. Its gmin and abstol stand in the netlist's options, which ``reset`` keeps, and carry all five corners through.
     - Row ``scdet_duty_shift`` at every corner, with ``duty_meas_40_pct``, ``duty_meas_50_pct`` and ``duty_meas_60_pct`` in its log.
   * - RC1
     - serious
     - Slow tails. The zero of R_z C_I followed the rppd sheet and the MIM density while the detector pole is fixed by the locked frequency and C_S/C_H, so the two parted by about 20% at ss and ff and left a doublet after every disturbance. The trimmed bench needed 12 us from enable and 6 to 9 us after each supply ramp or trim step, 49 simulated us a corner.
     - R_z is a capacitor C_z switched by the detector's own phases at f/2, with C_z/C_I = C_S/C_H (1.4 pF and 14 pF), so that zero and pole are one capacitor ratio at every corner. pqc_scdet hands ph1 and ph2 to pqc_filter, whose buffers keep the phase lines' load at two small gates. C_R (10 pF) already matched the detector pole with the selector's 3.7 to 3.9% of R_tap counted. The profiles before and after the change at tt, ss and ff are in doc/notes/loop-settling-profile.md: the trim step settles about 1 us sooner at tt and ff, but the enable and supply phases did not shorten, because the mirror currents rise with the reference pole after enable and the crossover at ss is low. The phases are set from those profiles with margin.
     - Rows ``filter_zero_ratio_low`` and ``filter_zero_ratio_high`` (filter bench, measured ratio of the zero's and the detector's time constants, 0.9 to 1.1) at every corner, the trimmed bench's settling check at every corner, and the settling profiles.
   * - RC2
     - serious
     - Stability at ff. The stability row read 19.36% against 20%, about 48 degrees of phase margin, because the crossover spreads about 4:1 over the corners while the lag of C_2, of the amplifier's mirror poles and of the half-rate sampling does not scale with it. The step ran at the last supply end.
     - The amplifier's bias from pqc_bias rises with absolute temperature (a Widlar sink with a feedback mirror), so its Gm stays within 3.3% over -40 to 105 C at tt. C_I and C_z are 1.4 times the first sizes, which lowers every crossover and raises the pole of C_2, and the trim step runs at the corner's own supply after the supply returns there. The process spread of Gm (1.41:1, from the rppd corner) and of the VCO gain (1.74:1) remains. The crossover and margin at every corner are in doc/loop-stability.md.
     - Rows ``stability`` at every corner, ``ota_gm_temperature`` and ``ota_bias_lag``, and doc/loop-stability.md.
   * - RC3
     - serious
     - Enable wired into every cell. EN drove five cells directly, each with its own buffer, so a fall of EN stopped the ring within a period and no logic clocked by CLK_OUT could sequence it. The node between R_z and C_I was not tied while disabled, so a quick re-enable started from another state.
     - pqc_top has one run-enable buffer (two inverters) whose two outputs drive every cell, the drawn amplifier included. Every storage node of the filter is tied to vpre while disabled, C_I's as well, and C_z rests on out through the held phase. pqc_ctrl drives the buffer and lowers run-enable only after the gate has closed.
     - ``make reenable`` at tt and ss_cold (doc/notes/loop-reenable.md), rows ``logic_bench``, ``logic_reset``, ``gated_clock_pulse`` and ``gate_before_stop``.
   * - RC4
     - serious
     - Cost and stalls. The loop cost 28 to 40 s of CPU a simulated microsecond, 13 attempts stalled in one CI run and took 29% of the loop runs' time, and the long runs stepped at 0.25 ns because no maximum step was given.
     - The VCO's restorer is an NMOS pair with a mirror load on two ring nodes and a NAND with en, with no regenerative node. Every loop deck gives its step limit, and the attempts kept are within 0.005% of a run at reltol 2e-5. The ring keeps its MOS capacitors, because MIM ones broke the VCO's start and range rows. The changes are measured one at a time in doc/notes/loop-cpu-rate.md: the restorer saved 2 to 3%, and the switched-capacitor zero with its buffers cost 15%.
     - Stalled attempts counted in the closing CI run, and ``ci_time`` in ``signoff/pending`` until CI meets its budget.
   * - RC5
     - moderate
     - Measurement floor. Consecutive periods alternate with the half-rate detector, so a window with an odd count of periods is biased by up to the difference over twice the count.
     - Every window averages an even count of whole periods from an even edge of the record, which is one detector phase, and the drift check compares it with the window of equal count just before it.
     - tests/test_measure.py reads a synthetic alternating-period clock exactly at both starting phases and shows the bias of an odd count.
   * - RC6
     - moderate
     - function_typical was read without the settling check of the trimmed bench.
     - The sim bench prints the drift of its last window against the one before (``settle_sim_pct``), and the own row ``sim_settling`` fails above 0.02%. The drift is a row rather than an exit code, so that the bias fault, whose loop locks near 19.2 MHz and still moves 0.02% at 10 us, is caught on function_typical instead of voiding it.
     - Row ``function_typical``, and tests/test_loop_benches.py with a settled and a drifting clock.
