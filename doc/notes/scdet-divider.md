# Single-phase divider and nor non-overlap in the detector

The first detector used 56 MOS: clock and enable buffers, a divide-by-two of two latches with transmission gates and nor gates, and a non-overlap generator with two inverter chains of l = 1.8 um. Each of those devices is evaluated at every time step of the loop, and about a dozen internal nodes switched every clock cycle. The logic is now one clock inverter, a true single-phase clocked divide-by-two of nine devices, two devices for the enable, an inverter for the complement of q, and two cross-coupled nor gates, 29 MOS with the unchanged switches. The switched-capacitor core is as before, and the tie switch's PMOS takes en directly instead of a buffered copy.

Each nor gate has a strong pull-down and a narrow, long PMOS in its pull-up on the input from the other phase, so a phase falls fast and rises slowly, and that slow rise sets the gap. With w = 0.3 um and l = 1 um in both gates the gap was 0.82 ns at ff. At w = 0.15 um with l = 1.2 um on the phase 1 gate and 0.95 um on the more heavily loaded phase 2 gate, the gap is 1.3 ns at ff and 4.1 ns at ss. The fast fall couples through the long PMOS and pulls the other phase 0.09 to 0.13 V below ground for a moment, which only turns its switch further off.

| Figure | Unit | Cell | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|---|---|
| inject_pct | % | first | 0.0041 | -9.025 | -9.011 | 11.099 | 10.804 |
| inject_pct | % | new | 0.102 | -8.828 | -8.860 | 11.151 | 10.912 |
| ripple_mv | mV | first | 32.03 | 28.92 | 28.88 | 35.67 | 35.33 |
| ripple_mv | mV | new | 31.47 | 27.81 | 28.21 | 35.27 | 34.40 |
| gap12_ns, gap21_ns | ns | first | 1.83, 1.82 | 2.95, 2.93 | 2.11, 2.11 | 1.22, 1.22 | 2.27, 2.26 |
| gap12_ns, gap21_ns | ns | new | 2.26, 2.22 | 4.05, 4.08 | 2.72, 2.72 | 1.37, 1.30 | 2.60, 2.52 |
| scdet bench CPU | s | first | 114 | 105 | 104 | 122 | 111 |
| scdet bench CPU | s | new | 45 | 42 | 39 | 50 | 43 |

The injection at tt is 0.1% higher, a fixed offset that the trim removes. Between 1.08 and 1.32 V at tt the settled voltage moved by 0.025% with the new cell against 0.094% with the first.

The divider's nodes are dynamic for half a clock period. At ff_hot q, held low, leaked up to 48 mV in a half period at 8 MHz (the VCO's lowest frequency) and to 0.32 V at 2 MHz, where phase 2 fell to 0.94 V. While en is low q is held high statically and the pull-down of the output stage is cut, so the cell draws 13 nA at ff_hot with the clock stopped (the first cell drew 61 nA). With en high and the clock stopped, the precharged node leaks to mid-rail and the output stage draws about 8 uA at ff_hot. The loop never has that state, because the ring runs whenever en is high.

The loop's sim bench at tt with the new cell locked at 16.014 MHz with 41.2 uA and took 280 CPU seconds for 12.2 us, with 51,373 time points (the review counted 61,700 for the first loop over the same span). The first cell was not rerun in the loop for a side-by-side figure.
