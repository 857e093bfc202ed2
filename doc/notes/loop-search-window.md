# Trim search read before the loop had settled

The trim search read the clock 4.7 to 5.7 us after the start at code 15. With the amplifier extracted and the bias mirror's wider cascodes, the clean-clone CI run of commit d6f0528 read 15.855 MHz at tt, 12.812 MHz at ss and 19.961 MHz at ff, and chose codes 14, 3 and 30. The loop was still moving in that window. At tt the sim deck reads 15.856 MHz there but 16.014 MHz at 9 to 10 us, so the search read 1% low and chose a code one step too low. The phased runs then locked 1.8% fast at tt and 2.3% fast at ss, against 0.14% and 0.23% in the run of commit b2f80b9, where the search read 0.3% low and still chose 15 and 4.

Scratch signoff sims of the sim deck at the search's conditions (1.2 V, 27 C, code 15, commit d6f0528) give this drift of each 1 us window from the 0.5 us before it.

| Window ends at | tt | ss | ff |
|---|---|---|---|
| 5.7 us | 0.72% | 0.42% | 0.56% |
| 7.7 us | 0.039% | 0.24% | 0.013% |
| 9.2 us | 0.033% | 0.097% | 0.015% |
| 10.0 us | 0.0064% | 0.030% | 0.0055% |

The search now reads 9 to 10 us after the start and prints the drift of its window (settle_search_pct). The search only picks a code, so its window is held to 0.2%, an eighth of a 1.645% step, while every window that gives a figure keeps the 0.02% limit. The longer search adds 4.3 us to each of the seven searches of a CI run.
