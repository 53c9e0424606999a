Tetherless node regulator
=========================

The tetherless node regulator (tnr_regulator) is a SKY130 hard macro that supplies 1.8 V to an energy-harvested wireless sensor node from a storage capacitor of 2.2 V to 4.0 V, over 0 C to 70 C. It draws well under 1 uA in standby and holds a 10 mA radio load in active mode. It is built on the kit's 5 V devices (g5v0d10v5 and the native nfet_05v0_nvt).

Two regulators share the output, one trimmed feedback divider and one current reference, and the node's STATE pin selects which of them regulates. In standby an NMOS-input five-transistor OTA drives a small pass PMOS directly. In active mode a larger five-transistor OTA drives a wide pass PMOS through a native NMOS source follower. The idle regulator has its pass gate pulled to VIN and its OTA bias cut. The divider is made of res_high_po units, and five binary-weighted segments shorted by pin-driven switches move the output in steps of 3.75 mV over a range of about -58 mV to +57 mV.

Block diagram
-------------

.. code-block:: text

    VIN ──┬──────────────┬─────────────────────────────┬──────────────────────────┐
          │              │                             │                          │
      tnr_bias    tnr_standby_ota ─── PGS ──── tnr_standby_pass ──────────────────┤
      (beta              │                                                        │
      multiplier, tnr_active_ota ── OAS ── tnr_follower ── PGA ── tnr_active_pass ┴── VOUT
      start-up,          │                  (and bleed)                           │
      READY)             │                                                        │
    STATE ── tnr_mode ── ACT, ACTB to every enable and pull-up                    │
    VREF ─── both OTA reference inputs     FB ── both OTA feedback inputs ◄── tnr_divider ◄── TRIM[4:0]

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Cell
     - Function
     - View
   * - tnr_bias
     - beta multiplier in weak inversion with a res_high_po resistor, start-up that draws nothing once started, mirrored outputs for every tail and sink, and a READY flag of the active tail
     - schematic
   * - tnr_mode
     - STATE input with hysteresis and a weak pull-down, level shift to VIN, drivers of ACT and ACTB
     - schematic
   * - tnr_standby_ota
     - NMOS input pair in common centroid, PMOS mirror load, tail with series enable
     - drawn
   * - tnr_standby_pass
     - pass PMOS of W = 20 um and L = 1 um with its gate pull-up
     - schematic
   * - tnr_active_ota
     - NMOS input pair, PMOS mirror load with a designed offset, tail with series enable, output preset to VIN until READY
     - schematic
   * - tnr_follower
     - native NMOS source follower, its switched sink and the switched VOUT bleed
     - schematic
   * - tnr_active_pass
     - wide pass PMOS and its gate pull-up
     - schematic
   * - tnr_divider
     - 495 res_high_po units, five PMOS trim switches with their wells at VOUT, feed-forward capacitor
     - drawn

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 52

   * - Pin
     - Kind
     - Level
     - Function
   * - VIN
     - supply
     - 2.2 V to 4.0 V
     - storage capacitor
   * - VSS
     - ground
     - 0 V
     - substrate and every return
   * - VOUT
     - output
     - 1.8 V
     - load and the external 4.7 uF capacitor
   * - VREF
     - analog input
     - 1.2 V
     - reference, a gate load only
   * - STATE
     - logic input
     - 0 V or VOUT
     - high selects the active regulator
   * - TRIM0 to TRIM4
     - logic inputs
     - 0 V or VOUT
     - bit i high puts a segment of 2^i units in series with the divider's top

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Least
     - Typical
     - Greatest
     - Unit
   * - Supply VIN
     - 2.2
     - 3.0
     - 4.0
     - V
   * - Ambient temperature
     - 0
     - 27
     - 70
     - C
   * - Reference VREF, through up to 10 kohm
     -
     - 1.2
     -
     - V
   * - Output capacitor, with 0.1 ohm ESR
     -
     - 4.7
     -
     - uF
   * - Load in standby
     - 0
     -
     - 50
     - uA
   * - Load in active mode
     - 0
     -
     - 10
     - mA
   * - STATE and TRIM high level
     -
     - VOUT
     -
     - V

Electrical characteristics
--------------------------

The figures below are those of the CI run of commit e71479f (`.ci/run` in a fresh clone with an empty HOME), which ended SIGNOFF PASS on all three configurations and wrote the values from which tcl/datasheet.tcl generates the table. A `signoff run --release` of the earlier commit a458cb3, whose model decks lacked only their source impedances, ended SIGNOFF PASS on all three configurations with equal tables. Least and greatest cover the three corners (tt at 3.0 V and 27 C, ss_cold at 2.2 V and 0 C with high resistor and capacitor corners, ff_hot at 4.0 V and 70 C with low ones) and each row's own loads, supplies and mismatch samples. Typical is the worst figure at tt, and a row that does not run at tt shows "not run" there. For the untrimmed error and the OTA offset, least and greatest are the bounds at 3 sigma about the mean. The limits are those of the specification and of the project's own rows in signoff/, and every one of them is met in that run.

.. include:: electrical.rst

Output noise
------------

The output noise is an estimate from .noise at the operating point, because ngspice devices are silent in transient. Integrated from 10 Hz to 100 kHz at tt and code 16, it is 10.7 uV rms in standby at 0.1 uA and 64.9 uV rms in active mode at 10 mA (curve_noise bench of `make curves` on the sources of commit 0c92b32, schematic with the standby OTA and divider extracted). The standby figure is 90 percent the standby OTA's flicker noise, and the active figure 72 percent the divider's thermal noise, which the high-impedance divider sized for standby current sets. Both include the bench's 10 kohm in front of VREF (0.24 uV and 4.8 uV rms) and leave out the noise of the reference itself.

Typical curves
--------------

The curves below other than the current limit were drawn by doc/curves.py from the printed output of `make curves` (benches/curves.toml) on the sources of commit 0c92b32, at code 16 on the schematic with the standby OTA and divider extracted. The yield histogram was drawn by the same script from the model bench's log of the CI run named above.

.. image:: curve_load_regulation.png
   :alt: standby and active load regulation

Load regulation at the three corners. The standby output moves 0.28 mV to 0.47 mV per decade of load from 0.1 uA to 50 uA, and the active output 0.87 mV to 1.11 mV per mA up to 10 mA.

.. image:: curve_line_regulation.png
   :alt: line regulation

Line regulation at tt, in standby at 0.1 uA and in active mode at 10 mA.

.. image:: curve_limit.png
   :alt: output voltage against load through the current limit

Output voltage through the current limit at the three corners, in active mode at code 16 as the load ramps from 10 mA to 60 mA in 5 ms (limit bench of `make curves` on the sources of commit ba2f6ef, schematic with the standby OTA and divider extracted). The output current is the regulator's own, the load less what the output capacitor gives as VOUT falls, and the dot marks the limit, where VOUT has fallen 100 mV below its level at 10 mA. At ss_cold the limit loop lets the current pass the limit for a moment as VOUT starts to fall, before it settles at about 21.5 mA.

.. image:: curve_handover.png
   :alt: handover and return to standby

The handover at tt (STATE rises, the load steps from 0.1 uA to 10 mA 20 us later) and the return to standby at 0.1 uA after a short and a long active period.

.. image:: curve_powerup.png
   :alt: power-up with STATE low and tied to VOUT

Power-up from a 100 us ramp of VIN at tt, with STATE low and with STATE tied to VOUT. With STATE tied, the regulator passes into active mode at about 1.37 V, and the wide pass device then charges the output capacitor with a supply peak of 76.7 mA. No row limits that peak.

.. image:: curve_loop_gain.png
   :alt: loop gain and phase of both loops

Loop gain and phase of both loops at tt, at the two loads of their benches.

.. image:: curve_psrr.png
   :alt: standby PSRR against frequency

Standby supply rejection at tt, at 0.1 uA and 50 uA.

.. image:: curve_trim.png
   :alt: output against trim code

Standby output against trim code at tt, 3.0 V and 5 uA. The mean step is 3.70 mV, and the range runs from -58 mV to +57 mV.

.. image:: curve_noise.png
   :alt: output noise density of both modes

Output noise density of both modes at tt, from .noise.

.. image:: curve_yield.png
   :alt: trimmed error histogram of the model samples

Worst trimmed error of each of the 1,000 model samples at tt over the verification points. The worst point sets the sign of each sample, which splits the histogram in two.

Mode control
------------

STATE low selects the standby regulator and STATE high the active one. The input has hysteresis, and ACT and ACTB always swing from rail to rail, so that no level of STATE leaves both loops partly on. Over the three corners the rising threshold lies between 1.32 V and 1.39 V and the falling threshold between 0.92 V and 0.97 V, and the pull-down draws 14 nA to 34 nA with STATE at 1.8 V (mode bench in the CI run of commit e71479f, schematic with the standby OTA and divider extracted). A floating STATE is held low by the pull-down, and the regulator stays in standby.

The node must follow two timing rules, because each regulator holds its own load range only.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Rule
   * - STATE rises
     - The load stays under 50 uA for 20 us after the edge. The active tail and follower sink have settled by then, and the output does not rise by more than 3 mV at the wake.
   * - STATE falls
     - The load is under 50 uA before the edge. The output returns to the trimmed window within 2 ms, because the regulator only sources current and the active level at light load lies below the standby level.

STATE may be tied to VOUT. At power-up the regulator then starts in standby and passes into active mode by itself as VOUT rises. With STATE low or floating it powers up in standby. In both cases the output is within 60 mV of 1.8 V 40 ms after a 100 us ramp of VIN from 0 V.

Trim procedure
--------------

The output is trimmed once, at 27 C and 3.0 V with a 5 uA load, by the procedure in tcl/trim.tcl (trim::search). It sets code 16 and reads the output, takes the step as 3.75 mV times the reading over 1.8 V, and predicts the code that brings the output nearest to 1.8 V. It then reads the predicted code and its neighbour on the side of the residual, keeps the closer of the two and verifies it.

After every code change the tester waits before it reads, because the output only sources current and a falling output is pulled down by the load and the divider alone. trim::settling_wait gives the wait for a change of N codes from two readings taken on the part with the load applied: the time constant, as the time that a one-code rise takes to cover 63 percent of its step, and the falling slew of a one-code fall. The wait is the change divided by the falling slew, plus the time constant times the logarithm of the lag behind the ramp over half a step where that lag exceeds half a step. For the largest change of 31 codes the wait is 104.7 ms to 105.5 ms over the three corners, from time constants of 47 us to 126 us and falling slews of 1.10 mV to 1.11 mV per ms at each corner's own supply and temperature. At the end of that wait both changes, 0 to 31 and 31 to 0, lie within 0.0005 mV of their settled outputs against half a step (trim_settling bench in the CI run of commit e71479f, schematic with the standby OTA and divider extracted). A tester that waits for the change it makes, rather than for 31 codes, can take a shorter wait from the same procedure.

Layout
------

The standby OTA and the divider are drawn by short Magic scripts (layout/), and every row of the electrical characteristics simulates their extracted netlists with wire capacitance. The other six cells are simulated from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Cell
     - Size
     - Picture
   * - tnr_standby_ota
     - 21.7 um by 87.5 um (1,897 um^2)
     - tnr_standby_ota_layout.png
   * - tnr_divider
     - 156.5 um by 138.8 um (21,716 um^2)
     - tnr_divider_layout.png

.. image:: tnr_standby_ota_layout.png
   :alt: standby OTA layout

.. image:: tnr_divider_layout.png
   :alt: divider layout

The standby OTA's input pair is eight fingers in a common-centroid pattern (ABBA over BAAB) with a dummy at each row end, and each load is two devices in series between their own dummies. The divider's 320 bottom and 144 fixed top units are interdigitated 20 to 9 in five rows, the 31 trim units sit symmetrically about the array's centre, and every row ends in a shorted dummy. Each device type sits in its own guard ring, and every port is labelled on metal in the top cell.

Model
-----

model/tnr_standby.va is a Verilog-A model of the standby loop and the trim divider for DC trim and yield runs. The OTA is a transconductance with finite gain, an input offset, a balance level and soft output limits. The pass PMOS follows a forward and reverse interpolation from weak to strong inversion with channel-length modulation, and the divider is its segments, the closed switches in parallel with them and a ratio error on the fixed top. Each temperature dependence is a polynomial about 27 C. The model bench (benches/model.tcl) takes every parameter from block runs of the extracted OTA and divider and the pass device at the run's own corner, at 0 C, 27 C and 70 C, and the offset and ratio spreads from 30 mismatched copies of each. In the CI run of commit e71479f the model's trimmed output lies within 0.60 mV to 0.71 mV of the transistors' over the trim bench's verification points at the transistors' code, and the model and the transistors both picked code 16 at every corner. The block runs gave a standby OTA gain of 57.7 dB to 57.9 dB, an input offset spread of 1.44 mV at one sigma and a divider ratio spread of 267 ppm at one sigma. Of the 1,000 trimmed model samples at each corner, every one lies within 10 mV, and the largest trimmed error is 2.75 mV.

Not verified
------------

The following were not run or not checked, and no figure above covers them.

- Layout of the six cells other than the standby OTA and the divider, and of the macro's top level. Their schematics carry estimated wire loads only.
- The process corners sf and fs, and mixed resistor and capacitor corners. The three corners tie the resistor and capacitor corners to the process corner.
- Mismatch at the slow and fast corners for the rows that sample it at typical only (handover_trimmed and the trimmed wake rows). The trim and active-level rows sample 30 at every corner.
- Noise in transient. ngspice devices are silent in transient, so the output noise above is an estimate from .noise at the operating point.
- The model's dynamics. The model is written and compared for DC only, and the settling wait is checked on the transistors.
- The reference VREF itself, which the benches supply from an ideal source through 10 kohm, and a supply-compensated reference, which is left for later.
- ESD, latch-up, ageing and the package.
- The power-on latch, the current limit and the PGOOD and READY outputs. They are not yet part of the macro, so it has no current limit in active mode and no status pins, and signoff/pending lists them.

The design has no clocked logic. Mode control is 5 V transistor logic inside tnr_mode and is simulated in every bench, so no Icarus reset test or OpenROAD flow applies.
