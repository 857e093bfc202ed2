# VCO drew current from vdd while en was low

With en low the VCO still drew 56 uA at tt although ck stayed low. The NAND stage held n1 at vdd through a PMOS in the vdd well, and n1 is also the drain of the stage's own PMOS in the local rail well, so that junction was forward-biased and powered the rail from vdd. The en input of the NAND now sits in the rail well, the en foot is a separate wide NMOS below the rail-gated one, and ck is held low by the restorer alone. The VCO then draws 0.9 nA at tt and 63 nA at ff_hot with en low.
