Tetherless node regulator
=========================

The tetherless node regulator (tnr_regulator) is a SKY130 hard macro that supplies 1.8 V to an energy-harvested wireless sensor node from a storage capacitor of 2.2 V to 4.0 V, over 0 C to 70 C. It draws well under 1 uA in standby and holds a 10 mA radio load in active mode. It is built on the kit's 5 V devices (g5v0d10v5 and the native nfet_05v0_nvt).

Two regulators share the output, one trimmed feedback divider and one current reference, and the node's STATE pin selects which of them regulates. In standby an NMOS-input five-transistor OTA drives a small pass PMOS directly. In active mode a larger five-transistor OTA drives a wide pass PMOS through a native NMOS source follower. The idle regulator has its pass gate pulled to VIN and its OTA bias cut. The divider is made of res_high_po units, and five binary-weighted segments shorted by pin-driven switches move the output in steps of 3.75 mV over a range of about -58 mV to +57 mV.

A power-on latch keeps the active regulator off after VIN comes up, whatever STATE does, until PGOOD first rises, so that a power-up from VIN = 0 and a hot-plug of a charged storage capacitor charge the output through the small standby pass device alone. A short drop-out of VIN in active mode leaves the latch set, and at the two corner crossings that signoff/pending lists, with STATE tied to VOUT, the active loop takes the last part of a power-up's charge. A current limit bounds the active pass current in a short. Two push-pull outputs in the VOUT domain tell the node when VOUT is within its window (PGOOD) and when the active regulator holds the output after STATE rises (READY).

Block diagram
-------------

.. code-block:: text

     VIN ─┬──────────────┬───────────────────────────┬──────────────────────┐
          │              │                           │                      │
      tnr_bias    tnr_standby_ota ──── PGS ──── tnr_standby_pass ───────────┤
      (beta        (5T, NMOS pair)               (small PMOS, pull-up)      │
      multiplier,        │                                                  │
      start-up,   tnr_active_ota ── OAS ── tnr_follower ── PGA ── tnr_active_pass ─┬── VOUT
      READY)       (5T, NMOS pair,   ▲      (native SF, sink)   (wide PMOS, sense, │
          │         preset to VIN)   │                           pull-up)          │
          │                      tnr_limit ◄──── sense current ◄─────┘             │
      STATE ── tnr_mode ── ACT, ACTB (VIN domain) to every enable and pull-up      │
      VREF ── both OTA reference inputs      FB ── both OTA feedback inputs ◄── tnr_divider ◄── TRIM[4:0]
      PGOOD, READY ◄── tnr_status ◄── PGOOD tap of tnr_divider, VREF, READY of tnr_bias

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Cell
     - Function
     - View
   * - tnr_bias
     - beta multiplier in weak inversion with a res_high_po resistor, start-up that draws nothing once started, mirrored outputs for every tail and sink and for the limit's reference, a flag of the active tail and a flag of a running reference
     - schematic
   * - tnr_mode
     - STATE input with hysteresis and a weak pull-down, level shift to VIN, the power-on latch with its VIN detector, drivers of ACT and ACTB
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
     - wide pass PMOS of W = 1500 um and L = 1 um, a sense PMOS of W = 1.5 um beside it, and the gate pull-up
     - schematic
   * - tnr_limit
     - cascode that holds the sense drain at VOUT, comparison with a copy from tnr_bias, hold capacitor of the limit's dominant pole, native follower that lifts OAS, cut in standby
     - schematic
   * - tnr_divider
     - 495 res_high_po units, five PMOS trim switches with their wells at VOUT, feed-forward capacitor, and the PGOOD tap 19 units above FB
     - drawn
   * - tnr_status
     - PGOOD comparator with hysteresis on the divider's tap against VREF, the PGOOD timer, the latch's set output, and the push-pull drivers of PGOOD and READY
     - schematic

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
     - reference, a gate load only, at 1.2 V before VIN rises
   * - STATE
     - logic input
     - 0 V or VOUT
     - high selects the active regulator
   * - TRIM0 to TRIM4
     - logic inputs
     - 0 V or VOUT
     - bit i high puts a segment of 2^i units in series with the divider's top
   * - PGOOD
     - logic output
     - 0 V or VOUT
     - high while VOUT is above 94.4 percent of its trimmed level, low from power-up until then
   * - READY
     - logic output
     - 0 V or VOUT
     - high once the active regulator holds the output after STATE rises, low in standby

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
   * - Reference VREF, through up to 10 kohm, at its level before VIN rises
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
   * - Load until PGOOD first rises (start-up load)
     - 0
     -
     - 50
     - uA
   * - Load on PGOOD and READY, a CMOS input
     -
     - 1
     -
     - pF
   * - STATE and TRIM high level
     -
     - VOUT
     -
     - V

Electrical characteristics
--------------------------

The figures below are those of the CI run of commit 1149c41 (`.ci/run` in a fresh clone with an empty HOME), which ended SIGNOFF PASS on all eight configurations and wrote the values from which tcl/datasheet.tcl generates the table. Least and greatest cover the three corners (tt at 3.0 V and 27 C, ss_cold at 2.2 V and 0 C with high resistor and capacitor corners, ff_hot at 4.0 V and 70 C with low ones) and each row's own loads, supplies and mismatch samples. Typical is the worst figure at tt, and a row that does not run at tt shows "not run" there. For the untrimmed error and the OTA offset, least and greatest are the bounds at 3 sigma about the mean. The limits are those of the specification and of the project's own rows in signoff/, and every one of them is met in that run.

.. include:: electrical.rst

Output noise
------------

The output noise is an estimate from .noise at the operating point, because ngspice devices are silent in transient. Integrated from 10 Hz to 100 kHz at tt and code 16, it is 10.7 uV rms in standby at 0.1 uA and 66.3 uV rms in active mode at 10 mA (curve_noise bench of `make curves` on the sources of commit 4d5aeb6, seven drawn cells extracted and the bias, mode and status cells from their schematics). In the same bench on the sources of commit 1aca518, with only the standby OTA and the divider drawn, the active figure was 65.0 uV rms, the standby figure was 90 percent the standby OTA's flicker noise, and the active figure 72 percent the divider's thermal noise, which the high-impedance divider sized for standby current sets. Both include the bench's 10 kohm in front of VREF (0.24 uV and 4.8 uV rms) and leave out the noise of the reference itself.

Typical curves
--------------

The curves below were drawn by doc/curves.py from the printed output of `make curves` (benches/curves.toml) on the sources of commit 4d5aeb6, at code 16 with the seven drawn cells extracted and the bias, mode and status cells from their schematics. The yield histogram was drawn by the same script from the model bench's log of the CI run named above.

.. image:: curve_load_regulation.png
   :alt: standby and active load regulation

Load regulation at the three corners. The standby output moves 0.28 mV to 0.47 mV per decade of load from 0.1 uA to 50 uA, and the active output 0.76 mV to 1.03 mV per mA up to 10 mA.

.. image:: curve_line_regulation.png
   :alt: line regulation

Line regulation at tt, in standby at 0.1 uA and in active mode at 10 mA. The standby output moves -0.39 mV per volt of supply from 2.2 V to 4.0 V, and the active output 3.13 mV per volt.

.. image:: curve_limit.png
   :alt: output voltage against load through the current limit

Output voltage through the current limit at the three corners, in active mode at code 16 as the load ramps from 10 mA to 60 mA in 5 ms. The output current is the regulator's own, the load less what the output capacitor gives as VOUT falls, and the dot marks the limit, where VOUT has fallen 100 mV below its level at 10 mA. At ss_cold the limit loop lets the current pass the limit for a moment as VOUT starts to fall, before it settles at about 22 mA.

.. image:: curve_handover.png
   :alt: handover and return to standby

The handover at tt (STATE rises, the load steps from 0.1 uA to 10 mA 20 us later) and the return to standby at 0.1 uA after a short and a long active period.

.. image:: curve_powerup.png
   :alt: power-up with STATE low and tied to VOUT

Power-up from a 100 us ramp of VIN at tt, with STATE low and with STATE tied to VOUT. The power-on latch keeps the active regulator off until PGOOD first rises, so with STATE tied to VOUT the standby loop charges the output capacitor just as it does with STATE low, and the supply peak after the ramp is 1.22 mA in both. PGOOD rises about 2.5 ms after VOUT has passed its threshold, which sets the latch, and READY follows at once with STATE tied. The active output then settles 12.7 mV below 1.8 V at no load.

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

STATE low selects the standby regulator and STATE high the active one. The input has hysteresis, and ACT and ACTB always swing from rail to rail, so that no level of STATE leaves both loops partly on. Over the three corners the rising threshold lies between 1.32 V and 1.39 V and the falling threshold between 0.92 V and 0.97 V, and the pull-down draws 14 nA to 34 nA with STATE at 1.8 V (mode bench in the CI run of commit 1149c41, seven drawn cells extracted and the bias, mode and status cells from their schematics). A floating STATE is held low by the pull-down, and the regulator stays in standby.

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

STATE may be tied to VOUT. At power-up the regulator then starts in standby and passes into active mode by itself once PGOOD has risen. With STATE low or floating it powers up in standby. In both cases the output is within 60 mV of 1.8 V 40 ms after a 100 us ramp of VIN from 0 V.

Power-up and start-up load
--------------------------

After VIN comes up, the power-on latch in tnr_mode holds the active regulator off, whatever STATE does, until PGOOD first rises. Only the standby pass device charges the output capacitor until then, at full gate drive. Once the latch is set, STATE alone selects the loop. With STATE tied to VOUT the active loop wakes as in a handover, by which time the standby loop has brought VOUT to its level.

A VIN detector of the latch's own, designed to trip near 1.5 V, clears the latch once VIN has stayed below that level for milliseconds. A shorter drop-out leaves the latch set. After VIN falls to 0.5 V for 100 us in active mode at 10 mA, the active loop recharges the output on the return at a supply current far above the 5 mA limit of the power-up peak, so that limit does not hold for such a return. The latch holds through a dip of VIN to 1.9 V in active mode at 10 mA, so the active loop keeps running through a brown-out. VREF must be at 1.2 V before VIN rises. With VREF absent the PGOOD comparator takes the output as good, so the power-on latch can set before the output has charged, and with STATE tied to VOUT the active loop then charges it at a supply current far above the 5 mA limit of the power-up peak. The drop-out and the late VREF were simulated at tt, the late VREF also at ff_hot, on the macro with the seven drawn cells extracted and the bias, mode and status cells from their schematics, and no bench of the project repeats them.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Case, power-up bench unless named
     - tt
     - ss_cold
     - ff_hot
   * - Supply current after the 100 us ramp, STATE tied to VOUT, 0.1 uA
     - 1.22 mA
     - 0.49 mA
     - 2.22 mA
   * - Output error at 40 ms, STATE tied to VOUT, 0.1 uA
     - 12.7 mV
     - 11.2 mV
     - 13.6 mV
   * - Current from a 100 uF store switched onto VIN through 10 ohm, after its first 5 us (hot_plug bench)
     - 1.24 mA
     - 0.48 mA
     - 2.21 mA
   * - Output error 200 us after VIN returns from 1.9 V, 10 mA in active mode (brownout bench)
     - 0.004 mV
     - 0.000 mV
     - 0.010 mV

The figures are from the CI run of commit 1149c41, seven drawn cells extracted and the bias, mode and status cells from their schematics, and the electrical characteristics give the rows with their limits.

The node must draw under 50 uA until PGOOD rises, and should enable its load with PGOOD. Until then only the standby pass device feeds VOUT. It delivers the currents of the first row above with VOUT low, and near its level only what the headroom leaves. A larger load holds VOUT below the PGOOD threshold, and the regulator then stays in standby, whatever STATE does, until the load falls. The largest resistive start-up load with which PGOOD still rises within 40 ms of the ramp is given below. These loads were swept on the power-up bench by `signoff sim` on the sources of commit 82605ea at each corner's own supply and temperature, schematic with the standby OTA and divider extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 36

   * - Corner
     - Largest load with PGOOD high at 40 ms
     - Next load run, PGOOD still low
     - VOUT at 40 ms with the largest load and STATE low
   * - ss_cold, 2.2 V, 0 C
     - 10 kohm (0.18 mA at 1.8 V)
     - 9.5 kohm (VOUT 1.714 V)
     - 1.731 V
   * - tt, 3.0 V, 27 C
     - 2.5 kohm (0.72 mA)
     - 2.0 kohm (VOUT 1.614 V)
     - 1.770 V
   * - ff_hot, 4.0 V, 70 C
     - 1.2 kohm (1.5 mA)
     - 1.0 kohm (VOUT 1.639 V)
     - 1.787 V

With STATE low such a load lies outside the standby range of 50 uA, so VOUT sits below its level until the load falls. With STATE high and a start-up load above 50 uA, VOUT may still lie short of its level when PGOOD rises at ss_cold, and the active loop then takes the rest at up to the limit current. Its supply current after the ramp rose to 4.3 mA with 25 kohm and to 16.5 mA with 18 kohm at ss_cold, against 0.48 mA with 36 kohm (50 uA). At tt the peak stayed at the standby pass device's current down to 4 kohm and rose to 20.9 mA with 3 kohm, and at ff_hot it stayed there down to 1.5 kohm, the heaviest load run there with STATE tied (power-up bench swept as above).

Current limit
-------------

A sense PMOS of W = 1.5 um beside the pass device's 1500 um, with the same gate, source and length, carries a thousandth of the pass current. A cascode in tnr_limit holds its drain at VOUT, so that the ratio holds where the pass device runs in triode at 2.2 V. The excess of the sense current over a copy from tnr_bias charges a hold capacitor, which sets the limit loop's dominant pole, and a native follower from that node lifts OAS, so that the limit acts through the follower while the active OTA rests at its low rail. The limit is cut in standby. The standby pass device bounds its own short current at the currents of the power-up table above, and no short in standby was run.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Case, limit bench unless named
     - tt
     - ss_cold
     - ff_hot
   * - Output current with VOUT 100 mV below its 10 mA level, at the corner's supply
     - 25.2 mA
     - 22.1 mA
     - 31.2 mA
   * - Supply current into a 0.5 ohm short, mean over its last 100 us
     - 25.9 mA
     - 22.5 mA
     - 31.9 mA
   * - Highest VOUT above 1.8 V after the short is removed at 10 mA
     - below 1.8 V
     - below 1.8 V
     - below 1.8 V
   * - Phase margin of the limit loop in the short (loop_limit bench)
     - 71.8 deg
     - 78.2 deg
     - 71.8 deg

The floor of the limit is taken at 3.0 V on ss, where it is 21.2 mA at 0 C and 24.8 mA at 70 C, because at 2.2 V the pass device itself runs out of drive a little above 10 mA. At 2.2 V and 70 C the limit moved the 10 mA regulation and handover rows by under 0.02 mV in the runs of the design notes (Effect of the current limit at 70 C and 2.2 V), made before the active path was drawn. The figures are from the CI run of commit 1149c41, seven drawn cells extracted and the bias, mode and status cells from their schematics.

PGOOD and READY
---------------

PGOOD is high while VOUT lies above its threshold, in either mode. A comparator in tnr_status compares the divider's tap, 19 units above FB in the fixed top leg, with VREF, so that the threshold is 320/339 of the trimmed level whatever the code. PGOOD rises after the comparator has stayed high for the timer's delay, and falls without delay. From VIN = 0 until then, PGOOD is pulled low from VIN-domain logic, and the comparator reads low until tnr_bias reports a running reference. READY is STATE and the released OAS preset of the active OTA, in the VOUT domain. It rises once tnr_bias reports the active tail current and the preset has released, and falls with STATE. A node may draw its full load from READY rising, and the 20 us wait after STATE rises remains the longest it must allow. Both outputs are push-pull from VOUT with no static current at either level.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Case, status and ready benches
     - tt
     - ss_cold
     - ff_hot
   * - PGOOD rising threshold, percent of the output level at code 16
     - 94.40
     - 94.38
     - 94.39
   * - PGOOD hysteresis at VOUT
     - 34.5 mV
     - 31.1 mV
     - 39.5 mV
   * - PGOOD delay after the comparator rises
     - 2.55 ms
     - 3.57 ms
     - 1.81 ms
   * - READY delay after STATE rises
     - 10.5 us
     - 12.8 us
     - 8.5 us
   * - READY delay at 70 C and 2.2 V
     - not run
     - 12.1 us
     - 9.6 us
   * - READY fall after STATE falls
     - 0.012 us
     - 0.014 us
     - 0.011 us
   * - Handover drop with 10 mA stepped on as READY rises
     - 22.2 mV
     - 23.7 mV
     - 23.8 mV

The figures are from the CI run of commit 1149c41, seven drawn cells extracted and the bias, mode and status cells from their schematics.

Trim procedure
--------------

The output is trimmed once, at 27 C and 3.0 V with a 5 uA load, by the procedure in tcl/trim.tcl (trim::search). It sets code 16 and reads the output, takes the step as 3.75 mV times the reading over 1.8 V, and predicts the code that brings the output nearest to 1.8 V. It then reads the predicted code and its neighbour on the side of the residual, keeps the closer of the two and verifies it.

After every code change the tester waits before it reads, because the output only sources current and a falling output is pulled down by the load and the divider alone. trim::settling_wait gives the wait for a change of N codes from two readings taken on the part with the load applied: the time constant, as the time that a one-code rise takes to cover 63 percent of its step, and the falling slew of a one-code fall. The wait is the change divided by the falling slew, plus the time constant times the logarithm of the lag behind the ramp over half a step where that lag exceeds half a step. For the largest change of 31 codes the wait is 104.7 ms to 105.5 ms over the three corners, from time constants of 47 us to 126 us and falling slews of 1.10 mV to 1.11 mV per ms at each corner's own supply and temperature. At the end of that wait both changes, 0 to 31 and 31 to 0, lie within 0.0005 mV of their settled outputs against half a step (trim_settling bench in the CI run of commit 1149c41, seven drawn cells extracted and the bias, mode and status cells from their schematics). A tester that waits for the change it makes, rather than for 31 codes, can take a shorter wait from the same procedure.

Layout
------

Seven leaf cells are drawn by short Magic scripts (layout/), and every row of the electrical characteristics simulates their extracted netlists with wire capacitance. The bias, mode and status cells are simulated from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Cell
     - Size
     - Picture
   * - tnr_standby_ota
     - 21.7 um by 87.5 um (1,897 um^2)
     - tnr_standby_ota_layout.png
   * - tnr_standby_pass
     - 10.6 um by 14.1 um (149 um^2)
     - tnr_standby_pass_layout.png
   * - tnr_divider
     - 156.5 um by 140.8 um (22,044 um^2)
     - tnr_divider_layout.png
   * - tnr_active_ota
     - 71.3 um by 63.6 um (4,539 um^2)
     - tnr_active_ota_layout.png
   * - tnr_follower
     - 25.0 um by 9.4 um (235 um^2)
     - tnr_follower_layout.png
   * - tnr_active_pass
     - 59.6 um by 54.6 um (3,254 um^2)
     - tnr_active_pass_layout.png
   * - tnr_limit
     - 50.1 um by 46.4 um (2,324 um^2)
     - tnr_limit_layout.png

.. image:: tnr_standby_ota_layout.png
   :alt: standby OTA layout

.. image:: tnr_standby_pass_layout.png
   :alt: standby pass device layout

.. image:: tnr_divider_layout.png
   :alt: divider layout

.. image:: tnr_active_ota_layout.png
   :alt: active OTA layout

.. image:: tnr_follower_layout.png
   :alt: follower layout

.. image:: tnr_active_pass_layout.png
   :alt: active pass device layout

.. image:: tnr_limit_layout.png
   :alt: current limit layout

The standby OTA's input pair is eight fingers in a common-centroid pattern (ABBA over BAAB) with a dummy at each row end, and each load is two devices in series between their own dummies. The divider's 320 bottom and 144 fixed top units are interdigitated 20 to 9 in five rows, the 31 trim units sit symmetrically about the array's centre, and every row ends in a shorted dummy. The active OTA's pair is eight fingers a side in two rows (ABBAABBA over BAABBAAB) between dummies, and its mirror is 16 equal units in two rows between dummies, 7 for the diode and 9 for the output. The active pass device is two halves of 15 fingers with the sense device in the gap between them, on the same gate line. The limit's sense mirror is one row of units with the output unit at the diode's centroid, and the follower's native device is ten fingers in a substrate ring of its own. Each device type sits in its own guard ring, and every port is labelled on metal in the top cell.

The pins of the nets between cells face the cells they join in the macro. The standby pass device has PGS on its south edge, to sit on the standby OTA's PGS pin. OAS leaves the active OTA on its east edge and enters the follower on its west edge and the limit on its south edge. PGA leaves the follower on its east edge and enters the active pass device on its west edge, where SNS leaves for the limit's east edge. VIN and VOUT leave both pass devices on their east edges, VIN on metal3 and VOUT on metal4.

Pass device wiring
~~~~~~~~~~~~~~~~~~

The kit's generator draws each source and drain strip of a finger as metal1 0.23 um wide, which carries 0.64 mA at 90 C, so in both pass devices metal3 straps cross the fingers and pick up every strip through via1 and via2. In the active pass device four straps of each terminal cross the fingers 12.5 um apart. The VIN straps run east into a metal3 spine, and the VOUT straps rise through via3 along their length to a metal4 sheet. Each layout script computes the current of every item below from the current that the device must carry, the 45 mA ceiling of the current limit for the active pass device and the 2.2 mA with which the standby pass device charges VOUT at ff_hot (into a shorted VOUT there it passes 2.18 mA, from a deck run by hand on the schematic). It prints the table when `make layout` runs and stops with an error where an item would carry more than the kit's figure at 90 C. The figures come from the DCCURRENTDENSITY entries of the kit's technology LEF for its high-density cell library, which give the average current at a junction temperature of 90 C. They allow 2.8 mA per um of metal1 and metal2, 6.8 mA per um of metal3 and metal4, and 0.36, 0.29, 0.48 and 0.48 mA per cut of mcon, via1, via2 and via3.

.. list-table:: Active pass device
   :header-rows: 1
   :widths: 40 16 15 15 14

   * - Item
     - Drawn
     - At 10 mA
     - At 45 mA
     - Allowed
   * - mcon on a strip fed by two fingers
     - 139 cuts
     - 0.667 mA
     - 3.000 mA
     - 50.04 mA
   * - metal1 strip segment, longest 9.38 um
     - 0.23 um
     - 0.125 mA
     - 0.562 mA
     - 0.644 mA
   * - via1 where a strip meets a strap
     - 4 cuts
     - 0.208 mA
     - 0.938 mA
     - 1.160 mA
   * - metal2 pad where a strip meets a strap
     - 0.46 um
     - 0.208 mA
     - 0.938 mA
     - 1.288 mA
   * - via2 where a strip meets a strap
     - 3 cuts
     - 0.208 mA
     - 0.938 mA
     - 1.440 mA
   * - metal3 strap, most loaded
     - 3.0 um
     - 3.125 mA
     - 14.06 mA
     - 20.40 mA
   * - via3 along a VOUT strap, most loaded
     - 742 cuts
     - 3.125 mA
     - 14.06 mA
     - 356.2 mA
   * - metal3 VIN spine
     - 7.0 um
     - 10.0 mA
     - 45.0 mA
     - 47.6 mA
   * - metal4 VOUT sheet
     - 41.5 um
     - 10.0 mA
     - 45.0 mA
     - 282.2 mA
   * - mcon, via1 and via2 of each terminal
     - 2224, 256 and 192 cuts
     - 10.0 mA
     - 45.0 mA
     - 800.6, 74.2 and 92.2 mA
   * - via3 of VOUT
     - 2968 cuts
     - 10.0 mA
     - 45.0 mA
     - 1425 mA

.. list-table:: Standby pass device
   :header-rows: 1
   :widths: 40 16 15 15 14

   * - Item
     - Drawn
     - At 50 uA
     - At 2.2 mA
     - Allowed
   * - mcon on the drain strip
     - 27 cuts
     - 0.050 mA
     - 2.200 mA
     - 9.72 mA
   * - metal1 strip segment, longest 5.0 um
     - 0.23 um
     - 0.013 mA
     - 0.550 mA
     - 0.644 mA
   * - via1 where a strip meets a strap
     - 5 cuts
     - 0.025 mA
     - 1.100 mA
     - 1.450 mA
   * - metal2 pad where a strip meets a strap
     - 0.46 um
     - 0.025 mA
     - 1.100 mA
     - 1.288 mA
   * - via2 where a strip meets a strap
     - 3 cuts
     - 0.025 mA
     - 1.100 mA
     - 1.440 mA
   * - metal3 VIN strap
     - 1.2 um
     - 0.050 mA
     - 2.200 mA
     - 8.16 mA
   * - metal3 VOUT strap
     - 1.2 um
     - 0.025 mA
     - 1.100 mA
     - 8.16 mA
   * - via3 along each VOUT strap
     - 14 cuts
     - 0.025 mA
     - 1.100 mA
     - 6.72 mA
   * - metal3 VIN spine
     - 1.5 um
     - 0.050 mA
     - 2.200 mA
     - 10.2 mA
   * - metal4 VOUT sheet
     - 7.2 um
     - 0.050 mA
     - 2.200 mA
     - 49.0 mA

The tables repeat what layout/tnr_active_pass.tcl and layout/tnr_standby_pass.tcl print when `make layout` draws the cells. The wiring between the pass devices and the macro's pins is drawn with the macro, which is not drawn yet.

Model
-----

model/tnr_standby.va is a Verilog-A model of the standby loop and the trim divider for DC trim and yield runs. The OTA is a transconductance with finite gain, an input offset, a balance level and soft output limits. The pass PMOS follows a forward and reverse interpolation from weak to strong inversion with channel-length modulation, and the divider is its segments, the closed switches in parallel with them and a ratio error on the fixed top. Each temperature dependence is a polynomial about 27 C. The model bench (benches/model.tcl) takes every parameter from block runs of the extracted OTA and divider and the pass device at the run's own corner, at 0 C, 27 C and 70 C, and the offset and ratio spreads from 30 mismatched copies of each. In the CI run of commit 1149c41 the model's trimmed output lies within 0.60 mV to 0.71 mV of the transistors' over the trim bench's verification points at the transistors' code, and the model and the transistors both picked code 16 at every corner. The block runs gave a standby OTA gain of 57.7 dB to 57.9 dB, an input offset spread of 1.17 mV at one sigma and a divider ratio spread of 267 ppm at one sigma. Of the 1,000 trimmed model samples at each corner, every one lies within 10 mV, and the largest trimmed error is 2.75 mV.

Not verified
------------

The following were not run or not checked, and no figure above covers them.

- Layout of tnr_bias, tnr_mode and tnr_status, and of the macro's top level with the wires between its cells. The three schematics carry estimated wire loads only, the drawn cells are joined by the hand-written macro netlist with no wire between them, and signoff/pending lists both.
- The process corners sf and fs, and mixed resistor and capacitor corners. The three corners tie the resistor and capacitor corners to the process corner.
- Mismatch at the slow and fast corners for the rows that sample it at typical only (handover_trimmed and the trimmed wake rows). The trim and active-level rows sample 30 at every corner.
- Noise in transient. ngspice devices are silent in transient, so the output noise above is an estimate from .noise at the operating point.
- The model's dynamics. The model is written and compared for DC only, and the settling wait is checked on the transistors.
- The reference VREF itself, which the benches supply from an ideal source through 10 kohm, and a supply-compensated reference, which is left for later.
- ESD, latch-up, ageing and the package.
- How the time that the latch's VIN detector takes to clear the latch depends on the depth and length of a drop-out of VIN. A drop-out of 100 us to 0.5 V or 1.2 V in active mode leaves the latch set.
- A short of VOUT in standby, and a short at power-up before PGOOD rises.
- PGOOD and READY into loads other than the 1 pF of a CMOS input.

The design has no clocked logic. Mode control is 5 V transistor logic inside tnr_mode and is simulated in every bench, so no Icarus reset test or OpenROAD flow applies.
