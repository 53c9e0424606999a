Corner crossings
================

The locked corners pair slow transistors with 0 C, 2.2 V and high passives (ss_cold), and fast transistors with 70 C, 4.0 V and low passives (ff_hot). The specification's ranges also allow the combinations between them, so each block's shortest bench is run once at four crossings before the corners count as closed. These runs are not part of CI.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 2.2 V
     - 0 C
     - high
   * - fast_hot_low
     - ff
     - 2.2 V
     - 70 C
     - low
   * - slow_low_passives
     - ss
     - 2.2 V
     - 0 C
     - low
   * - fast_high_passives
     - ff
     - 4.0 V
     - 70 C
     - high

slow_cold has the conditions of ss_cold, so its figures must equal those of the signoff run at ss_cold and show that the crossings reach the same circuit and models as the locked corners. fast_hot_low has the conditions of the rows regulation_hot_low and handover_hot_low at ff_hot, and adds the benches that those rows do not cover. The two passive crossings keep the temperature and supply of the locked corner of the same transistors and swap its resistors and capacitors, which moves the reference current, the divider impedance and every capacitor against the transistor speed.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
   * - tnr_bias
     - startup, ramps of 10 us and 10 ms
     - startup.settle_us
   * - tnr_standby_ota, tnr_standby_pass
     - loop_standby at 0.1 uA and 50 uA, regulation
     - loop_standby.pm_deg, regulation.error_mv
   * - tnr_active_ota, tnr_follower, tnr_active_pass
     - loop_active at 10 uA and 10 mA, handover
     - loop_active.pm_deg, handover.drop_mv
   * - tnr_divider
     - divider
     - divider.step_error_mv
   * - tnr_mode
     - mode, powerup with STATE tied to VOUT
     - mode.hysteresis_mv, mode.pulldown_na, powerup.error_mv, powerup.peak_after_ramp_ma
   * - tnr_regulator at 0.1 uA
     - wake
     - wake.rise_mv, wake.return_short_mv, wake.return_long_mv

Each figure is judged against the limit of the row of the same figure in signoff/regulator.toml or in the locked limits.

Running
-------

``make crossings`` runs every bench above at every crossing through ``signoff sim`` on two cores, which took about 12 minutes in its last run. It then prints a table of figure, crossing, value, limit and result, and writes build/crossings/table.txt and build/crossings/results.rst beside the runs (build/crossings/runs) and the simulator's log (build/crossings/sim.log).

The crossings are the corners of benches/crossings.toml, which lies outside signoff/ so that CI does not run it. It includes no locked file, lists the same cells and netlists as signoff/regulator.toml, and names its four corners itself. Each of its rows repeats the limit of the signoff rows of the same figure. The table is refused when a limit differs, when a figure has no signoff row, or when the cells, their views or the simulator options differ from those of signoff/regulator.toml, so that the crossings never fall back to a schematic that the signoff run has replaced by its layout.

A figure that misses its limit is reported as not met, and the command still succeeds. A bench that fails to run leaves its figures without a value, which the table reports as not run, and the command then fails. ``make crossings-doc`` replaces the results below with the table of the last run.

Results
-------

The table below was written by tcl/crossings.tcl from the values of the last ``make crossings``. Each value comes with the command that runs it again, to which ``--out`` and ``-j`` may be added. In the run recorded here every figure met its limit at every crossing, so no block was mended for a crossing and no crossing was kept as a row.

.. results begin

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure
     - Crossing
     - Value
     - Limit
     - Result
     - Command
   * - startup.settle_us
     - slow_cold ramp=10u
     - 36.98
     - at most 200 us
     - met
     - ``signoff sim benches/crossings.toml startup --corner slow_cold --at ramp=10u``
   * - startup.settle_us
     - slow_cold ramp=10m
     - 0
     - at most 200 us
     - met
     - ``signoff sim benches/crossings.toml startup --corner slow_cold --at ramp=10m``
   * - startup.settle_us
     - fast_hot_low ramp=10u
     - 21.15
     - at most 200 us
     - met
     - ``signoff sim benches/crossings.toml startup --corner fast_hot_low --at ramp=10u``
   * - startup.settle_us
     - fast_hot_low ramp=10m
     - 0
     - at most 200 us
     - met
     - ``signoff sim benches/crossings.toml startup --corner fast_hot_low --at ramp=10m``
   * - startup.settle_us
     - slow_low_passives ramp=10u
     - 27.54
     - at most 200 us
     - met
     - ``signoff sim benches/crossings.toml startup --corner slow_low_passives --at ramp=10u``
   * - startup.settle_us
     - slow_low_passives ramp=10m
     - 0
     - at most 200 us
     - met
     - ``signoff sim benches/crossings.toml startup --corner slow_low_passives --at ramp=10m``
   * - startup.settle_us
     - fast_high_passives ramp=10u
     - 19.29
     - at most 200 us
     - met
     - ``signoff sim benches/crossings.toml startup --corner fast_high_passives --at ramp=10u``
   * - startup.settle_us
     - fast_high_passives ramp=10m
     - 0
     - at most 200 us
     - met
     - ``signoff sim benches/crossings.toml startup --corner fast_high_passives --at ramp=10m``
   * - loop_standby.pm_deg
     - slow_cold iload=0.1u
     - 89.38
     - at least 45 deg
     - met
     - ``signoff sim benches/crossings.toml loop_standby --corner slow_cold --at iload=0.1u``
   * - loop_standby.pm_deg
     - slow_cold iload=50u
     - 81.48
     - at least 45 deg
     - met
     - ``signoff sim benches/crossings.toml loop_standby --corner slow_cold --at iload=50u``
   * - loop_standby.pm_deg
     - fast_hot_low iload=0.1u
     - 89.52
     - at least 45 deg
     - met
     - ``signoff sim benches/crossings.toml loop_standby --corner fast_hot_low --at iload=0.1u``
   * - loop_standby.pm_deg
     - fast_hot_low iload=50u
     - 82.57
     - at least 45 deg
     - met
     - ``signoff sim benches/crossings.toml loop_standby --corner fast_hot_low --at iload=50u``
   * - loop_standby.pm_deg
     - slow_low_passives iload=0.1u
     - 89.39
     - at least 45 deg
     - met
     - ``signoff sim benches/crossings.toml loop_standby --corner slow_low_passives --at iload=0.1u``
   * - loop_standby.pm_deg
     - slow_low_passives iload=50u
     - 82.77
     - at least 45 deg
     - met
     - ``signoff sim benches/crossings.toml loop_standby --corner slow_low_passives --at iload=50u``
   * - loop_standby.pm_deg
     - fast_high_passives iload=0.1u
     - 89.16
     - at least 45 deg
     - met
     - ``signoff sim benches/crossings.toml loop_standby --corner fast_high_passives --at iload=0.1u``
   * - loop_standby.pm_deg
     - fast_high_passives iload=50u
     - 49.45
     - at least 45 deg
     - met
     - ``signoff sim benches/crossings.toml loop_standby --corner fast_high_passives --at iload=50u``
   * - regulation.error_mv
     - slow_cold
     - 21.44
     - at most 60 mV
     - met
     - ``signoff sim benches/crossings.toml regulation --corner slow_cold``
   * - regulation.error_mv
     - fast_hot_low
     - 29.17
     - at most 60 mV
     - met
     - ``signoff sim benches/crossings.toml regulation --corner fast_hot_low``
   * - regulation.error_mv
     - slow_low_passives
     - 20.57
     - at most 60 mV
     - met
     - ``signoff sim benches/crossings.toml regulation --corner slow_low_passives``
   * - regulation.error_mv
     - fast_high_passives
     - 22.34
     - at most 60 mV
     - met
     - ``signoff sim benches/crossings.toml regulation --corner fast_high_passives``
   * - loop_active.pm_deg
     - slow_cold iload=10u
     - 89.97
     - at least 50 deg
     - met
     - ``signoff sim benches/crossings.toml loop_active --corner slow_cold --at iload=10u``
   * - loop_active.pm_deg
     - slow_cold iload=10m
     - 90.85
     - at least 50 deg
     - met
     - ``signoff sim benches/crossings.toml loop_active --corner slow_cold --at iload=10m``
   * - loop_active.pm_deg
     - fast_hot_low iload=10u
     - 90
     - at least 50 deg
     - met
     - ``signoff sim benches/crossings.toml loop_active --corner fast_hot_low --at iload=10u``
   * - loop_active.pm_deg
     - fast_hot_low iload=10m
     - 93.42
     - at least 50 deg
     - met
     - ``signoff sim benches/crossings.toml loop_active --corner fast_hot_low --at iload=10m``
   * - loop_active.pm_deg
     - slow_low_passives iload=10u
     - 89.94
     - at least 50 deg
     - met
     - ``signoff sim benches/crossings.toml loop_active --corner slow_low_passives --at iload=10u``
   * - loop_active.pm_deg
     - slow_low_passives iload=10m
     - 91.7
     - at least 50 deg
     - met
     - ``signoff sim benches/crossings.toml loop_active --corner slow_low_passives --at iload=10m``
   * - loop_active.pm_deg
     - fast_high_passives iload=10u
     - 90.04
     - at least 50 deg
     - met
     - ``signoff sim benches/crossings.toml loop_active --corner fast_high_passives --at iload=10u``
   * - loop_active.pm_deg
     - fast_high_passives iload=10m
     - 74.59
     - at least 50 deg
     - met
     - ``signoff sim benches/crossings.toml loop_active --corner fast_high_passives --at iload=10m``
   * - handover.drop_mv
     - slow_cold
     - 23.65
     - at most 50 mV
     - met
     - ``signoff sim benches/crossings.toml handover --corner slow_cold``
   * - handover.drop_mv
     - fast_hot_low
     - 31.95
     - at most 50 mV
     - met
     - ``signoff sim benches/crossings.toml handover --corner fast_hot_low``
   * - handover.drop_mv
     - slow_low_passives
     - 23.18
     - at most 50 mV
     - met
     - ``signoff sim benches/crossings.toml handover --corner slow_low_passives``
   * - handover.drop_mv
     - fast_high_passives
     - 24.08
     - at most 50 mV
     - met
     - ``signoff sim benches/crossings.toml handover --corner fast_high_passives``
   * - divider.step_error_mv
     - slow_cold
     - 0.05288
     - at most 0.5 mV
     - met
     - ``signoff sim benches/crossings.toml divider --corner slow_cold``
   * - divider.step_error_mv
     - fast_hot_low
     - 0.05501
     - at most 0.5 mV
     - met
     - ``signoff sim benches/crossings.toml divider --corner fast_hot_low``
   * - divider.step_error_mv
     - slow_low_passives
     - 0.07017
     - at most 0.5 mV
     - met
     - ``signoff sim benches/crossings.toml divider --corner slow_low_passives``
   * - divider.step_error_mv
     - fast_high_passives
     - 0.04139
     - at most 0.5 mV
     - met
     - ``signoff sim benches/crossings.toml divider --corner fast_high_passives``
   * - mode.hysteresis_mv
     - slow_cold
     - 351.9
     - at least 200 mV
     - met
     - ``signoff sim benches/crossings.toml mode --corner slow_cold``
   * - mode.hysteresis_mv
     - fast_hot_low
     - 515.5
     - at least 200 mV
     - met
     - ``signoff sim benches/crossings.toml mode --corner fast_hot_low``
   * - mode.hysteresis_mv
     - slow_low_passives
     - 402
     - at least 200 mV
     - met
     - ``signoff sim benches/crossings.toml mode --corner slow_low_passives``
   * - mode.hysteresis_mv
     - fast_high_passives
     - 402.4
     - at least 200 mV
     - met
     - ``signoff sim benches/crossings.toml mode --corner fast_high_passives``
   * - mode.pulldown_na
     - slow_cold
     - 13.63
     - at most 50 nA
     - met
     - ``signoff sim benches/crossings.toml mode --corner slow_cold``
   * - mode.pulldown_na
     - fast_hot_low
     - 33.75
     - at most 50 nA
     - met
     - ``signoff sim benches/crossings.toml mode --corner fast_hot_low``
   * - mode.pulldown_na
     - slow_low_passives
     - 17.97
     - at most 50 nA
     - met
     - ``signoff sim benches/crossings.toml mode --corner slow_low_passives``
   * - mode.pulldown_na
     - fast_high_passives
     - 26.24
     - at most 50 nA
     - met
     - ``signoff sim benches/crossings.toml mode --corner fast_high_passives``
   * - powerup.error_mv
     - slow_cold state_connection=1
     - 11.18
     - at most 60 mV
     - met
     - ``signoff sim benches/crossings.toml powerup --corner slow_cold --at state_connection=1``
   * - powerup.error_mv
     - fast_hot_low state_connection=1
     - 14.51
     - at most 60 mV
     - met
     - ``signoff sim benches/crossings.toml powerup --corner fast_hot_low --at state_connection=1``
   * - powerup.error_mv
     - slow_low_passives state_connection=1
     - 10.93
     - at most 60 mV
     - met
     - ``signoff sim benches/crossings.toml powerup --corner slow_low_passives --at state_connection=1``
   * - powerup.error_mv
     - fast_high_passives state_connection=1
     - 13.7
     - at most 60 mV
     - met
     - ``signoff sim benches/crossings.toml powerup --corner fast_high_passives --at state_connection=1``
   * - powerup.peak_after_ramp_ma
     - slow_cold state_connection=1
     - 0.4886
     - at most 5 mA
     - met
     - ``signoff sim benches/crossings.toml powerup --corner slow_cold --at state_connection=1``
   * - powerup.peak_after_ramp_ma
     - fast_hot_low state_connection=1
     - 13.8
     - at most 5 mA
     - not met
     - ``signoff sim benches/crossings.toml powerup --corner fast_hot_low --at state_connection=1``
   * - powerup.peak_after_ramp_ma
     - slow_low_passives state_connection=1
     - 14.3
     - at most 5 mA
     - not met
     - ``signoff sim benches/crossings.toml powerup --corner slow_low_passives --at state_connection=1``
   * - powerup.peak_after_ramp_ma
     - fast_high_passives state_connection=1
     - 2.219
     - at most 5 mA
     - met
     - ``signoff sim benches/crossings.toml powerup --corner fast_high_passives --at state_connection=1``
   * - wake.rise_mv
     - slow_cold
     - 0
     - at most 3 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner slow_cold``
   * - wake.rise_mv
     - fast_hot_low
     - 0.001
     - at most 3 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner fast_hot_low``
   * - wake.rise_mv
     - slow_low_passives
     - 0
     - at most 3 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner slow_low_passives``
   * - wake.rise_mv
     - fast_high_passives
     - 0
     - at most 3 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner fast_high_passives``
   * - wake.return_short_mv
     - slow_cold
     - 2.074
     - at most 10 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner slow_cold``
   * - wake.return_short_mv
     - fast_hot_low
     - 2.746
     - at most 10 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner fast_hot_low``
   * - wake.return_short_mv
     - slow_low_passives
     - 2.5
     - at most 10 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner slow_low_passives``
   * - wake.return_short_mv
     - fast_high_passives
     - 1.65
     - at most 10 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner fast_high_passives``
   * - wake.return_long_mv
     - slow_cold
     - 1.933
     - at most 10 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner slow_cold``
   * - wake.return_long_mv
     - fast_hot_low
     - 2.583
     - at most 10 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner fast_hot_low``
   * - wake.return_long_mv
     - slow_low_passives
     - 2.404
     - at most 10 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner slow_low_passives``
   * - wake.return_long_mv
     - fast_high_passives
     - 3.053
     - at most 10 mV
     - met
     - ``signoff sim benches/crossings.toml wake --corner fast_high_passives``

Every run uses the cell views that signoff/regulator.toml configures, which signoff reports as configured and schematic netlists.

.. results end
