# gm flatness row of the drawn amplifier

signoff/pqc_ota.toml judges gm flatness with the ota_dc bench at tt, ss_cold and ff_hot. The bench first loaded the amplifier with pqc_filter while a source held the output, and pqc_filter has no layout, so signoff counted the row as met only on a schematic although the amplifier itself was extracted. With the amplifier extracted the figures were 2.93% at tt, 2.67% at ss_cold and 3.13% at ff_hot, against at most 10%.

The filter's capacitors and the ring's gate are open at dc, and its switch to vpre is off while en is high, so the source that holds vctrl is the whole dc load. The bench now holds the output with that source alone and runs pqc_ota on its own, and the analog configuration lists only pqc_ota.
