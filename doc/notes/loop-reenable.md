# Re-enable after a short disable

While the loop is disabled, VCTRL and the C_I node are tied to vpre, C_z rests on VCTRL through the held phase 1, vc is tied to the tap, and the mirrors are off. `make reenable CORNER=C` runs the trimmed bench's search, a lock of 14 us, EN low for 1 us and a second lock of 14 us, and reads each lock on its own edges. The runs below are from commit c03311d (schematic, amplifier extracted), `make reenable CORNER=tt` and `make reenable CORNER=ss_cold` in a clean worktree, each 18.3 minutes of one core.

| Corner (code) | First lock | Its largest excursion from 16 MHz | Second lock | Its largest excursion | Frequency, first and second |
|---|---|---|---|---|---|
| tt (15) | 4.25 us | 21.1% | 3.46 us | 16.5% | 16.0376 and 16.0375 MHz |
| ss_cold (4) | 4.44 us | 31.7% | 4.59 us | 26.4% | 15.9193 and 15.9194 MHz |

Both locks end at the same frequency within 0.001%. The second starts from a smaller excursion because the tap and C_H have not fully discharged through the string in 1 us, while the filter's nodes start from vpre as at the first enable. The first excursion at ss_cold is 31.7%, over the 30% that the VCO's own start row holds from vpre. The amplifier's PTAT sink now starts within 1.13 us at ss_cold, against 0.3 to 0.4 us for the old sink (doc/notes/bias-ptat-tail.md), and the slower bias lets the first excursion grow. It is listed in `signoff/pending` as review_start_excursion.

## With the control logic

With pqc_ctrl in the loop, EN's fall at 14 us no longer stops the ring at once: the logic clears READY, closes the gate and lowers run-enable a few clock edges later, so the loop is off for less than the 1 us that EN is low. `make reenable CORNER=tt` at commit 2d3c7e0 (schematic, amplifier extracted, logic cosimulated, 26.5 CPU-minutes with one other simulation on the machine) gave a first lock in 4.256 us with a 21.15% excursion at 16.03795 MHz, and a second in 3.250 us with a 22.01% excursion at 16.03787 MHz. The second excursion is now slightly larger than the first, against 16.5% before. ss_cold was not run again.
