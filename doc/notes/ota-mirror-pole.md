# Mirror poles against offset in pqc_ota

With both load mirrors drawn at W = 4 um and L = 16 um, the transconductance into a held output lagged by 14 degrees at 1 Mrad/s at tt (ac run), which is close to the loop's crossover. The I2 path passes through the NMOS and the PMOS mirror, and their gate capacitance sets two poles near 0.5 to 0.9 MHz. The PMOS mirror was shortened to W = 2 um and L = 8 um, because the PMOS Avt is about half the NMOS one, which brought the lag to 9 degrees at tt and 11.6 degrees at ss with the offset sigma unchanged at 0.81 mV. Shortening the NMOS mirror to L = 12 um as well gave 6.8 degrees but raised the sigma to 0.99 mV, so it was reverted. The remaining lag must be included in the loop's phase margin.
