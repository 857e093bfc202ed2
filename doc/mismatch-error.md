# Error after trim with mismatch

Written by tools/mismatch_error.py from the clean-clone CI run of commit 86bbfb2. It is a calculation from block samples, not a loop run: no loop was simulated with mismatch.

The trim is one code per process corner, so the local mismatch of the mirror ratio I_SC/I_R and the amplifier's input offset stay on every part. The mirror ratio moves f one for one, and an offset V_os moves it by V_os / V_R, where V_R is the tap voltage at the trimmed code. The two are independent, so their sigmas add in quadrature, and three of them are added to the corner's worst error of the transistor loop.

The mirror sigma is the larger of the mirror_mc bench's two sample sets (tt and ss_cold, 40 samples each): 0.137%. The offset sigma comes from the 40 samples of the ota_dc bench at tt (0.956 mV, extracted amplifier), the only corner at which the offset is sampled, and is applied at every corner. C_S against R has no block samples yet and is left out.

| Corner | Worst error, loop (%) | V_R (V) | Offset sigma (% of f) | 3 sigma of mismatch (%) | Error with mismatch (%) | Limit (%) |
|---|---|---|---|---|---|---|
| tt | 0.278 | 0.3549 | 0.269 | 0.907 | 1.185 | 3 |
| ss | 0.544 | 0.3152 | 0.303 | 0.999 | 1.542 | 3 |
| ss_cold | 0.617 | 0.3216 | 0.297 | 0.982 | 1.600 | 3 |
| ff | 0.064 | 0.4037 | 0.237 | 0.821 | 0.885 | 3 |
| ff_hot | 0.759 | 0.3917 | 0.244 | 0.840 | 1.598 | 3 |
