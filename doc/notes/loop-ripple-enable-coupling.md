# Supply ripple through the run-enable

With one run-enable buffer in pqc_top, the enable of every cell sits at VDD while the loop runs, as it would from logic on the same supply. Before, the benches drove EN from a source at the corner's supply, so the cells' enable gates stayed still while VDD carried the ripple burst. In pqc_vco the enable reaches the cascode MEN above the voltage-to-current device and the ring's first stage, so the ripple now also moves the ring current.

Scratch runs at ff (the conditions of doc/notes/loop-filter-sizing.md, with C_2 = 2 pF) tied the VCO's en to a quiet 1.32 V source, one device at a time. With C_2 = 1 pF, the VCO's quiet en brought the ripple from 1.824% to 1.452%, and putting pqc_bias's en on the quiet source as well gave 1.448%, so the bias cell adds nothing.

| Variant | Ripple |
|---|---|
| en of pqc_vco at VDD (the design) | 1.375% |
| every en gate of pqc_vco on the quiet source | 0.957% |
| only MEN's gate on the quiet source | 1.135% |
| only the floor source MFL's gate on the quiet source | 1.390% |
| MR1NE, the ring's enable device, 16 um wide instead of 4 um | 1.540% |

MEN carries about 0.24 points of the 0.42 that the enable adds. A gate for MEN that does not follow VDD, for example a bias referenced to vss, would give this back. It is not made yet, so the ripple row stands above the plan's 1% budget (`signoff/pending`, ripple_budget).
