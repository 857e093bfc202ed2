# pipquietclock

pipquietclock is a 16 MHz frequency-locked RC oscillator hard block for a microcontroller on IHP SG13G2. It runs from 1.2 V and holds its frequency within 3% after trim over 1.08 to 1.32 V and -40 to 105 C, with the supply static anywhere in that range or carrying the CPU's switching noise up to a 30 mV peak-to-peak square ripple at 1 MHz. A supply that ramps across its range within a microsecond or two pulls the clock more than 3% from 16 MHz until the loop follows, and the 3% does not hold while that lasts. The frequency is locked to a trimmed rppd resistor and a cmim capacitor. A switched-capacitor detector turns the clock into a voltage, and an error integrator compares it with the drop across the resistor and steers a current-fed ring oscillator. The integrator's input is a weak-inversion PMOS pair linearized after Krummenacher, in its own n-well tied to the common source, so the loop stays linear for the detector's ripple, trim steps and supply steps.

## Block diagram

```
IBIAS -> pqc_bias --I_R--> pqc_rtrim --tap (V_R)------------> inn -+
           |  vpre              ^ TRIM0..TRIM4                      pqc_ota --VCTRL--> pqc_vco --ck--> pqc_buf --> CLK_OUT
           |                                                 inp -+    pqc_filter          |
           +----I_SC--> pqc_scdet --vc (V_C)-----------------------+                        |
                           ^ ck / 2, non-overlapped phases <--------------------------------+
```

At balance the detector's capacitor C_S removes the charge C_S V_C once every two ring periods, so

    f = 2 (I_SC / I_R) / (R_tap C_S)

The bias current cancels, and the supply cancels to first order because both mirror outputs see the same change. With I_R = I_SC = 2.8 uA, R_tap = 125 kOhm at code 15 and C_S = 1 pF, f is 16 MHz.

| Cell | Contents |
|---|---|
| pqc_bias | input diode (a replica of the VCO's voltage-to-current device), cascoded PMOS mirrors for I_R and I_SC whose diode runs at four times their current for a fast start, a sink for the amplifier bias that rises with absolute temperature so that its Gm stays flat |
| pqc_rtrim | rppd string with an rhigh segment at its ground end, 32 taps, two ranks of NMOS selector switches driven by static NOR decoders of the trim bits |
| pqc_scdet | single-phase clocked divide-by-two, cross-coupled NOR non-overlap generator whose phases ph1 and ph2 also clock the filter, C_S, C_H, C_R on the tap, enable switch from vc to the tap |
| pqc_ota | Krummenacher PMOS input stage in its own n-well, two tails, cascoded NMOS load mirrors, cascoded PMOS turnaround mirror whose cascode bias is held at vss while the loop is disabled |
| pqc_filter | C_I in series with a switched-capacitor zero resistor (C_z and two transmission gates on the detector's buffered phases), C_2, switches that tie VCTRL and the C_I node to vpre while the loop is disabled |
| pqc_vco | voltage-to-current device, cascoded source into the ring's own rail, five stages, level restorer of an NMOS pair on two ring nodes with a mirror load and a NAND with EN |
| pqc_buf | tapered inverters for the 100 fF load |

The leaf cells are xschem schematics in `xschem/`, drawn by signal flow with the reason for each size beside its device, and their pictures are in `doc/schematics/`. `make netlists` netlists them with xschem into `build/xschem/`. The loop above them, `spice/pqc_top.spice`, is hand-written SPICE. It holds the control logic pqc_ctrl and the one run-enable buffer, two inverters from the logic's run-enable whose outputs (run_en and its complement) drive the enable of every cell.

## Control logic

`rtl/pqc_ctrl.sv` is synthesisable SystemVerilog in the oscillator's own clock domain (CLK_OUT). RST_N clears it asynchronously, and its release and EN pass through two-flop synchronizers. READY rises on the 256th clock edge with EN sampled high, and CLK_GATED is CLK_OUT through a gate that changes only while CLK_OUT is low. Run-enable is RST_N and (EN or keep): EN starts the stopped ring at once, since no clock runs to synchronize it, and keep holds the loop running after EN falls until READY has fallen and the gate has closed.

| Signal | Register or gate | Behaviour |
|---|---|---|
| reset_sync | two flops, cleared by RST_N | releases the logic's reset on the second clock edge |
| enable_sync | two flops | EN sampled into the clock domain |
| count, ready | 8-bit counter and flag | READY on the 256th edge with EN sampled high, cleared on the edge after EN is sampled low |
| gate | flop on the falling edge | follows READY, so the AND with CLK_OUT never cuts a pulse |
| keep | flop | high while EN is sampled high, READY is high or the gate is open |

In every loop bench the logic runs inside pqc_top through ngspice's d_cosim, built by `make cosim` with Verilator. Its testbench, reset test and OpenROAD flow are described under Results.

## Design values

| Quantity | Value | Note |
|---|---|---|
| I_R, I_SC | 2.8 uA each | five 6 um by 20 um PMOS units each, cascoded, fed from a diode of five short fingers at 11 uA |
| R_tap | 125 kOhm at code 15, steps of 1.645% of R_nom, 0.753 to 1.263 R_nom | rhigh segment of 6.9% of R_nom at the ground end, from the string's simulated coefficient; four tap switches and one group switch on at any code |
| C_S, C_H | 1 pF, 10 pF | the detector runs from the ring clock divided by two, so its phases have 50% duty |
| C_R | 10 pF on the tap | gives the reference the detector's pole, for the start and for trim steps |
| Amplifier | I0 = 1 uA at 27 C rising with absolute temperature, K = 3, Gm0 8.9 uS at tt, A0 68 dB | Gm within 3.3% from -40 to 105 C at tt |
| C_I, C_z, C_2 | 14 pF, 1.4 pF, 2 pF | C_z switched at half the clock rate is a resistor of about 90 kOhm, and C_z/C_I = C_S/C_H puts the zero on the detector pole at every corner; C_I sets the crossover, C_2 holds the detector's sawtooth and supply coupling off VCTRL |
| VCO | 8:1 replica of the bias diode, 1:2 rail mirror, about 27 uA at 16 MHz | gain 56 to 98 MHz/V over the corners |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | input | 1 uA bias current into the pin |
| EN | input | high runs the oscillator; after a fall the logic clears READY, closes the gate in a low phase, then stops the ring with CLK_OUT low and VCTRL held at its start point |
| RST_N | input | power-on reset, active low; clears the control logic and holds the oscillator stopped whatever EN does |
| TRIM0 to TRIM4 | input | static trim code, TRIM4 the MSB, code 15 the centre, steps of 1.645% of R_nom |
| CLK_OUT | output | 16 MHz clock for a 100 fF load |
| READY | output | high from 256 clock cycles after enable until EN falls |
| CLK_GATED | output | CLK_OUT while READY is high, low otherwise, with no pulse shorter than the clock's own |

## Results

Every figure below is from the clean-clone CI run of commit 1a47409 (`.ci/run` with an empty HOME), named in [doc/results.md](doc/results.md), which holds every row at every corner, and in the datasheet, [doc/datasheet.rst](doc/datasheet.rst). In that run `signoff/pqc_ota.toml` ended in SIGNOFF PASS, and `signoff/pipquietclock.toml` in SIGNOFF OPEN: every item passed except vco_range_high, which is listed in `signoff/pending` as out of reach, and all four planted faults of the configuration were caught. The cells are simulated from their schematic netlists with estimated wire loads and junction areas, except pqc_ota, which is simulated as extracted from its layout, and the control logic is cosimulated from its RTL. The trim code is the one that the trimmed bench finds at 1.2 V and 27 C for each corner's process: 15 at tt, 4 at ss and ss_cold, 30 at ff and ff_hot.

| Row | Limit | Worst figure (corner) | State |
|---|---|---|---|
| function_typical | 15.52 to 16.48 MHz | 16.039 MHz (tt, code 15) | met, window drift 0.0103% |
| supply_current | 200 uA | 56.05 uA (tt) | met |
| locked_frequency | 3% | 0.757% (ff_hot, code 30) | met at all five corners |
| supply_shift | 0.3% | 0.1145% (ss_cold) | met at all five corners |
| ripple | 2% | 1.688% (ff) | met at all five corners, over the plan's 1% budget (see `signoff/pending`) |
| lock_time | 15 us | 4.581 us (ff_hot) | met at all five corners |
| function (duty) | 40 to 60% | 49.65 to 51.12% | met at all five corners |
| stability (overshoot) | 20% | 6.13% (ff) | met at all five corners, within the plan's 10% |
| ota_offset_sigma | 2 mV | 0.956 mV (tt, 40 samples, extracted) | met |
| ota_gm_flatness | 10% | 3.13% (ff_hot, extracted) | met |
| model_agreement | 0.5% | 0.060% (ss) | met at all five corners, within the plan's 0.25% |
| logic_bench, logic_reset | 0 | 0 failures in 773,895 checks, 0 unknown outputs in 3,613 samples | met |
| logic_setup_slack, logic_hold_slack | 0 ns | 1.525 ns (slow), 0.169 ns (fast) | met |
| logic_routing | 0 | 0 violations | met |
| temperature_stretch | 2% (stretch) | 0.081% (tt, -40 C) | met |
| jitter_stretch | 0.1% (stretch) | 0.1011% (ff), an estimate from .noise | missed at ff, over the plan's 0.05% everywhere (see `signoff/pending`) |
| model_code15 (own) | 15.52 to 16.48 MHz | 16.040 MHz (tt) | met, failed by the bias fault |
| ready_after_lock (own) | 0 us | 11.46 us (ff_hot) | met at all five corners |
| gated_clock_pulse (own) | 25 ns | 29.25 ns (ff) | met at all five corners |
| gate_before_stop (own) | 0 ns | 36.4 ns (ff) | met at all five corners |
| mirror_ratio_sigma (own) | 0.2% | 0.137% (ss_cold, 40 samples) | met |
| rc_sigma (own) | 0.2% | 0.176% (ss_cold, 40 samples) | met |
| vco_range_high (own) | 30 MHz | 27.6 MHz (ss) | missed, three attempts recorded |

The crossover and phase margin of the loop at every corner are in [doc/loop-stability.md](doc/loop-stability.md), and the error after trim with mismatch, the model's sum of each corner's loop error and three sigma of the mirror, offset and R_tap C_S samples, in [doc/mismatch-error.md](doc/mismatch-error.md) (1.03 to 1.75% against 3%). Both are written by tools in `tools/` from a CI run's spec folder. The model and its jitter estimate are described in [doc/model.md](doc/model.md).

![Lock and READY at tt](doc/datasheet/lock_ready.png)

The plot is made by `tools/datasheet_plots.py` from the trimmed bench's run at tt in the same CI run. The first two-period mean after RST_N's release is below 13 MHz and the next is about 16.9 MHz. The mean then dips to 14.6 MHz at 2.3 us while the amplifier's bias and the mirrors come up, and is within 1% of its final frequency from 4.26 us on. READY rises at 16.16 us, 11.9 us after lock. The steps after 14 us are the ripple burst.

## Amplifier layout

`layout/pqc_ota.tcl` draws pqc_ota in Magic with the kit's MOS generators, one instance for each finger, and wires it on fixed tracks: gates to Metal2 tracks above each row, sources and drains to Metal2 tracks below it, and a Metal3 riser in the column on the left for every net that lands on more than one group of tracks. The rows, from the top, are the tails with the bias mirror and the dummies MBD1 and MBD2 (common centroid), the PMOS mirror with MPD1 and MPD2 beside its cascodes and switches, the input array in its own n-well tied to cs, the NMOS cascodes with MN1 and MN3 at the ends, the load mirrors in half-width fingers (common centroid, MND1 and MND2 at the ends) and the NMOS bias with the enable switches. The input array is mirrored about its centre, with the fingers of M1, M2 and the four linearization halves interleaved and MID1 and MID2 at its ends. Every row has a tie strip, and the NMOS rows have one on both sides for LU.b.

![pqc_ota layout](doc/layout/pqc_ota.png)

The figures below are from `make netlists gds layout` at commit bf071c9, on the drawn layout.

| Check | Result |
|---|---|
| KLayout DRC, kit deck without density, one thread | no violation |
| Magic DRC, full style | no violation |
| LU.b, M1.e to M5.f (`layout/own_rules.py`) | no violation, N+ active at most 13.7 um from a tie |
| Netgen LVS against build/xschem/pqc_ota.spice | circuits match uniquely, no property error |
| Magic extraction, capacitance only | 809 fF of wiring |
| Area, bounding box (`layout/own_rules.py`) | 187.4 um x 110.0 um, 20,617 um2 |

`signoff/pqc_ota.toml` signs off the drawn amplifier, and `signoff/pipquietclock.toml` simulates it as extracted wherever pqc_ota appears. The planted fault `tests/faults/layout_nwell_vdd.patch` ties the input well to vdd and fails LVS.

## Known limitations

- The loop transient costs about 30 s of CPU for each simulated microsecond at tt before the logic, and 30 to 50% more with the logic cosimulated, because ngspice then lowers the truncation tolerance to 1 and the loop decks keep it (doc/notes/logic-cosim-trtol.md). The trimmed bench simulates 75.1 us of the loop a corner with its search, because its phases follow the slowest settling profile, at ss (doc/notes/loop-settling-profile.md). The whole CI run is therefore over its 120 CPU-minute budget (`signoff/pending`, ci_time).
- The ripple row is met at every corner but stands above the plan's 1% budget. The run-enable rides on VDD and reaches the VCO's enable cascode, and the switched-capacitor zero leaves a small alternation of periods at half the clock rate (doc/notes/loop-ripple-enable-coupling.md, doc/notes/loop-filter-sizing.md).
- ngspice's transient can still stall ("timestep too small") on an edge of the VCO's restorer, at a point that moves with any change of the deck. The loop benches repeat a stalled run from the start with other settings and say so in their logs. The detector and filter benches carry 0.1 fF from every node to ground (`cshunt`), which ran all their corners through.
- The VCO's top frequency at ss is below its own 30 MHz target, and three recorded attempts found no branch that raises it without moving the VCO gain at the lock point (doc/notes/vco-range-high.md).
- The jitter figure is an estimate from .noise of the blocks through the model (doc/model.md), not a transient measurement, because ngspice's devices are silent in a transient.
- Only pqc_ota is drawn, and the control logic is placed and routed on its own. Magic's extraction holds no capacitance from an n-well to the substrate, so the 2,329 um2 well of the input array adds nothing to cs in the extracted amplifier.
- OpenSTA places no clock-gating check on the AND gate that makes CLK_GATED, so the flow's slack figures do not cover that gate. The gate changes only while the clock is low by construction, and the loop benches measure CLK_GATED's shortest pulse.

## Use

The sign-off command `signoff` is a tool this project needs. It is installed on the design machines and is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. xschem, ngspice, Icarus Verilog, Verilator, OpenROAD with its flow scripts under `FLOW_HOME`, Magic, Netgen, KLayout and the IHP SG13G2 PDK under `PDK_ROOT` are needed as well.

Run the locked loop at a corner, which prints frequency, lock time and supply current:

    make sim CORNER=tt TEMP=27 VDD=1.2

Run the tests:

    make test

Other targets:

| Target | Does |
|---|---|
| `make sim CORNER=.. TEMP=.. VDD=..` | the loop from enable at code 15 (corners tt, ss, ss_cold, ff, ff_hot; -40 to 105 C; 1.08 to 1.32 V) |
| `make ripple CORNER=ss` | the trimmed bench's search, a 6 us lock at the corner and a 30 mV, 1 MHz square ripple on VDD for 5 us; it prints the code, the locked frequency and then the peak-to-peak period deviation as each is read, and exits 0 once that figure is printed (signoff itself ends unmet, because the bench's other rows are not run) |
| `make reenable CORNER=tt` | the trimmed bench's search, a lock, EN low for 1 us and a second lock, with the lock time and the largest excursion from 16 MHz of each lock |
| `make ota-mc` | 40 fixed-seed mismatch runs of the amplifier |
| `make crossings` | one run of each block bench where the ranges cross, written to doc/crossings.md |
| `make signoff` | the whole sign-off run, as CI runs it |
| `make gds` | draws the amplifier into build/layout/pqc_ota.gds |
| `make layout` | draws the amplifier and runs KLayout's and Magic's DRC, the own latch-up and wide-metal check, Netgen LVS and Magic's capacitance extraction, each of which fails the target |
| `make model CORNER=ss` | fits the Python model at a corner from its block runs, prints its parameters and keeps them in build/model/ss.json |
| `python3 -m pipquietclock.model --corner ss --vdd 1.08` | the model's frequency error and jitter estimate at a fitted corner (`--temp`, `--code` optional) |
| `make cosim` | builds the control logic for d_cosim into build/cosim/pqc_ctrl.so |
| `make logic` | the logic's self-checking testbench and Icarus reset test |
| `make flow` | the logic through the stock OpenROAD flow, timed at the slow and fast corners |

`.ci/run` builds the netlists, the logic library for d_cosim and the amplifier layout, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built yet.
