# Settling of the zero's switches at ss and -40 C

The first cut drew each switch of C_z as a transmission gate of a 4 um NMOS and an 8 um PMOS. At ss, -40 C and 1.08 V both halves are near threshold for a node at mid-supply, and a DC sweep gave 19.4 kOhm at 0.55 V, the level at which the bench holds out (8 kOhm was read from a coarser sweep, which missed the peak). C_z then did not settle within a phase, its charge per cycle fell to 888 fF in place of about 1120 fF, and zero_ratio came out at 1.329 at ss_cold against 0.996 to 1.003 at the other corners (`signoff sim signoff/pipquietclock.toml filter --corner ss_cold --samples 0`, schematic netlists). The switches are now 8 um and 16 um in four fingers, with the local phase inverters doubled, which gives 1.051 at ss_cold.
