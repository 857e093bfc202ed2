# Loop transient with the extracted amplifier

With pqc_ota simulated as extracted, the sim deck at tt (`make sim CORNER=tt TEMP=27 VDD=1.2`) stopped at 2.56 us with "Timestep too small", trouble with node vdd, and gave no figure for function_typical or supply_current. The same deck with the amplifier's schematic, without its former wire loads, ran through and gave 16.019 MHz and 40.7 uA. Magic gives the whole diffusion of the tie strips to one shorted dummy on each supply (as up to 197 um2, ps up to 1.39 mm), and those values were suspected first. With them set back to the schematic's, the run still stopped, at 3.50 us instead, so they are not the cause. The loop transient is known to stall in this way, and the sim deck makes one attempt only, while the loop benches repeat a stalled run with gear integration. Which node starts the stall was not found, and the sim deck does not pass with the extracted amplifier yet.

The sim deck now makes its one attempt with gear at 0.25 ns, reltol 1e-4 and vntol 10 uV, the settings that had run every long deck of the record through. With the amplifier extracted and the bias mirror's wider cascodes it ran through at tt and gave 16.0144 MHz, 40.69 uA and lock at 5.09 us (scratch signoff sim of commit 2c2bf8c's netlists, 391 s of CPU under load).
