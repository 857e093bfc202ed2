# gm flatness row of the drawn amplifier

signoff/pqc_ota.toml judges gm flatness with the ota_dc bench at tt, ss_cold and ff_hot. The bench loads the amplifier with pqc_filter while it holds the output, and pqc_filter has no layout yet, so signoff counts the row as met only on a schematic even though the amplifier itself is extracted. The row is on the pending list until the filter is drawn. The figures with the amplifier extracted were 2.93% at tt, 2.67% at ss_cold and 3.13% at ff_hot, against at most 10%.
