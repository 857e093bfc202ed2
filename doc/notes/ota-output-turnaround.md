# Output stage of pqc_ota

A single cascoded NMOS mirror with its output on the drain of M2 was the first plan. The simulated operating points put the pair's sources at only 0.49 V at ff_hot (0.72 V at ss_cold) with the inputs at 0.35 V, because the pair's own well removes the body effect and its source-gate voltage is 0.14 to 0.37 V. The drain of M2 must stay about 0.1 V below that, so the output could not have reached VDD - 0.3 V at 1.08 V. Both drain currents are therefore taken into low-voltage cascoded NMOS mirrors, and a low-voltage cascoded PMOS mirror turns the I2 copy around onto out. This costs 1 uA more supply current and one extra mirror pole, and the output now covers 0.22 to 0.82 V at 1.08 V and 105 C.
