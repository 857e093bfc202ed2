# VCO testbench ended its edge count with a failed measure

The first bench counted ck edges by measuring rise=1, 2, ... until a measure failed. signoff reads a failed measure as a missing figure and rejected every row, although the scratch runs had printed all figures. The bench now counts the rising edges from the ck vector first and measures only edges that exist, so no measure can fail.
