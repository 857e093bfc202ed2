# Loop transient CPU rate

The first loop transient at tt (18.2 us from enable, 0.1 ns time step) took 21.5 minutes of one core, about 71 s of CPU for each simulated microsecond against a plan of 5 s. The netlist holds 293 PSP transistors, 134 of them in the trim string's tree, and each Newton iteration costs about 2 ms of device evaluation, while the matrix solve is under 3% of the time. The ring, the restorer, the buffer and the detector's divider and phases give about 5,000 accepted time points per microsecond, and about a third of the attempted points are rejected. A 1 ns step brought the rate to about 43 s/us, and neither the default tolerance (it stalls at the enable edge), trapezoidal integration, a larger trtol nor more iterations per point gained more than 10%. The benches were shortened instead: a 1 ns step, a 12 us lock phase, 4.5 us supply holds, 7.2 us search runs and a 6 us trim-step settle. The trimmed bench then simulates 50 to 65 us a corner, about 35 to 45 minutes of one core, and the whole CI run took 50.5 minutes on 8 cores instead of 30 (the clean-clone run of the first loop that landed, with solver retries).
