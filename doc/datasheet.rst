pipquietclock datasheet
=======================

pipquietclock is a 16 MHz frequency-locked RC oscillator hard block for a microcontroller on IHP SG13G2. It runs from 1.2 V and holds its frequency within 3% after trim over 1.08 to 1.32 V and -40 to 105 C under the supply conditions given in Operating conditions, which include the CPU's switching noise. The frequency is locked to the product of a trimmed rppd resistor and a cmim capacitor. A switched-capacitor detector turns the clock into a voltage, and an error integrator compares it with the drop across the resistor and steers a current-fed ring oscillator. The integrator's input is a weak-inversion PMOS pair linearized after Krummenacher, in its own n-well tied to the common source, so the loop stays linear for the detector's ripple, trim steps and supply steps. A small control block in the oscillator's own clock domain sequences enable and reset, and gives a READY flag and a glitch-free gated clock.

Block diagram
-------------

::

    IBIAS -> pqc_bias --I_R--> pqc_rtrim --tap (V_R)------------> inn -+
               |  vpre              ^ TRIM0..TRIM4                      pqc_ota --VCTRL--> pqc_vco --ck--> pqc_buf --> CLK_OUT
               |                                                 inp -+    pqc_filter          |                       |
               +----I_SC--> pqc_scdet --vc (V_C)-----------------------+                        |                       |
                               ^ ck / 2, non-overlapped phases <--------------------------------+                       |
                                                                                                                        |
    EN, RST_N --> pqc_ctrl (clocked by CLK_OUT) --> run-enable buffer --> every cell's enable                           |
                     |  READY, CLK_GATED  <-----------------------------------------------------------------------------+

At balance the detector's capacitor C_S removes the charge C_S V_C once every two clock periods, so that

::

    f = 2 (I_SC / I_R) / (R_tap C_S)

The bias current cancels, and the supply cancels to first order because both mirror outputs see the same change. With I_R = I_SC = 2.8 uA, R_tap = 125 kOhm at code 15 and C_S = 1 pF, f is 16 MHz.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IBIAS
     - input
     - 1 uA bias current into the pin
   * - EN
     - input
     - high runs the oscillator; a fall stops it after READY has fallen and the gate has closed
   * - RST_N
     - input
     - power-on reset, active low; clears the control logic and holds the oscillator stopped whatever EN does
   * - TRIM0 to TRIM4
     - input
     - static trim code, TRIM4 the MSB, code 15 the centre, steps of 1.645% of R_nom
   * - CLK_OUT
     - output
     - 16 MHz clock for a 100 fF load, low while stopped
   * - READY
     - output
     - high from 256 clock cycles after enable until EN falls
   * - CLK_GATED
     - output
     - CLK_OUT while READY is high, low otherwise, with no pulse shorter than the clock's own

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V, with up to 30 mV peak-to-peak square ripple at 1 MHz with 1 ns edges from a 1 ohm source
   * - Junction temperature
     - -40 to 105 C
   * - IBIAS
     - 1 uA
   * - Load on CLK_OUT
     - 100 fF
   * - Trim
     - one code per process corner, chosen at 1.2 V and 27 C and held over supply and temperature

The 3% holds with VDD static anywhere in its range or carrying the ripple above. A ramp of VDD across the range within a microsecond or two pulls the clock more than 3% from 16 MHz until the loop follows, and the 3% does not hold while that lasts.

Operation
---------

RST_N holds the oscillator stopped from power-up. While it is stopped every mirror is off, VCTRL and the filter's storage node are held at the start point (vpre), the detector node is tied to the tap, CLK_OUT is low and the supply current is leakage. When RST_N is released with EN high, or EN rises with RST_N high, run-enable rises at once, because no clock runs yet that could synchronize it. The ring starts from the replica point, and the loop locks within the lock row's limit. The first periods after enable or re-enable can lie more than 30% from 16 MHz, and after a re-enable the first one is shorter than the locked period. Logic that must not see these periods runs on CLK_GATED, which passes none of them.

The control logic runs on CLK_OUT. It releases its reset and samples EN through two-flop synchronizers, and asserts READY on the 256th clock edge with EN sampled high, about 16 us after enable and well after lock. CLK_GATED is CLK_OUT through a gate that changes only while CLK_OUT is low, and it opens with READY.

When EN falls, the logic sees it two edges later and clears READY on the next edge. The gate closes in the low phase that follows, and run-enable falls one edge after that. The ring then stops with CLK_OUT low. A re-enable starts from the same held state as the first.

The frequency moves by one code step, 1.645% of R_nom, for a step of the trim code. The code is chosen once for the process at 1.2 V and 27 C: a run at code 15 gives it, because the steps are linear in R.

Electrical characteristics
--------------------------

Each row is judged at five corners of process, supply and temperature. The slow and fast passives go with the slow and fast transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - typical
     - 1.2 V
     - 27 C
   * - ss
     - slow, resistors and capacitors at their slow corner
     - 1.08 V
     - 105 C
   * - ss_cold
     - slow, as ss
     - 1.08 V
     - -40 C
   * - ff
     - fast, resistors and capacitors at their fast corner
     - 1.32 V
     - -40 C
   * - ff_hot
     - fast, as ff
     - 1.08 V
     - 105 C

Every figure below is from the clean-clone CI run of commit 1a47409 (`.ci/run`), which ended in SIGNOFF OPEN for signoff/pipquietclock.toml with vco_range_high as its one open item, and in SIGNOFF PASS for signoff/pqc_ota.toml. Loop rows are transient runs of the whole circuit in ngspice, with every cell as transistors from its schematic netlist with estimated wire loads and junction areas, the amplifier as extracted from its layout, and the control logic cosimulated. Rows that run at other supplies or temperatures give them beside the figure. Mismatch rows give the sigma of 40 fixed-seed samples. Stretch rows gate nothing. The From column says whether a figure comes from the Python model, the loop, a schematic or the extracted amplifier.

.. include:: datasheet_characteristics.rst

Model against the transistors
-----------------------------

The Python model (doc/model.md) predicts the locked frequency from short runs of the blocks at the same corner: the string's tap resistance at every code, supply and temperature, the mirror's two outputs against their node voltages, the detector's effective C_S and injection, the amplifier's input at zero output current over its output range, and the ring's control voltage. The trimmed bench fits it from its own block runs and compares it with its own loop at the trimmed code and three supplies.

.. include:: datasheet_model.rst

The model's jitter estimate from .noise is 0.082 to 0.101% rms over the corners (row jitter_stretch), 0.1011% at ff, above the stretch limit of 0.1% there. Its error after trim with three sigma of mismatch (mirror ratio, offset and R_tap C_S, from 40 samples each) is 1.03 to 1.75% against the 3% limit (doc/mismatch-error.md).

Curves
------

The curves are drawn by tools/datasheet_plots.py (`make datasheet`) from the same run. Each names in small print what it comes from.

.. image:: datasheet/freq_temperature.png

.. image:: datasheet/freq_supply.png

.. image:: datasheet/freq_code.png

.. image:: datasheet/lock_ready.png

.. image:: datasheet/ripple.png

.. image:: datasheet/ota_gm.png

Layout
------

Only the error amplifier pqc_ota is drawn. In `make layout` of the same CI run its layout measured 187.38 um by 110.03 um (20,617 um2, reported only), with no violation in KLayout's and Magic's DRC or in the project's own latch-up and wide-metal check, a unique Netgen LVS match and 809.4 fF of extracted wiring. The control logic is placed and routed by the stock OpenROAD flow in a core of 3,265.9 um2 with 76 cells (the flow bench of the same run), which is not joined to the analog cells. Its worst setup slack is 1.525 ns at the slow corner and its worst hold slack 0.169 ns at the fast corner, at a 10 ns clock with a 5% derate, and the router left no violation. OpenSTA places no gating check on the AND gate that makes CLK_GATED, so that gate is judged only in the loop benches, by the shortest pulse on CLK_GATED.

.. image:: layout/pqc_ota.png

Schematics
----------

.. image:: schematics/pqc_bias.png

.. image:: schematics/pqc_rtrim.png

.. image:: schematics/pqc_scdet.png

.. image:: schematics/pqc_ota.png

.. image:: schematics/pqc_filter.png

.. image:: schematics/pqc_vco.png

.. image:: schematics/pqc_buf.png

Limitations
-----------

The rows that the run above leaves unmet or over the plan's budgets are listed in signoff/pending with their best figures and reasons: the VCO's own top frequency at ss (27.6 MHz against its 30 MHz target, out of reach after three recorded attempts), the jitter estimate, the ripple against the plan's 1% budget, the start excursion at ss_cold (31.7% against the VCO start row's 30%), and the CI run's CPU time (443 CPU-minutes against 120).
