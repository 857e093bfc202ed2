# Gate current of the tap selector

A five-level tree of single NMOS switches (62 switches, w = 4 um, l = 0.35 um) was tried in place of the transmission-gate tree. It carried no DC current and stayed within 3 to 4.5% of R_tap, but the tap moved by 1.39% between 1.08 and 1.32 V at ff_hot (rtrim_codes, supply_change_pct). In a binary tree half of the switches at every level have their gate at vdd, so 31 thin-oxide channels are on at any code, and each passes gate tunnelling current into the string. At ff and 105 C that current is about 0.7 nA per square micrometre of gate at 1.32 V and rises fivefold from 1.08 V, against a string current of 2.8 uA. The transmission-gate tree had the same fault at a smaller scale (0.32% at ff_hot). For a given tree resistance the error scales with the gate area that is on, so narrower switches only trade one for the other.

The selector now has two ranks. A static NOR3 decoder of trim2..trim0 drives eight tap lines, each switching one tap in each of the four groups of eight, and a NOR2 decoder of trim4..trim3 drives the four group switches. Only five switches are on (four tap switches and one group switch), so the tap moves by 0.032% at ff_hot, with a tree resistance of 5.2 to 5.6% of R_tap there and 5.9 to 14.7% at ss_cold (codes 4 to 30).
