# Capacitance of a layout flattened inside Magic

The first capacitance extraction read the GDS with `gds readonly true`, flattened the cell in Magic and extracted the flat copy. Its netlist held 224 capacitors that added up to 171 pF, with 26.6 pF from ib to vdd, while signoff's own extraction of the same GDS gives 98 fF there and about 0.9 pF in all. The cause inside Magic was not traced. The extraction now reads the GDS normally, extracts the hierarchy and lets ext2spice flatten the netlist (`ext2spice hierarchy off`), which gives 893 fF in all and agrees with signoff's extraction net by net.
