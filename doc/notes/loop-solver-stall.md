# Solver stall in the trim search at ss

The first trim search run at ss (1.2 V, 27 C, code 15) stopped at 4.25 us with "Timestep too small" at node vdd, with the gear and the trapezoidal methods alike and also with a larger gmin and rshunt. The circuit was in normal operation at that point (VCTRL 0.54 V, vc and the tap near 0.3 V). The same deck with a 0.5 ns maximum step ran through. The trimmed bench now repeats a stalled run with another step and tolerance and prints that it did.

With the new level restorer the tt search stalled the same way at 0.84 us. VDD had only junction capacitance behind the bench's 1 ohm source. A 20 pF capacitor at the pin, standing for the pad and board decoupling, carried that run past 1.3 us (its 20 ps time constant leaves the ripple bench's 1 ns edges intact), but the full search still stalled at 3.39 us (ring node n2 rising, no node below ground). The cause was not found in the circuit. The sim deck therefore runs at a 0.5 ns step, and the trimmed bench retries a stalled run once with another step and tolerance.

The logs showed that ngspice used its SPARSE 1.3 solver by default. With the KLU solver (option klu) the decks that had stalled at 0.6 us and at 3.39 us both ran through, and 30% faster, so every deck now runs with KLU. The scdet bench still stalled at ss_cold with KLU (node ck, 6.46 us at 50% duty).

At ff the phased run stalled with KLU too, at 6.67 us and, on the retry, at exactly 1.31135 us with every step and integration setting tried, so the stall is met at a physical event in the waveform and not at a step size. A junction gmin of 1e-11 S or a current tolerance (abstol) of 1e-9 A carried that run past it. The trimmed bench now runs with gmin=1e-11 and abstol=1e-10 from its first attempt and makes up to three attempts with other steps and tolerances. An abstol of 1e-10 A is 0.01 mV of amplifier input at 8.7 uS, so it moves no figure measurably. The scdet bench runs with the same two options.

With the latch restorer the stalls moved but stayed on the restorer. The sim deck at tt (0.4 ns, reltol 2e-4, gmin 1e-11, abstol 1e-9) stopped at 6.5676 us, and the same deck at reltol 1e-4 at 0.745 us. In both runs the last steps were 100 to 250 ps long and the nodes that moved were the latch output p rising through 0.7 V, the limited sources lp and lq of its pull-ups, and ck falling. The reltol 1e-4 deck stopped at the same time point with the SPARSE solver, and the first deck with itl4 = 100 and with vntol = 1e-5, so neither the linear solver nor the iteration count is at fault. A wire load of 5 fF on each of p, q, lp and lq carried both decks past those points, and the latch's four internal nodes keep that load, which stands for their wiring and the pull-ups' wells. It did not cure the stall. With the load in place the sim deck at tt stopped at 6.3185 us on the same kind of flip (p at 0.69 V just below lp), a second attempt at 0.5 ns and reltol 1e-4 at 5.07 us, and only a third at 0.25 ns with vntol 10 uV ran to 10 us. Scratch runs of the 10 us sim deck at tt with one setting changed at a time gave these stalls: the pull-ups moved above their limits with every well at vdd (gear 5.82 us, trapezoidal 3.63 us, gear at reltol 1e-4 2.62 us), and abstol 1e-8 with the latch as drawn (3.19 us). Trapezoidal integration with the latch as drawn ran to 10 us, as it had run past 6.8 us before the load was added. The sim deck now runs trapezoidal integration at 0.4 ns, reltol 2e-4, gmin 1e-11 and abstol 1e-9, and gave 16.01714 MHz at tt against 16.0172 MHz from the completed gear run at 0.25 ns (0.0006% apart). The loop benches make that their first attempt and fall back to gear. signoff reads a stall line in a deck's log as a failed run even when a later attempt in the same deck completes, so the sim deck makes one attempt only. No minimal deck that shows the simulator at fault has been made, so no stall is listed as a tool row.

In the two clean-clone CI runs of the rebuilt cells (commits ec37c00 and c39aefb) the stalls were repeatable: the same deck stopped at the same time in both runs. Trapezoidal integration ran the sim deck, trimmed at tt, both tempco runs and, with 4 us supply holds, the phased runs at ff and ff_hot through, but stopped in the search at ff (4.58 us) and in the phased runs at ss (0.66 us), at ss_cold (1.42 us) and, with 6 us holds, at ff (27.4 us) and ff_hot (35.9 us). Gear at 0.4 ns then ran the ff search and the ff_hot phased run through, and stopped at ss (24.8 us), ss_cold (18.3 us) and ff (16.9 us). Gear at 0.25 ns with reltol 1e-4 and vntol 10 uV ran every deck that reached it through (ss, ss_cold, and the tt sim deck), except ff in the second run, where the bench's 60-minute time-out stopped it first.

The third attempt of the ff phased run from that CI run (gear, 0.25 ns), run again alone from its deck, ran through in 27.2 CPU-minutes. Read with the trimmed bench's measurement code it gave 0.0903% frequency error, 0.0727% supply shift, 0.570% ripple, 4.20 us lock, 50.45% duty and 16.8% overshoot, with every window settled within 0.0070%. These figures are from a scratch run, not from CI.

The clean-clone CI run of commit b2f80b9, with the trimmed bench's 120-minute time-out, repeated every stall of the run of c39aefb at the same times, and the ff search stalled at 4.58 us at ff_hot too, whose search deck is the same. The third attempt of the ff phased run completed in CI, so every trimmed row printed a figure at all five corners (SIGNOFF OPEN). Trimmed at ff took 58 minutes of one core, the longest bench, and the whole run 264 CPU-minutes in 62.9 minutes on 8 cores.

A stall point moves with any change of the deck, even of the saved vectors: with the bias mirror's longer units the trapezoidal sim deck at tt stopped at 6.24 us in a scratch run that saved every node, and a run of the same options that saved only the clock went through. Scratch runs of the CI decks of commit b2f80b9 with gear at 0.4 ns, reltol 1e-4, gmin 1e-11 and abstol 1e-10 ran the phased runs at ss, ss_cold, ff and ff_hot and the ff search through (33.5 to 40.6 s of CPU a simulated microsecond under load, and within 0.016% of the completed third attempts), but stopped the tt sim deck at 2.84 us. No setting has run every deck through, so the attempt order follows the record. Over the CI runs and these scratch runs, gear at 0.25 ns with reltol 1e-4 and vntol 10 uV ran every long deck that reached it (ss, ss_cold and ff phased, the tt sim deck), at about 30% more CPU than the trapezoidal attempt, while the trapezoidal attempt stalled in four of the five phased runs. The long runs (phased, tempco's supplies) therefore start with the fine gear attempt and fall back to gear at 0.4 ns and then to the trapezoidal one, the 5.7 us search starts with the trapezoidal attempt, and the sim deck, which can make only one attempt, uses the fine gear settings.

In the clean-clone CI runs of commits d6f0528 and eed5373, with the amplifier extracted, the long runs started with the fine gear attempt and every phased run and both tempco runs went through on it at all corners. The ff search, which ff_hot shares, stalled with the trapezoidal attempt in both runs, went through on gear at 0.4 ns when it was 5.7 us long, and stalled on gear too once it was 10 us long, so that its third attempt ran it through. The sim deck, with the fine gear settings, ran through in both.

## The fine gear attempt stalls too

With the amplifier's new start and the fast-start bias cell, the search at ff and ff_hot (one deck) stalled with the trapezoidal attempt at 4.43 us and with the fine gear attempt at 5.42 us, the first stall of that attempt in any run, and ran through with the 0.4 ns gear attempt (signoff sim of the trimmed bench at ff and ff_hot on the cells of merge commit ee8fa30, which holds both changes). Scratch copies of the same deck ran through with two more attempts: trapezoidal at 0.25 ns with vntol 1e-5 (467 s of CPU, 20.00981 MHz) and gear at 0.2 ns with abstol 1e-10 and vntol 1e-5 (571 s, 20.01008 MHz), against 20.01013 MHz from the gear attempt. Both are now the fourth and fifth attempts of every loop run.
