Tetherless node regulator
=========================

The tetherless node regulator (tnr_regulator) is a SKY130 hard macro that supplies 1.8 V to an energy-harvested wireless sensor node from a storage capacitor of 2.2 V to 4.0 V, over 0 C to 70 C. It draws well under 1 uA in standby and holds a 10 mA radio load in active mode. It is built on the kit's 5 V devices (g5v0d10v5 and the native nfet_05v0_nvt).

Two regulators share the output, one trimmed feedback divider and one current reference, and the node's STATE pin selects which of them regulates. In standby an NMOS-input five-transistor OTA drives a small pass PMOS directly. In active mode a larger five-transistor OTA drives a wide pass PMOS through a native NMOS source follower. The idle regulator has its pass gate pulled to VIN and its OTA bias cut. The divider is made of res_high_po units, and five binary-weighted segments shorted by pin-driven switches move the output in steps of 3.75 mV over a range of about -60 mV to +56 mV.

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

@ELECTRICAL_INTRODUCTION@

.. include:: electrical.rst

Output noise
------------

@NOISE@

Typical curves
--------------

@CURVES@

Mode control
------------

STATE low selects the standby regulator and STATE high the active one. The input has hysteresis, and ACT and ACTB always swing from rail to rail, so that no level of STATE leaves both loops partly on. @STATE_THRESHOLDS@ A floating STATE is held low by the pull-down, and the regulator stays in standby.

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

After every code change the tester waits before it reads, because the output only sources current and a falling output is pulled down by the load and the divider alone. trim::settling_wait gives the wait for a change of N codes from two readings taken on the part with the load applied: the time constant, as the time that a one-code rise takes to cover 63 percent of its step, and the falling slew of a one-code fall. The wait is the change divided by the falling slew, plus the time constant times the logarithm of the lag behind the ramp over half a step where that lag exceeds half a step. @SETTLING@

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

model/tnr_standby.va is a Verilog-A model of the standby loop and the trim divider for DC trim and yield runs. The OTA is a transconductance with finite gain, an input offset, a balance level and soft output limits. The pass PMOS follows a forward and reverse interpolation from weak to strong inversion with channel-length modulation, and the divider is its segments, the closed switches in parallel with them and a ratio error on the fixed top. Each temperature dependence is a polynomial about 27 C. The model bench (benches/model.tcl) takes every parameter from block runs of the extracted OTA and divider and the pass device at the run's own corner, at 0 C, 27 C and 70 C, and the offset and ratio spreads from 30 mismatched copies of each. @MODEL@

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

The design has no clocked logic. Mode control is 5 V transistor logic inside tnr_mode and is simulated in every bench, so no Icarus reset test or OpenROAD flow applies.
