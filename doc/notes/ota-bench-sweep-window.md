# Sweep window of the ota_dc testbench

The first version of benches/ota_dc.sp swept inp over a fixed range of 0.25 to 0.45 V. When inn was moved to 0.45 V to check the top of the input common-mode range, the balance point fell on the end of the sweep and every figure came out empty. inp is now driven by a source stacked on the inn source, and the sweep runs over the differential voltage from -100 to +100 mV. The flatness figure is also forced to 100% when fewer than 100 sweep points fall within 40 mV of balance, so that a lost window fails the row.
