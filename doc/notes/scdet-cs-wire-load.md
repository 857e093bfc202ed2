# Wire load on the sampling node

A first estimate of 10 fF on the node between the two switches and C_S moved the settled detector voltage by -0.7% at tt. Any capacitance on that node is discharged with C_S every cycle and so adds to it directly (10 fF is 1% of C_S), together with the junctions of the two switches. The node is a short run between the switches and the top plate, so its load is now 5 fF, and the layout must keep it short because its capacitance sets the frequency exactly as C_S does. With that load and the first 1 um switch, inject_pct at tt was -0.1%.
