# Loop transient CPU rate

The first loop transient at tt (18.2 us from enable, 0.1 ns time step) took 21.5 minutes of one core, about 71 s of CPU for each simulated microsecond against a plan of 5 s. The netlist holds 293 PSP transistors, 134 of them in the trim string's tree, and each Newton iteration costs about 2 ms of device evaluation, while the matrix solve is under 3% of the time. The ring, the restorer, the buffer and the detector's divider and phases give about 5,000 accepted time points per microsecond, and about a third of the attempted points are rejected. A 1 ns step brought the rate to about 43 s/us, and neither the default tolerance (it stalls at the enable edge), trapezoidal integration, a larger trtol nor more iterations per point gained more than 10%. The benches were shortened instead: a 1 ns step, a 12 us lock phase, 4.5 us supply holds, 7.2 us search runs and a 6 us trim-step settle. The trimmed bench then simulates 50 to 65 us a corner, about 35 to 45 minutes of one core, and the whole CI run took 50.5 minutes on 8 cores instead of 30 (the clean-clone run of the first loop that landed, with solver retries).

## Rates after the cell changes

The figures below are from the machine that ran this project's CI at the time (AMD EPYC at 2 GHz, 8 cores), with the loop benches' first attempt (0.4 ns, reltol 2e-4, gmin 1e-11, abstol 1e-9), schematic netlists.

| Run | Load | CPU per simulated us |
|---|---|---|
| sim deck at tt, 1.2 to 3.2 us after the start | alone | 32 s |
| sim deck at tt, to 6.8 us, with solver options changed one at a time | seven runs at once | 42 s |
| trimmed bench at ff_hot, 37.7 us in all (search and phased run) | one other run at once | 40 s |

The loop takes about 3,900 accepted time points per simulated microsecond, at about 8 ms each. A profile of 1.5 us at tt with perf put 60% of the time in the PSP model, another 20% in the maths library that it calls, 15% in ngspice itself and 1.5% in the resistor model, so the cost follows the MOS count. The loop has 253 MOS devices: 110 in pqc_rtrim (74 of them in its static decoders), 45 in pqc_ota, 41 in pqc_vco, 31 in pqc_scdet, 16 in pqc_bias, 6 in pqc_filter and 4 in pqc_buf. Earlier records of the loop's rate (16 to 30 s per microsecond) came from runs whose machine and load were not written down, so rates are compared only within one table.

## Time step and tolerance, under load

Scratch runs of the sim deck at tt (8 us, schematic netlists of commit b2f80b9) were made while a CI run kept the other cores busy, so their rates are higher than a lone run's and are compared only with each other. The frequency is the mean over 5.5 to 6.5 us, where every run was still going.

| Run | CPU | CPU per simulated us | Frequency, 5.5 to 6.5 us |
|---|---|---|---|
| trapezoidal, 0.4 ns, reltol 2e-4 (the trim search's first attempt) | 223 s to 8 us | 27.9 s | 16.01832 MHz |
| the same at a 1 ns step | stalled at 7.44 us after 186 s | 25.0 s | not reached by the window's end |
| the same at a 2 ns step | stalled at 5.34 us after 143 s | 26.8 s | not reached |
| trapezoidal, 0.4 ns, reltol 2e-5 (reference) | stalled at 6.82 us after 279 s | 40.9 s | 16.01899 MHz |

A longer step saves only 10 to 4%, because the step is set by the error control at the ring's, the restorer's and the detector's edges, not by the step limit, and both longer steps stalled. The first attempt stays within 0.0042% of the reference. The CPU target of 20 s per simulated microsecond therefore has to come from the device count, which has not changed yet: the 74 static decoder devices of the tap selector keep five switches on at any code, which the gate-current limit of rtrim_supply_change needs (doc/notes/rtrim-selector-gate-current.md).

## Where CI's CPU goes

Each run folder of the clean-clone CI run of commit eed5373 was timed from its first to its last file, with one ngspice process a folder, so the figures below are minutes of one core under the run's own load (eight cores busy).

| Bench | Corners or runs | Minutes |
|---|---|---|
| trimmed | 5 corners, search and phased run | 222.5 |
| tempco | 2 temperatures | 58.7 |
| vco | 5 corners | 14.9 |
| sim | tt | 8.7 |
| scdet | 5 corners | 7.5 |
| ota_dc | 3 corners and 40 samples | 3.2 |
| rtrim_codes, rtrim_tc | 5 corners each | 1.4 |
| mirror_mc | 2 corners of 40 samples and 5 headroom runs | 1.3 |
| faults | sim at tt, and ota_dc with its netlist and layout build | about 10 |

The long loop runs (39 us phased, 25 us supplies) took 1,268 to 2,267 s with the fine gear attempt, 46 to 58 s of CPU a simulated microsecond under this load, while the 10 us searches took 312 to 389 s with the trapezoidal attempt (31 to 39 s/us). The loop benches are 87% of CI, and their phased runs alone are 70%.

## Solver stalls in the CI record

Seven clean-clone CI runs (commits c39aefb, ec37c00, 5f8ebe6, b2f80b9, 6336592, d6f0528 and eed5373, their build folders read after each run) give this record of the loop benches' attempts.

| Attempt | Where used | Runs | Stalled |
|---|---|---|---|
| trapezoidal, 0.4 ns | searches, first | 49 | 14 (every ff and ff_hot search, whose decks are the same) |
| trapezoidal, 0.4 ns | long runs, first (five of the CI runs) | 28 | 12 |
| gear, 0.4 ns, abstol 1e-10 | second attempt | 26 | 13 |
| gear, 0.25 ns, vntol 1e-5 | third attempt, then first for the long runs | 34 | 0 |

A stall costs the run up to its stall time, and a stalled gear attempt at ff had cost 324 s before the third attempt started. The search therefore now goes from the trapezoidal attempt straight to the fine gear one, and the 0.4 ns gear attempt comes last in both orders. A run is repeated from its start, because ngspice keeps no state of a transient to resume from.

## The CI run of commit 28e0dd5

With the fast-start bias cell and the amplifier's new start, the clean-clone CI run of commit 28e0dd5 took 338 CPU-minutes and 79.3 minutes on 8 cores (`/usr/bin/time` around `.ci/run`). Timed from each run folder's first to its last file, as above:

| Bench | Minutes | Note |
|---|---|---|
| trimmed | 230.0 | tt 70.8, ff 47.4, ff_hot 41.8, ss_cold 37.3, ss 32.8 |
| tempco | 77.4 | -40 C 47.5, 105 C 29.9 |
| sim | 7.9 | |
| scdet | 5.9 | |
| vco | 4.4 | 14.9 before its 1 ns step limit and shorter runs (doc/notes/vco-bench-cpu.md) |
| ota_dc | 2.6 | |
| rtrim_codes, rtrim_tc | 0.9 | |
| mirror_mc | about 1 | |
| faults | 7.7 | the planted faults' runs, 462 s |

Thirteen runs stalled: the trapezoidal attempt of the searches at tt, ff and ff_hot and of both tempco searches, the ff and ff_hot searches again with the fine gear attempt, the phased run at ff with the fine gear attempt, the tempco supplies at -40 C twice, and the phased run at tt three times (fine gear at 30.33 us, trapezoidal at 8.86 us, gear at 13.92 us) before the trapezoidal attempt at 0.25 ns ran it through. The stalled attempts cost tt about 40 minutes of its 70.8.

## Rates of the dynamics and cost changes

Each stage below is the sim deck at tt cut to 6 us (enable at 0.2 us), with the step limit of 0.25 ns given as TMAX and gear at reltol 1e-4, run by ngspice directly in the folder that `signoff sim` made. Two such runs went at once on the 8-core machine, which was otherwise lightly loaded, so the rates compare with each other and not with the tables above.

| Stage | Cells | CPU | CPU per simulated us | Time points |
|---|---|---|---|---|
| S0 | commit bc68ccd: R_z, latch restorer, five enable buffers | 162.7 s | 27.1 s | 32,608 |
| S1 | S0 with the comparator restorer of pqc_vco | 158.1 s | 26.3 s | 32,732 |
| S2 | commit 4a650fa with the latch restorer: switched-capacitor zero with its phase buffers, PTAT amplifier sink, one run-enable buffer | 187.9 s | 31.3 s | 34,745 |
| S3 | S2 with the comparator restorer | 184.3 s | 30.7 s | 34,783 |
| S4 | commit 2a2fe36: S3 with the amplifier's own enable inverters gone | 187.1 s | 31.2 s | 34,779 |

The comparator restorer saves 2 to 3%. The switched-capacitor zero, its four phase buffers and two transmission gates, and the PTAT sink's seven devices cost 15%, because every detector cycle now adds eight edges to the chain that the solver follows, and removing sixteen enable devices does not win that back. The ring's MOS capacitors stay (doc/notes/vco-ring-mim-capacitors.md), and the detector's divider keeps its own clock inverter, because the restorer's nodes are not at full swing before its NAND, so no stage of the chain was saved there.

## Step limit and integration

The sim deck at tt (10 us, commit 4153f43 with the one-buffer top) was run with its step limit and solver options changed one at a time, eight to twelve runs at once, so the CPU figures compare only within this table. The frequency is the mean over 9 to 10 us, against the run at reltol 2e-5.

| Run | CPU | Time points | Frequency | From the reference |
|---|---|---|---|---|
| gear, reltol 1e-4, vntol 1e-5, TMAX 0.25 ns (FINE_GEAR) | 317 s | 58,245 | 16.03877 MHz | -0.0012% |
| the same at TMAX 0.5 ns (HALF_GEAR) | 287 s | 44,138 | 16.03888 MHz | -0.0005% |
| the same at TMAX 1 ns (COARSE_GEAR) | 289 s | 39,297 | 16.03927 MHz | +0.0019% |
| trapezoidal, reltol 2e-4, TMAX 1 ns (TRAP) | 209 s | 21,847 | 16.03832 MHz | -0.0040% |
| gear, reltol 2e-5, TMAX 0.25 ns (reference) | 445 s | 78,240 | 16.03896 MHz | |
| trapezoidal, reltol 1e-4, TMAX 1 ns | stalled at 0.92 us | | | |
| trapezoidal, reltol 2e-4, TMAX 2 ns | stalled at 5.90 us | | | |
| trapezoidal, reltol 1e-4, TMAX 1 ns, cshunt 0.1 fF | 225 s | 28,449 | 16.03571 MHz | -0.0203% |

Every kept setting stays within 0.005% of the reference. The 0.1 fF that cshunt puts on every node moved the frequency by 0.02%, mostly through C_S, so it is used only in the detector and filter benches, whose figures are ratios. The loop runs start with FINE_GEAR, which ran every long deck through in the CI record, and fall back to HALF_GEAR, TRAP and COARSE_GEAR in that order. TRAP is the cheapest, but the trapezoidal attempts have stalled most often, at the ff searches in every CI run of the record and again in the scratch runs above.

## The CI run of commit 86bbfb2

The clean-clone CI run of commit 86bbfb2 took 298 CPU-minutes and 55.1 minutes on 8 cores (`/usr/bin/time` around `.ci/run`, 17,853 s user). No loop run stalled, so no attempt was repeated. Timed from each run folder's first to its last file:

| Bench | Minutes | Note |
|---|---|---|
| trimmed | 216.8 | ff 47.6, ss_cold 45.7, tt 42.8, ff_hot 40.8, ss 40.0; 83.5 simulated us a corner with the search |
| tempco | 50.8 | -40 C 27.3, 105 C 23.6 |
| scdet | 10.7 | 1.9 to 2.4 a corner at its 0.25 ns step limit |
| sim | 6.0 | |
| vco | 3.2 | |
| ota_dc | 2.0 | 40 samples and three corners |
| filter | 1.6 | |
| mirror_mc, ota_bias, rtrim_codes, rtrim_tc | 1.8 | |

An earlier CI run of the same cells with HALF_GEAR as the first attempt stalled in the phased runs at ss (20.6 us), ss_cold (27.6 us) and tt (31.6 us) and was stopped. With FINE_GEAR first, the five phased runs of the same filter and the sim run went through in a run at commit 9f4d4f1 and again in the run above.

## With the control logic

With pqc_ctrl cosimulated, ngspice lowers the truncation tolerance from 7 to 1, and the loop decks keep it there (doc/notes/logic-cosim-trtol.md). The sim deck at tt then took 471 CPU seconds at a 0.5 ns step limit with 75,042 time points and gave 16.03907 MHz, against 350 s and 16.03897 MHz at a tolerance of 7 and a 0.25 ns limit (both `make sim CORNER=tt TEMP=27 VDD=1.2`, each with two or three other simulations on the machine). The logic costs 35% more CPU in this deck. The CI run below shows the cost bench by bench.

## The CI run of commit 1a47409

The clean-clone CI run of commit 1a47409, the first with the control logic and the model, took 443 CPU-minutes (26,502 s user and 91 s system) and 79.2 minutes on 8 cores. No loop run stalled. Timed from each run folder's first to its last file:

| Bench | Minutes | Note |
|---|---|---|
| trimmed | 317.3 | ff 70.3, ss_cold 64.7, tt 63.6, ff_hot 59.4, ss 59.2; 75.1 simulated us a corner with the search, and the model's block runs |
| tempco | 76.1 | -40 C 40.5, 105 C 35.6 |
| model | 10.9 | 1.6 to 2.6 a corner |
| scdet | 10.9 | |
| sim | 7.8 | |
| vco | 3.4 | |
| filter, ota_dc, rc_mc, mirror_mc, ota_bias, rtrim_codes, rtrim_tc | 5.5 | |
| flow | 0.9 | |
| logic | 0.05 | |

The four planted faults of this configuration took 8.2 minutes, most of it the bias fault's sim run.
