Design notes
============

Each entry is a failure met while designing, with its cause and its fix. A figure comes from the schematic netlists unless its note names an extracted layout. A figure given with a bench name comes from `signoff sim` of that bench or from the CI run that a note names, and the others come from block decks run by hand outside the project, which are not kept.

Standby load regulation at ss_cold
----------------------------------

With a standby pass device of W = 10 um, the output fell 3.4 mV from 0.1 uA to 50 uA at ss_cold, against the 3.0 mV load regulation budget. At 50 uA and 2.2 V the OTA had to pull PGS down to 0.60 V, only 0.22 V above the tail node, so the output-side input device left saturation and the loop gain at 1 Hz fell to 47 dB. The pass device was widened to two fingers of 10 um, which lifts PGS to 0.77 V and brings the fall to 1.9 mV.

Weak pull-up outside the model bins
-----------------------------------

The mode control's pull-up was first one PMOS of L = 60 um, and ngspice stopped with "could not find a valid modelname", because the kit bins g5v0d10v5 devices only up to L = 20 um. The pull-up is now three devices of L = 20 um in series, which draw 0.9 uA at tt and 3.0 V and 1.7 uA at ff and 4.0 V in active mode.

Beta-multiplier current tracked the supply
------------------------------------------

The first tnr_bias rose about 14 percent from 2.2 V to 4.0 V, with the PMOS mirror at L = 8 um and at L = 20 um alike, because the kit's weak-inversion output conductance does not fall with length. A cascode on the output side of the mirror holds its drain 0.17 V below VIN, and the rise is now about 2 percent at every corner. A cascode of L = 2 um added body current at high drain voltage, 18 percent at 4.0 V and ff_hot, so it was lengthened to 4 um.

Start-up held off by a fast ramp
--------------------------------

A 10 us supply ramp coupled the start-up sense node up to 62 percent of VIN through the injector gate and the sense device's drain, so the injector was nearly off and the reference took 249 us to settle at ss_cold. An L = 1 um injector and a 53 fF MIM capacitor on the sense node bring this to 65 us. A single L = 20 um current limiter let the injector overshoot 40 times while the mirror gate lagged the ramp, and four such devices in series now limit it.

Trim segment wired in parallel
------------------------------

The first 16-unit trim segment had a plain VOUT label on its top pin, so all 16 units hung from VOUT in parallel. A chain-length check of the netlist found it, and the label now names the segment's inner nodes.

FB pole from the resistor bodies
--------------------------------

Without a feed-forward capacitor, FB falls 3 dB at 140 kHz, because the body capacitance of the divider's own units loads it. A 1.17 pF MIM capacitor across the top leg keeps FB within 1.9 dB and 4.7 degrees of its DC ratio up to 10 MHz.

OAS pole on the active crossover
--------------------------------

The first active chain, with a follower of W = 100 um and loads of W = 25 um and L = 2 um, crossed over at 204 kHz with its OAS pole at 210 kHz, because the follower gate added about 50 fF and the OTA gain was 49 dB. A follower of W = 50 um, inputs of L = 1 um and loads of L = 1.8 um put the OAS pole above 4.2 times the crossover.

Model bin edge at L = 2 um
--------------------------

The pfet_g5v0d10v5 bins for 1 um to 2 um and 2 um to 4 um differ in impact ionisation, so an active load of L = 2 um gave 43.5 dB when typed and 41.6 dB from an expression. The loads are L = 1.8 um, away from the edge.

Drain resistance of a multi-finger device
-----------------------------------------

The kit does not divide nrd and nrs by the finger count, and its drain sheet resistance is 1700 ohm per square. A wrong nrd on the wide pass device cost 2.4 percent of its current, so nrd and nrs are 0.29 um over the total width.

Overshoot when the active loop wakes
------------------------------------

The handover bench showed VOUT rising 13 mV within 1 us of STATE going high, above the active level. In standby the active OTA's mirror node floats near VIN, so when the tail turned on, the mirror output device was still off and the output-side input device pulled OAS down to 0.84 V and PGA to 0.57 V. The OAS preset is now released about 1 us after ACT rises, through a two-device transmission resistor and a 0.45 pF MIM capacitor inside tnr_active_ota, so the mirror settles while OAS is still held. The rise above the standby level fell from 13 mV to 8.6 mV, of which about 3 mV lies above the active level (handover bench at tt).

Power-up slower than the cycle bench allowed
--------------------------------------------

The first cycle bench expected regulation 6 ms after the supply ramp and saw 1.04 V to 1.45 V. The standby pass device limits the power-up current to about 1 mA, so charging 4.7 uF to 1.8 V takes about 9 ms. The bench now waits 12 ms before its first window. The limit is kept, since it also bounds the inrush drawn from the storage capacitor.

Active OTA offset above its budget
----------------------------------

A 30-sample mismatch run of the active OTA gave 2.9 mV of input-referred offset sigma against about 1.9 mV. The kit's threshold mismatch is per device, so a pair is 1.4 times worse, and the small saturation voltage that light load needs puts the load's gm at about 0.8 of the input pair's. Inputs of 80 um^2 and loads of 100 um^2 pulled the OAS pole down to 2.3 times the crossover. The level difference between the loops is therefore about 15.5 mV at 3 sigma against the 12 mV budget. The handover over 30 trimmed samples still fell at most 16.6 mV against 50 mV (handover_trimmed at tt, schematic). The 12 mV budget no longer applies, because the active level is now set below the standby level on purpose and judged against a window (see Active level above the standby level).

Capacitor current not saved
---------------------------

The first regulation bench measured the output capacitor's current as i(cout), which ngspice does not save for a capacitor, so every measure failed with "no such vector". A voltage across the 0.1 ohm ESR would sit below the solver's voltage tolerance at 8 nA, so each bench now returns the capacitor through a 0 V source (vsense) and measures its branch current.

Divider row with no supply
--------------------------

The first CI run stopped with an error on divider_step_error, because its bench never uses the corner's vdd. The divider hangs from VOUT, which its bench holds at 1.8 V, so no VIN reaches it. The row now says so in its reason, and the bench still runs at every corner's process and temperature.

Bias gate kicked by the switched outputs
----------------------------------------

The active OTA tail, follower sink and bleed mirrors (W = 166, 240 and 320 at L = 4) hung on VN, the master diode gate, behind series enables in their users. When an enable opened or closed, the drain of the large device moved between ground and its operating point, and its gate charge moved into VN. At code 16 and 0.1 uA, VN rose 126 mV when STATE rose and fell 113 mV when it fell. The reference voltage dipped to 38 percent after STATE fell, and the standby OTA tail stayed more than 10 percent from its current for 78 us (bias_kick at tt, schematic), just when the standby loop must pull VOUT up again. The large mirrors now have a gate line of their own, VA, set by a diode that a copy of the core current feeds in active mode only. A small copy of M1 with its enable in its source feeds a self-cascoded PMOS mirror of ratio 10, so VN carries only the core, the standby tail and that copy. After either edge the reference was then back within 10 percent in 0.5 us, and the standby tail in 1.0 us, at every corner, before the new mode control was added (see Mode sinks kicking the bias master). The copy draws about 1 uA in active mode and nothing in standby. The active tail and follower sink reach 90 percent of their currents 6.6 us to 9.5 us after STATE rises, the longest at ss_cold. With the output gates off VN, the reference also starts faster on a 10 us ramp, in 10 us instead of 65 us at ss_cold (startup, schematic).

Copy of the core current tracked the supply
-------------------------------------------

The first copy for the active gate line was a plain PMOS mirror, and the active outputs then rose 11.5 percent from 2.2 V to 4.0 V at tt instead of about 2 percent. A cascode biased from a second stacked diode starved at 2.2 V, where two PMOS source-gate drops left the copy in triode and the active tail fell to 0.12 uA at ss_cold. The mirror is now self-cascoded on both sides, with each cascode at a twentieth of its mirror device's density, so the diode side and the output side sit at equal drain voltages. The rise is now 5.9 percent, from the copy's NMOS, whose drain follows VIN. These figures come from block decks run by hand.

Unequal widths in the gate-line mirror
--------------------------------------

A PMOS ratio written as W = 4 against W = 40 gave 8 times the current instead of 10, and the active outputs came out 23 percent low at tt. The output side is now ten instances of the diode-side device, and the VA diode is narrowed to W = 38 so that the outputs keep the currents they had when mirrored from VN. They now sit 5 to 9 percent below those currents at ss_cold and 3 to 6 percent above at ff_hot, because the copy's drain follows VIN.

Faster wake against a larger kick
---------------------------------

Doubling the copy of M1 brought the active tail to 90 percent 1.5 us sooner at tt, but its switched leg then pulled the reference down to 47 percent for 1.1 us when STATE rose, against 65 percent for 0.4 us with the smaller copy. The smaller copy is kept, since the wake already fits inside the 20 us that the node waits before it loads the output.

Mode threshold as a regulation point
------------------------------------

With STATE tied to VOUT through 1 kohm and VIN ramped from 0 V in 100 us, VOUT parked at 0.856 V at tt and 0.812 V at ff_hot, drawing 105 uA and 241 uA. The single NMOS input of tnr_mode against a weak pull-up had no hysteresis, so its threshold became a regulation point with ACT and ACTB mid-rail, and both pass-gate pull-ups and the active preset were partly on. tnr_mode now compares the current of a long, narrow input device against sinks copied from the bias master, with a larger sink switched in while in standby, so the input snaps with 352 mV to 465 mV of hysteresis (mode bench in the CI run of commit 906e193, extracted standby OTA and divider). A first cut drove that switch from ACTB and still parked VOUT at 1.073 V at ff_hot, because ACTB had to fall about 0.7 V before the switch let go, which already turned the standby pass gate's pull-up partly on. A separate low-threshold inverter now drives the switch, and the ACTB driver has a high threshold, so X snaps before ACT or ACTB move. A copy of the bias master pulls STATE down with 14 nA to 34 nA, so a floating STATE reads low.

Inrush when the regulator wakes itself
--------------------------------------

With STATE tied to VOUT, the active loop wakes with VOUT near the rising threshold of STATE and turns the wide pass device fully on to charge 4.7 uF. The peak supply current is 31 mA at ss_cold and 136 mA at ff_hot (powerup in the CI run of commit 906e193, extracted standby OTA and divider). It was first given in the datasheet as the inrush that such a node draws from its storage capacitor. The power-on latch of tnr_mode now keeps the active loop off until PGOOD first rises, so the standby pass device alone charges the output, and the peak after the ramp is 0.48 mA at ss_cold, 1.20 mA at tt and 2.18 mA at ff_hot against the project's 5 mA (powerup, signoff sim at each corner on the circuit of commit 5521cfa, schematic with the standby OTA and divider extracted).

Mode sinks kicking the bias master
----------------------------------

Once the large mirrors had left VN, the switched sinks of the new mode control were the largest devices still switching on it. The sink of W = 4 and L = 4 that sets the rising threshold moved VN 21 mV when STATE rose, and the reference stayed more than 10 percent from its current for 26 us at tt (bias_kick, schematic). The sinks were shrunk to W = 3 and L = 1 and smaller, and VN now carries a 2 pF MIM capacitor, so the reference stays within 5 percent after either edge (bias_kick in the CI run of commit 906e193, extracted standby OTA and divider). The sink that pulls X down in active mode carried only 5 nA, so at ss_cold ACTB rose about 20 us after STATE fell and the standby tail started late. That sink is now about 20 nA, and the tail is back within 10 percent 2.2 us to 5.4 us after STATE falls (the same run).

Active level above the standby level
------------------------------------

At code 16 the active level at 0.1 uA sat 4.9 mV to 8.3 mV above the standby level over the corners and supplies, and a wake lifted VOUT by that much. The active OTA runs its output 0.22 V to 0.64 V below VIN at light load, where the mirror output device is near triode and passes less than its diode. The mirror output device is now 36/28 of the diode, which gives a designed offset of about -9 mV at FB. The active level at 0.1 uA then sits 8.3 mV to 14.3 mV below the standby level over the corners and supplies (block deck at code 16, schematic), and the trim bench's active level over 30 trimmed samples at tt lies 4.0 mV to 20.3 mV below the trimmed standby level (trim, extracted standby OTA and divider, other cells from their schematics).

Preset released before the active tail flowed
---------------------------------------------

With the active bias on its own gate line, the active tail reaches its current 6.6 us to 9.5 us after STATE rises, but the OAS preset still let go after about 1 us. In one sample at tt the tail current then arrived with OAS free and the mirror diode still at VIN, so OAS fell to 1.3 V and VOUT rose 2.8 mV (wake_trimmed, schematic). A first fix released the preset from a copy of the mirror diode, but that copy carries no current while FB lies far below VREF, so in active mode with VOUT low the preset never let go and the operating point at 10 mA had VOUT near 0 V (regulation at ss_cold, 70 C and 2.2 V, error 3236 mV). The bias cell now gives a READY signal once the active gate line carries three quarters of its current, and the preset lets go about 1 us after READY. The release comes 8.8 us to 13 us after STATE rises, and the wake lifts VOUT by at most 0.021 mV over 30 trimmed samples at tt (wake_trimmed, extracted standby OTA and divider, other cells from their schematics). READY first rose when the copy on the active gate line passed 47 nA of its 62 nA, and in 3 of 30 samples at tt the mismatch of the copies kept it below, so the preset never let go and the active level read -1802 mV (trim, schematic). The copy now carries 125 nA against the same 47 nA.

Standby OTA offset above its budget
-----------------------------------

The first drawn standby OTA, with an input pair of W = 25 and L = 2 and single loads of W = 2.5 and L = 20, had an input-referred offset of -6.37 mV at 3 sigma of 30 samples on the extracted layout and -7.40 mV on the schematic at tt, against the 5.7 mV that the architecture's 8.5 mV of output offset allows (standby_ota_offset). The loads sat at only about 0.16 V of overdrive, so their gm was 0.59 of the input device's and their mismatch added about 1.4 mV to the pair's 1.6 mV, and the models stop at L = 20 um. The pair is now W = 50 and each load is two L = 20 devices in series, which gave -2.95 mV to +4.24 mV at 3 sigma on the layout at tt with the tail at 100 nA. With the tail at 300 nA (see below) the offset bench feeds the same current, and the figure is -2.57 mV to +4.07 mV (standby_ota_offset, extracted layout).

Standby phase margin with the series loads
------------------------------------------

The series loads raised the OTA's output resistance, which raised the loop crossover at 50 uA from 2.5 kHz to 3.1 kHz and brought the PGS pole down to about the crossover. The phase margin at ff_hot and 50 uA fell from 67.3 degrees to 46.5 degrees on the schematic, and to 40.2 degrees with the drawn OTA, whose PGS wiring adds 25.6 fF (loop_standby). The standby tail is now 300 nA instead of 100 nA, which moves the PGS pole up with the current while the OTA's gain stays about the same. The margin with the drawn OTA is now 53.0 degrees at ff_hot and 50 uA, and standby Iq at tt and 4.0 V rose from 0.40 uA to 0.62 uA against 0.8 uA (loop_standby and iq_standby, extracted standby OTA and divider).

Start-up bench window for the standby tail
------------------------------------------

With the standby tail at 300 nA, the start-up benches reported a reference that never started, because their sanity window for the settled standby tail current stopped at 300 nA. The window is now 100 nA to 1 uA.

Via enclosures in the drawn OTA
-------------------------------

The first drawing of the standby OTA had 227 DRC errors in Magic's full rules, all via enclosures, because Magic's via1 and via2 boxes leave less metal than the rules ask on one side. Each via is now drawn with metal pads widened sideways, by 0.06 um on both metals for via1 and by 0.09 um on metal2 with 0.05 um of metal3 all round for via2.

Offset bench servo that ran away
--------------------------------

The first offset bench set FB to VREF plus 1000 times the error of PGS from its target, and at ff_hot sample 5 the operating point settled with PGS 0.12 V below VIN and FB about 984 V below VREF. The bench's own check caught it as a failed run. The servo is now bounded to 50 mV around VREF through a tanh, and every sample reaches its operating point.

Metal2 spacing near the lowest trim switch
------------------------------------------

The first divider layout had seven metal2 spacing errors in Magic and two in KLayout, where the VOUT tie of the switch well ran 0.1 um from the drain bar of bit 4. The tie now runs just inside the top of the well, clear of every bar.

Transients slowed by the extracted divider
------------------------------------------

With the drawn divider in place, the wake bench took 236 s at tt instead of 45 s on the schematic. The extraction adds about 2000 coupling capacitors between the 500 nodes of the resistor array, so each solver iteration costs about five times as much, while the number of time points stayed the same, most of them set by the largest step of 5 us. The wake benches now set their largest step to 20 us, still far below the standby loop's fastest period, which brings a run of the 240 ms wake transient to about 70 s.

Active point stopped at a transient operating point
---------------------------------------------------

In one CI run, sample 20 at ff_hot gave an active level of -406 mV on the trim bench. Its operating point in active mode had not converged within ngspice's default 100 iterations, so ngspice fell back to a transient operating point, which stopped with OAS near 0.2 V and the output capacitor still charging at 1.39 V. The bench only noted the fallback. The trim deck now allows 1000 iterations, which gives 1.781 V for that sample, and a point that still falls back to a transient fails its run.

Model operating point above the supply
--------------------------------------

The first Verilog-A model multiplied the pass current by one plus lambda times the signed source-drain voltage. At 4.0 V and at the trim point the model bench's operating point settled with VOUT at 12.7 V, where the drain voltage of minus 1/lambda cancels the pass current, and the model picked code 0 (model bench at tt, extracted core). The modulation now uses the magnitude of the drain voltage, as a law that is symmetric in source and drain must, and the model's trimmed outputs lie within 0.60 mV to 0.71 mV of the transistors' over the three corners (model bench in the CI run of commit e71479f, extracted standby OTA and divider).

Model block runs slowed by gmin stepping
----------------------------------------

The first OTA block deck swept the feedback input in 0.2 mV steps with a DC sweep, and every point of the sweep fell back to gmin stepping, so the deck took 4.5 minutes at tt (model bench, extracted standby OTA). The input that nulls the output current is now found from three operating points in one session (two 1 mV apart and one at the interpolated null), because the current is close to linear there. The OTA runs now take about 2 s for every temperature and supply together.

Yield run stalled by its own commands
-------------------------------------

The first 1,000-sample yield wrote about 5,000 alter commands at once into the ngspice session. ngspice echoes each command, so its output filled the pipe while the bench was still writing, and both processes waited. Commands now go in chunks of 200, each answered before the next, only the trim bits that change are altered, and each response is parsed once. The yield then took under a minute at each corner. Its offsets and ratio errors are drawn from one stream of Tcl's generator, since streams from seeds 1 and 2 of its linear congruential generator are multiples of each other.

Model decks fed without impedance
---------------------------------

The first model block decks and the yield deck drove the supply, the trim pins, FB and VOUT straight from sources, and the yield deck fed all 1,000 samples from one ideal supply and reference. Every pin is now fed as in the other benches (0.2 ohm on the supply, 10 kohm on VREF, FB and the pass gate, 1 kohm on each trim pin, 10 ohm to the divider, whose own VOUT is probed), and each yield sample has its own impedances. Only the sources whose current is the measurement (PGS of the OTA and the pass device's drain) still hold their node. The figures did not move (model_agreement 0.6412 mV at tt before and after), and the yield run takes about 1.5 minutes at tt instead of under one (model bench at tt, extracted standby OTA and divider).

Loop break that loaded the divider
----------------------------------

The loop benches broke the loop with 1e6 H, whose impedance at 10 Hz is about 63 Mohm, not far above the 2 Mohm of the FB node. Below about 10 Hz the break loaded the divider, and the standby loop gain at 0.01 Hz and 0.1 uA read 46.5 dB instead of 79.7 dB with 1e12 H (loop_standby at tt run by hand, extracted standby OTA and divider). The phase margin moved by only 0.17 degrees. The break is now 1e12 H, and the standby margin at ff_hot and 50 uA stays at 53.0 degrees (loop_standby at ff_hot, extracted standby OTA and divider).

Curve sweeps of the whole circuit
---------------------------------

A DC sweep of the whole regulator, or an operating point after an alter, fell into dynamic gmin stepping at almost every point and took about 5 s each (tt, extracted standby OTA and divider), even with 1000 iterations allowed. The load, line and trim curves are therefore transient staircases (benches/staircase.control) that hold each level until the output moves by less than 10 uV between the last two quarters of its step, which the deck checks.

Load mode pasted into a source expression
-----------------------------------------

The first load curve deck wrote the load as {1 - active}*v(x) in a B-source. ngspice pastes a parameter into such an expression without parentheses, so it read 1 - 0*v(x), and VOUT went to -43 V. The mode is now a parameter of its own (standby = 1 - active) that the expression multiplies.

PGOOD timer threshold that followed VIN
---------------------------------------

The first PGOOD timer charged its capacitor into the input of a logic inverter, whose threshold is a fraction of VIN, so the delay after the comparator grew with the supply. The capacitor now charges through a device whose gate sits at VREF, which passes the charge until the timer node nears VREF less its gate-source voltage and then lets the output rise. The threshold no longer follows VIN, and the delay is 1.81 ms to 3.57 ms over the three corners against at least 1.4 ms (status, signoff sim at each corner, schematic with the standby OTA and divider extracted).

PGOOD hysteresis device
-----------------------

The first hysteresis device of the PGOOD comparator was a switched copy of the TAP-side input device, which doubled that side while the comparator was high and gave more hysteresis than a 20 mV row needs. It was narrowed to W = 2.2 um beside the input's 4 um, and the hysteresis is now 31 mV to 39 mV at VOUT over the three corners (status, signoff sim, schematic with the standby OTA and divider extracted).

Latch operating point between its states
----------------------------------------

The power-on latch in tnr_mode has no static current, and with its two inverters sized 2 to 1 an operating point with SET low settled between the states at ss_cold, which left ACTB part way between the rails. The inverter that pulls Q up and the one that pulls QB down are now far weaker than the other two (L = 8 um against L = 0.5 um), so a power-up and an operating point with SET low both settle with the latch cleared.

Two operating points at full load
---------------------------------

With the latch in place the limit and brown-out benches, which start in active mode at 10 mA, stopped at an operating point with the latch cleared, ACT at 7 nV and VOUT held low by the load, and the 10 mA point of the regulation bench found VOUT at -1.41 V (signoff sim at tt on commit 5521cfa). Both states are DC solutions there, because the standby pass device cannot hold 10 mA, so PGOOD never rises to set the latch. A .nodeset on the latch's nodes did not move op out of the cleared state. These benches now give the latch's QB node an initial condition of 0 V, which the transient's own operating point holds and releases at time 0, and the limit and brown-out benches check the reference and ACT at that point. A real part reaches this state only through PGOOD, which the power-up and hot-plug benches run.

Active operating point at ff_hot
--------------------------------

After the join, the handover bench after a long idle period failed its settling check at ff_hot with 14.4 mA in the output capacitor, and iq_active with 80 nA. Their operating point in active mode at no load had not converged within ngspice's default 100 iterations, gmin and source stepping failed too, and ngspice fell back to a transient operating point that stopped with VOUT at 1.44 V and PGA 2 V below VIN. Every bench of the regulator now allows 1000 iterations, as the trim bench already did, and both rows are met (handover_after_idle 23.8 mV, active_iq 26.6 uA at ff_hot, signoff sim).

Comparison written as a redirection
-----------------------------------

The first status dip and power-up decks computed the PGOOD level below 1.6 V with ``<`` in a let, which the control language took as a redirection of the output into a file, so the vector was never made. The decks compare with ``lt``.

Effect of the current limit at 70 C and 2.2 V
---------------------------------------------

At 2.2 V the pass device runs out of drive a little above 10 mA, so the limit must leave the 10 mA rows where they were. With the macro's limit removed and the sense drain tied to VOUT, and with it in place, the rows at 70 C and 2.2 V read as below (regulation and handover, signoff sim on the circuit of commit 45ab145, schematic with the standby OTA and divider extracted). The limit moves each by under 0.02 mV.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Without the limit
     - With the limit
   * - regulation_hot_low
     - ss_cold
     - 30.006 mV
     - 30.025 mV
   * - regulation_hot_low
     - ff_hot
     - 28.645 mV
     - 28.661 mV
   * - handover_hot_low
     - ss_cold
     - 32.911 mV
     - 32.929 mV
   * - handover_hot_low
     - ff_hot
     - 31.436 mV
     - 31.450 mV


Limit read with the capacitor's share
-------------------------------------

The first limit bench read the limit as the load setting at the point where VOUT has fallen 100 mV. By then VOUT falls at about 1 V per ms, and the 4.7 uF output capacitor gives 1 mA to 3 mA of the load, so the reading overstated the regulator's own output current by that much. The bench now adds the capacitor's current, measured in its ground return, to the load at that point. The ceiling at ff_hot fell from 34.2 mA to 31.3 mA and the floor at 3.0 V and 0 C on ss from 24.6 mA to 21.5 mA, both still inside their rows (limit, signoff sim at each corner, schematic with the standby OTA and divider extracted).

Trim bench active points with the latch
---------------------------------------

The CI run of commit 023bf85 measured no value for 21 of the 90 trim runs. At the active point (3.0 V, 27 C, 0.1 uA) the operating point ran gmin and source stepping out and ended in a transient operating point, which the bench refuses, with VOUT at 1.26 V to 1.44 V and OAS near ground. Holding the latch set with 1 ohm from VIN to SET at the active points, as the noise bench does, left two of 30 runs at ss_cold failing, and a nodeset on VOUT alone or with the pass gate still left one. The trim deck now starts every point from the regulating state of the active points (VOUT, the pass gate, OAS, ACT and ACTB), and all 90 runs converge. The standby figures did not move (trimmed error 3.0869 mV at tt sample 22 before and after, trim bench by signoff sim at each corner, schematic with the standby OTA and divider extracted).

CI time with the new cells
--------------------------

The same CI run took 2010 s, over its 30 minutes, after the latch, the limit and the status cell had joined the macro and brought the hot-plug, limit, status and brown-out benches. This ngspice solves with Sparse 1.3 unless told otherwise. With KLU the power-up bench at tt with STATE tied took 56 s instead of 120 s, with every figure equal to the printed digits (run by hand on the deck that signoff wrote). KLU for every bench took CI to 1006 s on commit f248b30, but there the active loop bench at ss_cold and 10 uA and the status dip bench at tt fell back to a transient operating point, which found no crossover in the one and left the reference dead in the other, while Sparse converges both. Only the decks that run longest and start from a point that KLU solves now ask for it, which are the trim deck with the benches built on it, the power-up bench and the hot-plug bench. Summed over their runs in CI, with eight runs sharing the cores each time, the trim bench took 1682 s against 4209 s, the power-up bench 727 s against 1648 s and the hot-plug bench 277 s against 657 s (CI runs of a255ce4 and 023bf85, where 21 trim runs of the second stopped early at their failed active point). The noise deck of the curves keeps Sparse, because KLU breaks the noise analysis.

Pass array far from its taps
----------------------------

The first drawn active pass device failed Magic's latch-up rule LU.3, because the middle fingers of each half of the array lay more than 15 um from the nwell tap ring around it. An n-tap strip now runs up the gap between the two halves from the south side of the ring and ends below the sense device, which sits in the same gap (signoff run of tnr_active_pass).

MIM plate reached past its spacing
----------------------------------

The first drawn limit failed Magic's rule capm.11, which keeps unrelated metal3 1.34 um from a MIM capacitor, because the via3 pad that brings ILP to the hold capacitor's top plate sat 0.94 um from it. The via now sits lower and reaches the top plate through a 2.6 um metal4 strap (signoff run of tnr_limit).

Small via2 cuts in the follower
-------------------------------

The first drawn follower failed Magic's DRC on its via2 cuts, drawn 0.26 um wide as the scripts draw via1, against a 0.4 um minimum for via2. They are now drawn at the default via2 size (signoff run of tnr_follower).

Active OTA offset on the drawn cell
-----------------------------------

The first drawing of the active OTA kept the schematic's sizes, a pair of 50 um by 1 um a side and loads of 28 um and 36 um by 1.8 um in unit fingers, and missed its own offset row. On the extracted layout 3 sigma of 30 samples spanned -13.89 mV to -1.59 mV (sigma 2.05 mV) against -14.42 mV to -3.02 mV (signoff run of tnr_active_ota). The loads' share of the offset falls only with their length, and longer loads raise the OTA's gain and with it the active loop's crossover. The pair is now 8 fingers of 12.5 um by 0.9 um a side, whose shorter length takes back most of the gain, and the loads are 7 and 9 units of 8 um by 5.4 um. The extracted cell then gives -12.09 mV to -5.98 mV (sigma 1.02 mV) about a designed -9.18 mV, and the active loop keeps 79 deg to 91 deg at 10 mA (loop_active by signoff sim, extracted cell). A pair twice as wide met the row too, but lifted VOUT by up to 10.3 mV at the wake against 3 mV, and wake runs of schematic variants showed that the pair's width, not the loads' area, sets that rise, so the pair stays at 100 um a side. Every size tried, with its runs, is in doc/active_ota_offset_attempts.rst.

Planted faults behind a drawn cell
----------------------------------

Once the active pass device was drawn, the regulator simulated its extracted layout, and the two planted faults that patch its schematic (the pull-up returned to VOUT and the sense device ten times too wide) no longer reached any row. Both patches now change the layout script as well, so that the faulty cell is drawn, extracted and matched as a whole. In a copy with the pull-up fault the leakage bench read 3.999e7 nA at ff_hot, and with the wide sense device the handover bench read 170.8 mV at ss_cold (signoff sim of each bench on the faulty copy, extracted cells).

Load curve started with the latch cleared
-----------------------------------------

With the active path drawn, the load curve's active staircase at ss_cold started from the operating point with the latch cleared and VOUT near 0 V, so the bench found the active regulator off and refused the run. The line curve had met the same second solution before. The load curve now also holds the latch set by an initial condition released at time 0, and its active staircase at ss_cold gives 1.03 mV/mA (curve_load by signoff sim of benches/curves.toml, drawn cells extracted).

Active loop point at ss_cold with the drawn cells
-------------------------------------------------

With every cell of the active path drawn, the active loop bench's operating point at ss_cold and 10 uA failed gmin and source stepping, and ngspice's transient fallback left a state in which the loop gain never crossed 0 dB, so the row had no value (loop_active by signoff sim, drawn cells extracted). A nodeset of VOUT at 1.8 V now starts the operating point near regulation. The point at ss_cold and 10 uA still ends in the transient fallback, but in the regulating state, and gives 89.97 deg, while the other five points converge without it.

Crossing configuration behind the model
---------------------------------------

The crossing table refused to run after the active path was drawn, because the simulator section of benches/crossings.toml no longer equalled that of signoff/regulator.toml. The regulator's configuration had gained the compiled Verilog-A model with the model bench, after the crossings were last recorded, and the crossing configuration had not. It now loads the same model, which no crossing bench places, and its table is made again on the drawn cells.

Power-up peak at two corner crossings
-------------------------------------

The crossing runs now also judge the power-up bench's supply peak after the ramp, with STATE tied to VOUT. It stays at 0.49 mA at slow_cold and 2.2 mA at fast_high_passives, but reaches 13.8 mA at fast_hot_low (ff, 70 C, 2.2 V, low passives) and 14.3 mA at slow_low_passives (ss, 0 C, 2.2 V, low passives), against 5 mA (make crossings on the circuits and benches of commit 4d5aeb6 with the crossing configuration that doc/crossings.rst describes, drawn cells extracted). The peak falls about 22 ms after VIN starts, when the latch sets and the active loop takes over. The schematic gives the same 13.8 mA at fast_hot_low (signoff sim of the crossing configuration with --schematic), so drawing the cells did not bring it. Both crossings pair 2.2 V with low passives, which the locked corners never do, and the cause has not been traced. The figure stands open in signoff/pending.

Loop margins and rows with the active path drawn
------------------------------------------------

The three loops were run again with the seven drawn cells extracted. The schematic figures come from signoff sim of the three loop benches on commit cdf3b4f, where only the standby OTA and the divider were drawn, and the drawn figures from the CI run of commit 4d5aeb6.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Phase margin, schematic against drawn
     - tt
     - ss_cold
     - ff_hot
   * - Active loop at 10 uA
     - 90.2 against 89.9 deg
     - 90.2 against 90.0 deg
     - 90.1 against 90.0 deg
   * - Active loop at 10 mA
     - 96.7 against 79.4 deg
     - 96.8 against 90.8 deg
     - 96.7 against 79.2 deg
   * - Standby loop at 0.1 uA
     - 89.0 against 89.0 deg
     - 89.4 against 89.4 deg
     - 89.2 against 89.2 deg
   * - Standby loop at 50 uA
     - 57.0 against 56.6 deg
     - 81.7 against 81.5 deg
     - 53.0 against 52.7 deg
   * - Limit loop in a 0.5 ohm short
     - 73.7 against 71.8 deg
     - 82.3 against 78.2 deg
     - 71.8 against 71.8 deg

The active loop at 10 mA loses most. About 6 deg at tt and ff_hot comes with the resized active OTA on its schematic in finger form (90.4, 96.8 and 91.1 deg), whose gain rose from 42.1 dB to 43.8 dB, and about 11 deg more at tt and ff_hot with the OTA's extraction (doc/active_ota_offset_attempts.rst). The standby loop's margin at ff_hot and 50 uA falls by only 0.4 deg, and the drawn standby pass device puts about 5 fF on PGS, as its schematic's estimate did. None of these includes the wires between the cells, which come with the macro.

Against the schematic rows of the CI run of commit b60c44b, seven rows moved by more than a tenth of their margin, all still met.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Schematic
     - Drawn
     - Limit
   * - active_phase_margin, worst
     - 90.1 deg
     - 79.2 deg
     - at least 50 deg
   * - standby_psrr at tt
     - 63.7 dB
     - 58.4 dB
     - at least 40 dB
   * - handover_trimmed, worst of 30 samples
     - 30.8 mV
     - 28.8 mV
     - at most 50 mV
   * - active_level_window, lowest of 30 samples
     - -21.6 mV
     - -21.1 mV
     - -25 mV to 0 mV
   * - standby_after_short_active, worst
     - 3.65 mV
     - 2.08 mV
     - at most 10 mV
   * - wake_rise_trimmed, worst of 30 samples
     - 0.001 mV
     - 1.43 mV
     - at most 3 mV
   * - standby_after_short_active_trimmed, worst
     - 3.37 mV
     - 2.30 mV
     - at most 10 mV

The standby PSRR at 1 kHz read 62.0 dB with every cell of the active path drawn but the active OTA at its first sizes (psrr by signoff sim at tt), so 1.7 dB of the fall came with the drawn cells and 3.6 dB with the resized active OTA, whose input pair on FB is twice as wide and whose loads are three times as long. The trimmed wake rise was 0.001 mV at worst with the first sizes (wake_trimmed by signoff sim at tt, 30 samples), so its rise to 1.43 mV in one sample comes with the wider pair, whose width lifted the wake by 3.7 mV to 5.8 mV at 200 um a side on the schematic. The handover and return rows improved with the resized active OTA, whose offset spread on the extracted cell is half that of its first drawing (1.02 mV against 2.05 mV).
