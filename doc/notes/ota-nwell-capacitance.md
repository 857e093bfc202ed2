# N-well of the input array in the extraction

The schematic carried 100 fF on cs (CW2) for the n-well of the input array, which is tied to cs. With the layout drawn, the n-well is 2,329 um2 with a perimeter of 263 um, and the capacitance-only extraction of Magic gives 1.6 fF from cs to vss, all of it wiring. The kit's Magic extraction rules have no value for the junction of an n-well to the substrate, so the well's own capacitance is missing from the extracted netlist, and with CW2 removed it is missing from the simulations too. The bulk of every input device is cs, so the junction appears in the models only as the drain and source junctions inside the well. The remaining load on cs in the extraction is coupling to inp (46 fF), inn (37 fF), s1, s2, d1 and d2, about 155 fF in all.
