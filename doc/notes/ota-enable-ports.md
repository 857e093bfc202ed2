# Amplifier enable from the loop's buffer

pqc_ota takes run-enable and its complement from the one run-enable buffer in pqc_top, like every other cell, and no longer buffers EN itself. Both arrive full-rail, so the four devices that made enb and restored en for the PMOS switches at vdd (MENP, MENN, MEHP, MEHN) are gone from the schematic and from the layout script. Every other device, size and net name is as before.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| en | input | run-enable, high to run |
| enb | input | complement of en from the same buffer |
| ib | input | bias sink from pqc_bias (about 1 uA) |
| inp, inn | input | tap and detector levels |
| out | output | output current into VCTRL |

| Switch | Gate | While disabled |
|---|---|---|
| MOFF1 | en | pulls ib to vdd, so the tails and the bias branch are off |
| MOFF2 | enb | holds vcn at vss, so the NMOS cascodes are off |
| MOFF3 | enb | holds vcp at vss |
| MOFF4 | enb | opens the supply of the replica diode |

In the layout, MOFF1 and MOFF4 stay at the end of the PMOS mirror row and MOFF2 and MOFF3 at the end of the NMOS bias row. enb lands on the gate tracks of both rows and so gets a Metal3 riser, where its port is placed. en lands on the one gate of MOFF1, and its port is on that Metal2 track.

## Layout checks

From `make netlists gds layout` at commit bf071c9 (drawn layout), against the same command on the previous layout at commit 5f4ed2c.

| Check | 5f4ed2c | bf071c9 |
|---|---|---|
| KLayout DRC, kit deck without density, one thread | no violation | no violation |
| Magic DRC | no violation | no violation |
| Own rules (LU.b, M1.e to M5.f) | no violation, 13.7 um to the farthest tie | no violation, 13.7 um to the farthest tie |
| Netgen LVS | unique match, no property error | unique match, no property error |
| Extracted devices and capacitors | 84 and 240 | 80 and 200 |
| Extracted wiring capacitance | 894.5 fF | 809.4 fF |
| Bounding box | 188.98 um x 114.94 um, 21,720 um2 | 187.38 um x 110.03 um, 20,617 um2 |

`signoff run signoff/pqc_ota.toml` ends in SIGNOFF PASS at bf071c9, with gm_flatness from 2.67% to 3.13% over tt, ss_cold and ff_hot and the planted fault layout_nwell_vdd caught by LVS.

## Simulated figures

The runs below are `signoff sim signoff/pipquietclock.toml ota_dc --corner tt --samples 0` and the same for ota_bias, with pqc_ota extracted from its layout, before (5f4ed2c) and after (bf071c9).

| Figure | 5f4ed2c | bf071c9 |
|---|---|---|
| ota_dc gm0 | 8.697 uS | 8.697 uS |
| ota_dc gm_dev | 2.9255% | 2.9258% |
| ota_dc offset | -0.0138 mV | -0.0138 mV |
| ota_dc rout | 281.66 MOhm | 281.55 MOhm |
| ota_dc idd | 3.514 uA | 3.514 uA |
| ota_dc idd with en low | 1.53 nA | 1.20 nA |
| ota_bias gm at 27 C | 8.8679 uS | 8.8679 uS |
| ota_bias phase lag at 1 Mrad/s, 27 C | 10.80 deg | 10.78 deg |
| ota_bias phase lag at 2 Mrad/s, 27 C | 21.48 deg | 21.44 deg |

The disabled current falls by the leakage of the removed inverters. ota_dc now drives enb from a source of its own through 1 kOhm, at the complement of en.
