# Tail dummies at half width

Netgen matched the first layout with one property error: MBD1 was drawn as a single finger of W = 4 um against W = 8 um (two fingers) in the schematic. The tail array is drawn in fingers of 4 um, so a dummy must be two of them. MBD1 and MBD2 are now two fingers each, at both ends of the array, and LVS matches without property errors.
