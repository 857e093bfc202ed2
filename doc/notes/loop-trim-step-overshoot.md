# Overshoot after a trim step

The trimmed bench at tt and -40 C gave an overshoot of 75% of a four-code trim step, against the 20% row, while every other figure of that run was well inside its limit. The trim step changes the tap, which enters the integrator without the detector's pole, while R_z places a zero at that pole's frequency. The response to the reference therefore holds a closed-loop zero near 0.8 Mrad/s below the loop's crossover (1.4 to 2 Mrad/s with the VCO gain of 56 to 98 MHz/V), and the step's first jump is about crossover times the pole's time constant. A C_R of 2.5 pF on the tap had been too small to cancel it. C_R is now four C_H plates again, and the tree's switches are 1.2 um wide instead of 0.3 um, so that the tree's resistance no longer slows the tap far beyond vc.
In a scratch run at ss and 105 C (schematic) the loop then locked in 4.0 us and a step from code 4 to 8 settled with 0.85% overshoot. At tt and -40 C the same step reached 11% before the run stalled (SPARSE solver), so the figure of record is the trimmed bench's.
