# Control logic in the loop benches

pqc_ctrl runs inside pqc_top through ngspice's d_cosim, from a library that Verilator builds (`make cosim`). Three bridges join it to the analog circuit: CLK_OUT, RST_N and EN enter through an adc_bridge with one threshold at 0.6 V, and run-enable, READY and CLK_GATED leave through a dac_bridge between 0 and 1.2 V. Every bridge and the logic itself have a 100 ps delay and 100 ps edges, given in the models, because the XSPICE default is 1 ns.

## Truncation tolerance

Any XSPICE device makes ngspice lower the transient's truncation tolerance from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). `.options trtol=7` does not undo it, and `set xtrtol=7` does. The first loop decks with the logic set xtrtol to 7, so that their steps stayed as before. With it, the sim bench at tt gave 16.039 MHz, a lock in 4.256 us and 56.1 uA in 350 CPU seconds, the same frequency and lock as the CI run of commit 86bbfb2 without the logic. The trimmed bench at tt, however, stalled ("timestep too small") on every one of its four attempts of the phased run: at 31.577 us (gear, 0.25 ns), 1.6626 us (gear, 0.5 ns), 4.452 us (trapezoidal, 1 ns) and 21.299 us (gear, 1 ns). In the CI run of 86bbfb2, without the logic, no loop run had stalled in about 600 simulated microseconds.

Each stall lay on an edge of the VCO's restorer (its comparator output x falling through 0.55 V while the NAND output y rose), 30 ns after the last CLK_OUT edge, so no event of the logic fell in the failing step. The first one came back at the same time with more vectors saved. Scratch runs of 4 us from the 0.5 ns deck at step limits of 0.4, 0.45, 0.5 and 0.55 ns gave these stalls:

| Variant | Stalled runs | Time points in 4 us |
|---|---|---|
| logic, xtrtol 7 | 1 of 4 | 17,000 to 18,900 |
| logic replaced by RST_N through 1 kOhm | 0 of 4 | 17,000 to 18,900 |
| logic, dac edges of 1 ns | 1 of 4 | 17,000 to 18,900 |
| logic, trtol 1 | 0 of 4 | 29,000 to 30,100 |

The logic hardly adds time points, so it changes where the steps fall rather than how many there are. Wire loads on the restorer's internal nodes (2 fF on y, 1 fF on its tail and mirror node, 0.5 fF on the NAND's stack) only moved the stalls (1.1746 us at 0.5 ns, 4.448 us at 1 ns) and were not kept. At trtol 1 the truncation error sets the step and the step limit hardly does, so the loop decks keep ngspice's own trtol of 1 with the logic, and the first attempt runs at 0.5 ns. In the clean-clone CI run of commit 1a47409 no loop run stalled (five phased runs, five searches, two tempco runs and the sim deck), and the loop benches took 30 to 50% more CPU than in the CI run of 86bbfb2 (sim 7.8 against 6.0 minutes, trimmed 317 against 217, tempco 76 against 51) (doc/notes/loop-cpu-rate.md).

## Library path

d_cosim opens the library by the path in its model line. signoff runs decks in their own folders, so the decks give the absolute path (`$ROOT/build/cosim/pqc_ctrl.so` in the sim deck, the project root in the decks that pipquietclock/loop.py writes), and pqc_top only names the model pqc_ctrl_logic. Any signoff run or fault that simulates the loop needs `make cosim` first.

## Choice of simulator

d_cosim can also run Icarus. The same 19 us check deck (tests/cases/cosim_check.sp) took 5.0 CPU seconds with Icarus and 0.9 with Verilator, which adds about 25 us of CPU to every time step with Icarus. Verilator is two-state, so it never passes an unknown to the analog side. Unknown outputs are judged by the Icarus reset test instead (row logic_reset).
