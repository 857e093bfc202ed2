# Error after trim with mismatch

Written by tools/mismatch_error.py from the clean-clone CI run of commit 1a47409. It is a calculation from block samples, not a loop run: no loop was simulated with mismatch.

The trim is one code per process corner, so the local mismatch of the mirror ratio I_SC/I_R and the amplifier's input offset stay on every part. The mirror ratio moves f one for one, and an offset V_os moves it by V_os / V_R, where V_R is the tap voltage at the trimmed code. The product of the tap resistance and C_S moves it one for one as well. The three are independent, so their sigmas add in quadrature, and three of them are added to the corner's worst error of the transistor loop (error_with_mismatch_pct in pipquietclock/model.py).

The mirror sigma is the larger of the mirror_mc bench's two sample sets (tt and ss_cold, 40 samples each): 0.137%. The offset sigma comes from the 40 samples of the ota_dc bench at tt (0.956 mV, extracted amplifier), the only corner at which the offset is sampled, and is applied at every corner. The sigma of R_tap C_S is the larger of the rc_mc bench's two sample sets (tt and ss_cold, 40 samples each): 0.176%.

| Corner | Worst error, loop (%) | V_R (V) | Offset sigma (% of f) | 3 sigma of mismatch (%) | Error with mismatch (%) | Limit (%) |
|---|---|---|---|---|---|---|
| tt | 0.282 | 0.3549 | 0.269 | 1.049 | 1.331 | 3 |
| ss | 0.546 | 0.3152 | 0.303 | 1.129 | 1.675 | 3 |
| ss_cold | 0.617 | 0.3216 | 0.297 | 1.114 | 1.732 | 3 |
| ff | 0.055 | 0.4038 | 0.237 | 0.975 | 1.030 | 3 |
| ff_hot | 0.757 | 0.3917 | 0.244 | 0.991 | 1.749 | 3 |
