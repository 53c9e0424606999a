Design review
=============

The plan was reviewed against the specification before design work, by reading and hand calculation from the kit's model cards. A second reading of the plan added the last two cases. Each case below is kept with its fix and with the bench or test that covers it. A case whose cover is not built yet is listed in signoff/pending.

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
     - The model bench, not built yet.
   * - The output only sources current, so after an overshoot VOUT decays for seconds and a transient Iq reads low. A long transient with no largest step also costs hours.
     - moderate
     - Transients other than cycle and startup start from a checked operating point, set their largest step, and fail where the capacitor current in their averaging window exceeds 8 nA.
     - iq_standby, iq_active, regulation, handover and handover_idle print cap_current_na and stop with an error above 8 nA.
   * - A most significant trim segment of 8 units in place of 16 shifts the untrimmed output by 30 mV, which no longer breaks the 40 mV row, so that fault would not be caught.
     - moderate
     - The planted circuit fault is a tail-mirror ratio slip in tnr_bias instead.
     - The fault entry, not built yet.
   * - At ff_hot and no load in active mode, a bleed of only twice the pass current at OAS = VIN moves OAS about 30 mV below VIN, where a strong-inversion mirror load is in deep triode. VOUT then settles high, and after 100 ms of idle, 50 ms of standby and a 10 mA step it falls about 60 mV from its pre-step value.
     - serious
     - The bleed exceeds the pass current with OAS one mirror saturation voltage below VIN, and the active mirror load is sized for a small saturation voltage.
     - The regulation bench at no load in active mode, and the project row handover_after_idle.
   * - A capacitor-triggered start-up delivers almost no charge when a harvester charges the storage capacitor over seconds, so at 0 C the reference can stay off and the node never boots. A brown-out that leaves the trigger charged does the same.
     - serious
     - The start-up senses the reference's own state and works at any ramp rate.
     - Project rows startup_slow_ramp and startup_dip at every corner.
