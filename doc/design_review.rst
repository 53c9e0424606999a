Design review
=============

The plan was reviewed against the specification before design work, by reading and hand calculation from the kit's model cards, and a second reading of the plan added two cases. The first built circuit was then reviewed by simulation of its schematic netlists, and the changed plan once more by reading, which added the cases from power-up with STATE tied to VOUT onwards. Each case below is kept with its fix and with the bench or test that covers it.

The circuit with its drawn standby OTA and divider was then reviewed by simulation at tt, ss_cold and ff_hot, which found that nothing bounds the active pass current and nothing tells the node when VOUT is valid. The plan beyond the specification that followed (a power-on latch, a current limit, PGOOD and READY) was read twice more, and a build that joined the first cuts of those parts was simulated once. The plan for drawing the remaining cells and assembling the macro was then read against its budgets, which gave two more cases. Those cases stand in the second table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim cancels the standby offset through the shared divider, so the active loop regulates 1.5 times the difference of the two OTA offsets away from the trimmed level. With a 25 mV standby offset budget the handover drop summed to 46 mV to 65 mV.
     - serious
     - Each OTA is held to 8.5 mV of output offset at 3 sigma with about 50 um^2 per input and load device, and the level difference is budgeted at 12 mV.
     - The trim bench prints the active level of each trimmed sample (active_level_mv). The project row handover_trimmed runs the handover over 30 trimmed samples at tt.
   * - Above its zero-temperature-coefficient point the pass device loses drive with heat. At 2.2 V and 70 C a device sized at ss_cold gave under 10 mA, and the three corners never combine heat with 2.2 V.
     - serious
     - The active pass device is sized at 70 C and 2.2 V on ss mobility with the ff floor of PGA, as well as at ss_cold.
     - Project rows regulation_hot_low and handover_hot_low at ss_cold and ff_hot with 70 C and 2.2 V.
   * - At ff_hot the follower cannot lift PGA far enough to turn the wide pass device off, and with only the divider as a sink the active loop has no operating point at no load.
     - serious
     - A switched bleed on VOUT in active mode, with the pass device and follower near 1 um.
     - The regulation bench holds active mode at no load at every corner, and loop_active runs at 10 uA at ff_hot.
   * - Equal trim switches leave their on-resistance in series, so the step from code 15 to 16 grew to about 5.5 mV and a code picked from one reading missed near a carry.
     - moderate
     - Switch on-resistance scales with segment weight. The procedure takes the step from the code-16 reading and keeps the closer of the picked code and its neighbour.
     - The divider bench prints the largest step error over all 32 codes (row divider_step_error). The Tcl tests of the code picker have a carry case with a large switch resistance.
   * - The model and the transistors each pick their own code, and neighbouring picks differ by nearly a step, against a 3 mV agreement limit.
     - moderate
     - The model is compared at the code that the transistors picked, and its own pick is reported apart.
     - The model bench prints model.error_mv at the transistors' code for the row model_agreement, and the two picks and their difference apart, at every corner.
   * - The output only sources current, so after an overshoot VOUT decays for seconds and a transient Iq reads low. A long transient with no largest step also costs hours.
     - moderate
     - Transients other than cycle and startup start from a checked operating point, set their largest step, and fail where the capacitor current in their averaging window exceeds 8 nA.
     - iq_standby, iq_active, regulation, handover and handover_idle print cap_current_na and stop with an error above 8 nA.
   * - A most significant trim segment of 8 units in place of 16 shifts the untrimmed output by 30 mV, which no longer breaks the 40 mV row, so that fault would not be caught.
     - moderate
     - The planted circuit fault is a tail-mirror ratio slip in tnr_bias instead.
     - The fault entries standby_tail_ratio_iq and standby_tail_ratio_gain, which must fail standby_iq and the project row standby_ota_gain on the model's gain parameter.
   * - At ff_hot and no load in active mode, a bleed of only twice the pass current at OAS = VIN moves OAS about 30 mV below VIN, where a strong-inversion mirror load is in deep triode. VOUT then settles high, and after 100 ms of idle, 50 ms of standby and a 10 mA step it falls about 60 mV from its pre-step value.
     - serious
     - The bleed exceeds the pass current with OAS one mirror saturation voltage below VIN, and the active mirror load is sized for a small saturation voltage.
     - The regulation bench at no load in active mode, and the project row handover_after_idle.
   * - A capacitor-triggered start-up delivers almost no charge when a harvester charges the storage capacitor over seconds, so at 0 C the reference can stay off and the node never boots. A brown-out that leaves the trigger charged does the same.
     - serious
     - The start-up senses the reference's own state and works at any ramp rate.
     - Project rows startup_slow_ramp and startup_dip at every corner.
   * - Power-up with STATE pulled to VOUT through 1 kohm and VIN ramped in 100 us: VOUT parks at 0.856 V at tt and 0.812 V at ff_hot, drawing 105 uA and 241 uA, because the input threshold of tnr_mode becomes a regulation point with ACT and ACTB mid-rail. ss_cold escapes into active mode with a 34 mA inrush.
     - serious
     - The STATE input has over 200 mV of hysteresis from switched current sinks, X snaps before ACT or ACTB move, so they are always at a rail, and a weak copy of the bias master pulls a floating STATE low.
     - Project rows powerup_state_tied, powerup_state_floating, powerup_state_low (within 60 mV of 1.8 V 40 ms after the ramp starts, peak supply current printed), state_hysteresis (at least 200 mV) and state_pulldown (at most 50 nA), each at every corner.
   * - When STATE rises at 0.1 uA, PGA dips to about 0.8 V and VOUT rises 8.6 mV at tt. The light-load active level sits above the standby level, so after a 20 us active period VOUT stays high for over 100 ms.
     - serious
     - The active OTA's mirror output device is 36/28 of its diode, a designed offset that puts the light-load active level 8 mV to 14 mV below the standby level at code 16. Its output preset is held until the bias cell's READY signal shows the active tail current, and about 1 us more.
     - Project rows wake_rise, standby_after_short_active and standby_after_long_active at code 16 at every corner, their trimmed forms over 30 samples at tt, and active_level_window on the trim bench's 30 samples at every corner.
   * - The switched mirror outputs kick the bias gate: VN jumps 106 mV to 126 mV when STATE rises, and when STATE falls the reference dips to 40 percent for up to 300 us.
     - moderate
     - The large active-mode mirrors have a gate line of their own fed by an enabled copy of the core current, the mode control's sinks on VN are small, and VN carries 2 pF. The reference now stays within 5 percent after either edge (bias_kick in the CI run of commit 906e193).
     - Project rows bias_kick (reference back within 10 percent of its settled value, at most 20 us after either edge), bias_kick_standby_tail and bias_wake, at every corner.
   * - The cycle bench's 0.1 uA current source pulls VOUT to about -0.4 V at VIN = 0, so its power-up starts from a negative output.
     - moderate
     - The cycle and power-up benches load VOUT through a source whose current fades to zero below 0.1 V.
     - The cycle bench (function_typical).
   * - Every leaf schematic is connected by labels alone, and text overlaps in tnr_active_ota and tnr_divider. The design notes put the level difference at 15.5 mV against its 12 mV budget while this table called the offset fixed.
     - moderate
     - Every sheet is wired, with labels only at ports and long runs, and no text over text or over a device. The netlists of the five sheets whose circuits did not change were compared once, with continuation lines joined and lines sorted, and are equal apart from order. The design notes now say how the level difference is handled.
     - The one comparison of the netlists before and after, and renders of each sheet looked at by eye.
   * - A window of the active level reaching 5 mV above the standby level breaks the 3 mV wake row, because the active loop lifts VOUT to its own level within the wake.
     - serious
     - The window's upper edge is the standby level itself.
     - wake_rise at every corner and wake_rise_trimmed over 30 samples.
   * - A 17 mV window is only 2.1 sigma of the level difference, so about 3 percent of samples fall outside it.
     - serious
     - The window runs from 25 mV below the standby level up to it, with the difference centred near -12 mV by the designed offset.
     - active_level_window, handover_trimmed and the trimmed return rows over 30 samples.
   * - After a 20 us active period VOUT has hardly moved, so a return row at that length never makes the standby loop pull up from below, where its pass device turns fully on and can overshoot.
     - serious
     - The return is also run after 30 ms of active mode at 0.1 uA, and the peak above the standby level over the next 100 ms is printed.
     - standby_after_long_active and standby_after_long_active_trimmed (peak_long_mv printed).
   * - Two bottom units for each top unit places only 160 of the 175 top units.
     - minor
     - Bottom and fixed top units are interdigitated 20 to 9, the 31 trim units sit symmetrically about the array's centre, and every row ends in a shorted dummy.
     - LVS in the tnr_divider configuration, and divider_step_error on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Nothing bounds the active pass current. Power-up with STATE tied to VOUT peaked at 31 mA (ss_cold), 77 mA (tt) and 136 mA (ff_hot) when the active loop took over near VOUT = 1.4 V. A 100 uF store switched onto VIN through 10 ohm sagged to 1.95 V at ss_cold, and a 0.5 ohm short drew 36 mA, 89 mA and 159 mA.
     - serious
     - A power-on latch in tnr_mode keeps the active loop off until PGOOD first rises, and tnr_limit bounds the active pass current.
     - Project rows powerup_peak_current, hot_plug_current, hot_plug_settled, limit_floor, limit_ceiling, short_current and short_recovery_overshoot.
   * - Nothing tells the node when VOUT is valid. At ss_cold VOUT reaches 1.8 V about 17 ms after VIN, and a hot-plugged store left VOUT at 1.59 V after 20 ms.
     - moderate
     - A PGOOD output in tnr_status, with its threshold at 320/339 of the trimmed level.
     - Project rows pgood_threshold, pgood_hysteresis and pgood_delay at every corner.
   * - Standby Iq at 4.0 V measured 0.736 uA at ff_hot, within 8 percent of the 0.8 uA limit, before any status comparator was added.
     - moderate
     - The standby Iq is judged at every corner at 4.0 V.
     - Project row standby_iq_corners.
   * - A PGOOD tap in the divider's bottom leg sits below FB, which equals VREF in regulation, so it never reaches VREF below 1.92 V and PGOOD never rises.
     - serious
     - The tap sits 19 units above FB in the fixed top leg, below the trim segments.
     - pgood_threshold, and LVS and divider_step_error of the drawn divider with its tap.
   * - At 2.2 V the pass device runs out of drive a little above 10 mA, so a 15 mA floor for the limit measured there fails with no limit fitted at all.
     - serious
     - The floor is taken at 3.0 V on ss at 0 C and 70 C, and at 2.2 V the limit must leave the 10 mA rows within 1 mV.
     - limit_floor, and regulation_hot_low and handover_hot_low with and without the limit in the design notes.
   * - A 1 Mohm load on PGOOD draws 1.8 uA in standby, and a pull-down load hides a PGOOD left undriven at power-up.
     - serious
     - Both status pins are loaded with 1 pF in every bench, and the power-up bench adds 10 Mohm from PGOOD to VOUT.
     - standby_iq_corners and pgood_low_powerup.
   * - In a short the active OTA sinks its whole tail from OAS, so the limit must inject about half the excess sense current there. Fed straight into the 0.1 pF of OAS that loop crosses near 50 MHz to 130 MHz with 5 to 11 degrees of margin.
     - serious
     - tnr_limit has a dominant pole of its own on the node where the excess forms, and drives OAS through a transconductor.
     - Project row limit_phase_margin in a 0.5 ohm short.
   * - At ss_cold tnr_mode turns ACTB about 5 us after STATE falls, so a READY taken from the bias cell falls 5.5 us late against 2 us.
     - moderate
     - READY is STATE and the released OAS preset, in the VOUT domain.
     - Project row ready_fall.
   * - A latch set as soon as PGOOD's comparator trips wakes the active loop 47 mV to 126 mV below its level, so with STATE tied the OTA rails and the limit current flows for 5 us to 40 us, and READY rises while VOUT is still low.
     - serious
     - PGOOD and the latch rise about 2 ms after the comparator goes high, and the timer restarts whenever the comparator falls.
     - powerup_peak_current, hot_plug_current and pgood_delay.
   * - After VIN dips to 0.5 V, VOUT stays near 1.2 V through the pass devices' junctions, so a comparator that reads high with no bias sets the latch and pulses PGOOD while its bias restarts.
     - moderate
     - The comparator reads low with no bias, and PGOOD and the latch's set input are held low until tnr_bias reports a running reference.
     - Project row pgood_low_dip.
   * - A latch cleared when the reference stops could clear in a brown-out to 1.9 V, shut the active loop off under 10 mA, and never set again.
     - moderate
     - A VIN detector of the latch's own clears it below about 1.5 V, below 1.9 V at every corner.
     - Project row brownout_recovery.
   * - Until PGOOD first rises only the standby pass device feeds VOUT, at 0.48 mA at ss_cold to 2.2 mA at ff_hot with full gate drive. A power-up into 1 mA held VOUT at 0.81 V at ss_cold, and a 0.25 mA load left VOUT at 1.645 V and PGOOD low, with or without the latch.
     - moderate
     - The datasheet gives the start-up load (under 50 uA until PGOOD rises) with the standby pass device's drive at each corner, and says that a larger load holds the regulator in standby with VOUT low until the load falls.
     - Project rows powerup_loaded and powerup_loaded_pgood, a power-up into 18 kohm (twice the start-up load) with STATE low and tied, at every corner.
   * - In a build that joined the three first cuts, the brown-out bench's operating point at 10 mA with STATE high settled with the latch cleared at every corner, iq_active at ff_hot failed its settling check with 80 nA in the output capacitor, and the limit decks placed the macro with its old ports.
     - moderate
     - Benches that start in active mode at full load hold the latch set at the transient's operating point and release it at time 0, every bench allows 1000 iterations at an operating point, and the limit decks place the macro with PGOOD, READY and the sense port.
     - brownout_recovery, active_iq, limit_floor, limit_ceiling, short_current, short_recovery_overshoot and limit_phase_margin.
   * - The kit's generator draws each source and drain strip of a finger as metal1 0.23 um wide, which carries 0.64 mA at 90 C. Picked up only at the array's edge, a shared strip of the active pass device would carry 3.0 mA in a 45 mA short and 0.67 mA even at 10 mA, and the standby pass device's strip 2.2 mA while it charges VOUT.
     - serious
     - Metal3 straps cross the fingers of both pass devices and pick up every strip through via1 and via2, 12.5 um apart in the active pass device, so that no metal1 segment carries more than 0.56 mA at 45 mA. VIN leaves on a metal3 spine and VOUT on a metal4 sheet on the east edge. Each layout script computes the current of every strip segment, strap and via array from 45 mA (2.2 mA for the standby pass device), prints the table and stops with an error where the kit's figure at 90 C is exceeded.
     - `make layout`, which fails on any entry above its figure, the current table in the datasheet, and short_current and limit_ceiling on the drawn pass device.
   * - Leaf cells extracted alone and joined by the hand-written macro netlist leave the wires between the cells out of every row, and drawn cells lose their wire estimates. The standby phase margin is 53.0 deg at ff_hot and 50 uA against 45 deg, each 10 percent more capacitance on PGS costs 2.2 to 2.7 deg, and an OAS route of 100 um to 150 um costs the limit loop 2 to 7 deg.
     - serious
     - Each drawn cell has the pins of these nets on the edge that faces its partner in the macro. The standby pass device has PGS on its south edge, to abut the standby OTA's PGS pin. OAS is on the active OTA's east edge, the follower's west edge and the limit's south edge near its west end, PGA on the follower's east edge and the pass device's west edge, and SNS on the pass device's west edge and the limit's east edge. Once the macro is drawn with short wires between these edges, the regulator's configuration lists it in place of the leaf cells.
     - standby_phase_margin, limit_phase_margin and the rows at 70 C and 2.2 V on the drawn leaf cells, which still leave out the wires between cells. The extracted macro is open in signoff/pending as layout_macro.
   * - A 100 us drop-out of VIN to 0.5 V in active mode leaves the latch set, and VREF rising after VIN sets it early.
     - moderate
     - The datasheet narrows its latch claims and requires VREF before VIN.
     - No row or bench.
