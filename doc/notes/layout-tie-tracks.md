# Unconnected track ends in the first layout

Magic's DRC found 23 Metal2 pads under the minimum area (M2.d) in the first drawn amplifier. Each was a via of a well or substrate tie that landed where no track of its net passed, and each was also an open that LVS would have reported: the tie column lay outside the span of the track, and nets that a row needs both above it (gates) and below it (sources and drains), such as enb in the PMOS mirror row, had two tracks that nothing joined. The tie column is now a pin of its net's bottom track, and a riser on Metal3 is placed for every net that lands on more than one track, so the wiring follows from the device list alone.
