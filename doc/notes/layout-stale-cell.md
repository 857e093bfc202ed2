# Stale cell read back into the layout script

The second run of layout/pqc_ota.tcl reported 417 "can't abut" errors, 565 "can't overlap" errors and 368 Metal1 spacing errors in Magic's DRC, all of them where two copies of the same rows lay on top of each other. The first run had saved pqc_ota.mag in the working folder, and `load pqc_ota` read that file back before the script drew the rows again. The script now starts from `cellname create pqc_ota` and writes only the GDS, so nothing is read back from an earlier run.
