Active OTA offset, attempts
===========================

The row active_ota_offset (signoff/tnr_active_ota.toml, bench benches/active_ota_offset.sp) asks for 3 sigma of 30 mismatch samples at tt, about the mean, within 5.7 mV of the designed offset, on the extracted layout. The architecture's budget is about 1.9 mV of input-referred sigma; a 30-sample sigma carries about 13 percent of sampling error, so the aim was a true sigma near 1.5 mV. Each section below is one set of sizes: the runs, the figures and what it showed.

Unless a section says otherwise, the offset runs are ``signoff sim build/exp/NAME.toml active_ota_offset --schematic --samples 30 --corner tt`` on a scratch copy of signoff/tnr_active_ota.toml whose schematic is the OTA netlist written in finger form (each finger its own instance, as drawn), and the loop runs are ``signoff sim build/exp/reg_NAME.toml loop_active --schematic`` on a scratch copy of signoff/regulator.toml that points tnr_active_ota's schematic at the same netlist (its own corners, 10 uA and 10 mA). The phase margins quoted are the 10 mA ones at tt, ss_cold and ff_hot; every 10 uA margin stayed between 89.6 and 90.3 deg. The gains come from a nominal operating point of the OTA in the offset bench (tt, OAS 0.495 V below VIN), as the pair's gm over the sum of the output devices' gds.

A simple estimate fits every figure below to within the sampling error: the variance of the input offset is 2 x (8.2 mV)^2 over the pair's area per side (um^2) plus 2 x (12 mV x gm_load/gm_pair)^2 over the loads' area per side, with gm_load/gm_pair about 0.8 at 4/1.8. The load term falls with the loads' L (area up, gm down), and that is what raises the OTA gain, since the loads' gds is about three quarters of the output conductance at L = 1.8.

1. As drawn on main
-------------------

Pair 4 fingers of 12.5/1 a side (50 um^2), loads 7 and 9 units of 4/1.8. Sigma 2.38 mV, mean about -8.2 mV (schematic in finger form). Phase margin 97.2, 96.9 and 97.2 deg. Gain 127 (42.1 dB). On the extracted layout (``signoff run signoff/tnr_active_ota.toml``) the band was -13.89 mV to -1.59 mV, sigma 2.05 mV, against -14.42 mV to -3.02 mV: missed.

2. Pair at L = 2
----------------

Pair 4 fingers of 12.5/2 a side, loads as drawn. Sigma 2.06 mV. The loads' share is left, so the pair alone cannot reach the budget.

3. Pair and loads doubled in width
----------------------------------

Pair 8 fingers of 12.5/1, loads 14 and 18 units of 4/1.8. Sigma 2.02 mV. Wider loads at the same L add area but also gm, so the loads' share hardly moves.

4. Pair at L = 2 doubled, loads of 8/3.6
----------------------------------------

Pair 8 fingers of 12.5/2, loads 7 and 9 units of 8/3.6. Sigma 1.33 mV, mean about -11.4 mV. Phase margin 60.3, 70.5 and 64.6 deg: the longer pair and loads double the gain and so the crossover (157 kHz at tt against 78 kHz), and four times the load's gate area sits on the mirror. Below the aim of about 70 deg at every corner.

5. Pair doubled at L = 1, loads of 8/3.6
----------------------------------------

Pair 8 fingers of 12.5/1, loads 7 and 9 units of 8/3.6. Sigma 1.59 mV, mean about -10.5 mV. Loop not run.

6. Pair at L = 2 doubled, loads doubled in width
------------------------------------------------

Pair 8 fingers of 12.5/2, loads 14 and 18 units of 4/1.8. Sigma 1.81 mV, mean about -10.1 mV. Loop not run.

7. Gain against the pair's L (operating points only)
----------------------------------------------------

With the loads' L doubled, the gain rises unless the pair's gds rises too. The pair's gds at a fixed current depends on its L only, so shortening the pair's L offsets the loads' longer L without giving up the pair's area. Nominal operating points (build/exp/op.sh and gain.py), pair 8 fingers a side unless stated, loads 7 and 9 units:

========================================  =========  ===========  ============================
Pair finger, loads                        Gain (dB)  Offset (mV)  Load saturation voltage (V)
========================================  =========  ===========  ============================
as drawn (4 of 12.5/1, loads 4/1.8)       42.1       -8.96        0.084
12.5/1, loads 4/3.6                       46.2       -10.28       0.113
12.5/1, loads 4/2.7                       44.3       -9.80        0.100
12.5/1, loads 3/3.6                       46.4       -10.31       0.128
14/0.9, loads 4/3.6                       43.5       -9.25        0.113
16/0.8, loads 4/3.6                       40.3       -7.39        0.113
18/0.7, loads 4/3.6                       37.4       -5.00        0.113
21/0.6, loads 4/3.6                       34.5       -1.35        0.113
25/0.5, loads 4/3.6                       31.9       +3.92        0.113
========================================  =========  ===========  ============================

Below L = 0.9 the pair's gds climbs steeply (ten times at 0.5), and the designed offset moves with it, so the OTA would depend on a short-channel effect that moves over the corners. L = 0.9 takes the gain back to about 43.5 dB with the designed offset still near -9 mV.

8. Pair 8 of 14/0.9, loads of 4/3.6 (K)
---------------------------------------

Pair 8 fingers of 14/0.9 a side (101 um^2), loads 7 and 9 units of 4/3.6. Gain 43.5 dB. Sigma 1.75 mV, mean -9.53 mV; 3 sigma about the mean -14.76 mV against -14.42 mV (old limits): missed on the schematic. Phase margin 92.0, 97.3 and 93.6 deg. The loop keeps its margin; the pair needs more area.

9. Pair 16 of 14/0.9, loads of 4/3.6 (P1)
-----------------------------------------

Pair 16 fingers of 14/0.9 (202 um^2), loads as in 8. Gain 43.3 dB. Sigma 1.57 mV, mean -9.18 mV. Phase margin 84.9, 94.7 and 86.6 deg. The doubled pair drain adds capacitance on OAS and costs about 7 deg at tt, still far above 70 deg.

10. Pair 16 of 12.5/0.9, loads of 4/3.6 (P6)
--------------------------------------------

Pair 16 fingers of 12.5/0.9 (180 um^2, the drawn finger width kept), loads as in 8. Gain 43.3 dB. Sigma 1.59 mV, mean -9.15 mV. Phase margin 86.6, 95.4 and 88.2 deg. Short of the 1.5 mV aim.

11. Pair 16 of 12.5/0.9, loads of 4/4.5 (P2)
--------------------------------------------

Loads 7 and 9 units of 4/4.5. Gain 43.9 dB. Sigma 1.41 mV, mean -9.23 mV. Phase margin 85.5, 95.2 and 86.7 deg. The loads' saturation voltage is 0.124 V at tt but 0.150 V at ff_hot, where OAS sits 0.268 V below VIN at 10 uA; at 0.2 V below VIN (no load) the OTA's gain fell to 31 dB against 35 dB as drawn. Too little headroom for light load.

12. Pair 16 of 12.5/0.9, loads of 6/4.5 (P7), drawn and dropped
-----------------------------------------------------------------

Loads 7 and 9 units of 6/4.5 (M3 189 um^2, M4 243 um^2). Gain 43.6 dB at tt. Sigma 1.32 mV, mean -9.25 mV. Phase margin 85.0, 94.9 and 86.1 deg (crossover 97.5 kHz, 43.4 kHz and 104.6 kHz). The wider unit brings the saturation voltage back to 0.105 V at tt and 0.127 V at ff_hot; at ff_hot with OAS 0.2 V below VIN the gain is 34.3 dB against 35.4 dB as drawn.

These sizes were drawn (pair in four rows of eight, loads in two rows of eight). ``signoff run signoff/tnr_active_ota.toml`` met the row on the extracted layout, -12.82 mV to -6.01 mV (sigma 1.14 mV, mean -9.41 mV) against -14.90 mV to -3.50 mV about the designed -9.20 mV. But the regulator on the extracted cell (``signoff sim signoff/regulator.toml loop_active handover handover_idle wake -j 2``) broke the wake: VOUT rose 8.7 mV, 3.9 mV and 10.3 mV within 20 us of STATE rising (tt, ss_cold, ff_hot) against at most 3 mV, VOUT 2 ms after a short active period stood 11.4 mV from 1.8 V at ff_hot against 10 mV, and the handover drops grew from 24.8 mV to 33.6 mV because the wake had already lifted VOUT. The active phase margin at 10 mA fell to 73.5 deg at tt on the extracted cell.

13. Which device lifts the wake
-------------------------------

``signoff sim build/exp/reg_NAME.toml wake --schematic --corner ff_hot``, finger-form schematics, rise of VOUT within 20 us of STATE rising (at most 3 mV):

==========================================================  =========
Pair, loads                                                 Rise (mV)
==========================================================  =========
16 of 12.5/0.9 (W 200 a side), loads 6/4.5 (P7)             5.84
16 of 12.5/0.9 (W 200), loads as drawn 4/1.8 (X1)           3.74
16 of 12.5/1 (W 200), loads as drawn (Z1)                   5.20
4 of 12.5/1 as drawn (W 50), loads 6/4.5 (X2)               0
8 of 12.5/0.9 (W 100), loads as drawn (Z2)                  0.004
8 of 12.5/0.9 (W 100), loads 6/4.5 (Y2)                     0
==========================================================  =========

The pair's width lifts the wake, whatever its L; the loads' area does not, although it is four times the drawn gate area on the mirror node. The extracted cell nearly doubles the rise against its schematic (10.3 mV against 5.8 mV for P7). So the pair stays at W = 100 a side, and the loads take the area.

14. Pair 8 of 12.5/0.9, loads of 6/4.5 (Y2)
-------------------------------------------

Pair 8 fingers of 12.5/0.9 (90 um^2, W 100), loads 7 and 9 units of 6/4.5. Gain 43.9 dB. Sigma 1.60 mV, mean -9.62 mV. Wake rise 0 mV at ff_hot. Above the 1.5 mV aim.

15. Pair 8 of 12.5/0.9, loads of 8/5.4 (Y3), chosen
---------------------------------------------------

Pair 8 fingers of 12.5/0.9 (90 um^2, W 100), loads 7 and 9 units of 8/5.4 (M3 302 um^2, M4 389 um^2). Gain 43.8 dB at tt; saturation voltage of the loads 0.101 V at tt and 0.122 V at ff_hot, where the gain with OAS 0.2 V below VIN is 35.2 dB against 35.4 dB as drawn. Sigma 1.49 mV, mean -9.54 mV (finger form). Phase margin 90.4, 96.8 and 91.1 deg at 10 mA (crossover 101 kHz, 45.6 kHz and 109 kHz), 90.2, 90.2 and 90.1 deg at 10 uA. Wake rise 0 mV at ff_hot (schematic). These are the sizes drawn.

16. Y3 drawn and run
--------------------

Layout (layout/tnr_active_ota.tcl, ``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tnr_active_ota.tcl``): the pair in two rows of ten, ABBAABBA over BAABBAAB between dummies, fingers of 12.5/0.9 at a pitch of 2.1 um; the mirror in two rows of eight units of 8/5.4 between dummies, BABAABAB below and BABBABAB above, with the preset beside the lower row; the preset capacitor moved 8 um east to clear the wider pair. FB and VREF stay on the west edge and OAS on the east edge, which moves from x = 55 um to x = 67.8 um; the cell grows from about 2,900 um^2 to 4,540 um^2 (signoff figure tnr_active_ota.area_um2).

Designed offset of the schematic with no mismatch (``signoff sim signoff/tnr_active_ota.toml active_ota_offset --schematic --samples 0``): -9.18 mV at tt, -8.25 mV at ss_cold, -9.98 mV at ff_hot. The row's limits follow at -14.88 mV and -3.48 mV.

``signoff run signoff/tnr_active_ota.toml``, extracted layout: DRC, LVS and PEX pass, and the row is met, -12.09 mV to -5.98 mV at 3 sigma of 30 samples about the mean (sigma 1.02 mV, mean -9.03 mV). The run still ends SIGNOFF FAIL, only because signoff/pending lists the row as open ("nothing fails under the pending row tnr_active_ota:spec:active_ota_offset: remove the row").

The regulator on the extracted cell, before (main's drawing) and after, ``signoff sim signoff/regulator.toml loop_active handover handover_idle wake -j 2`` and ``signoff sim signoff/regulator.toml trim --samples 30 -j 2`` (the before trim on a scratch copy that points tnr_active_ota's layout at main's drawing):

======================================================  ===============================  ===============================
Row (limit)                                             Before, worst and corner         After, worst and corner
======================================================  ===============================  ===============================
active_phase_margin, 10 mA (at least 50 deg)            93.3, 95.7, 92.4 deg             79.5, 90.9, 79.2 deg
active_phase_margin, 10 uA                              90.1, 90.1, 90.1 deg             89.9, 90.0, 90.0 deg
handover_drop (at most 50 mV)                           24.79 mV, ss_cold                23.74 mV, ff_hot
handover_hot_low (at most 50 mV)                        33.47 mV, ss_cold                32.18 mV, ss_cold
handover_after_idle (at most 50 mV)                     24.85 mV, ss_cold                23.78 mV, ff_hot
pgood_handover (at least 1.5 V)                         1.7772 V, ss_cold                1.7780 V, ff_hot
wake_rise (at most 3 mV)                                0 mV                             0.004 mV, ff_hot
standby_after_short_active (at most 10 mV)              3.40 mV, ff_hot                  2.08 mV, ff_hot
standby_after_long_active (at most 10 mV)               2.88 mV, ff_hot                  2.80 mV, ff_hot
active_level_window (-25 mV to 0 mV, 30 samples)        -22.50 mV to -6.21 mV (tt and    -21.12 mV to -7.44 mV (all
                                                        ss_cold; ff_hot stopped)         three corners)
======================================================  ===============================  ===============================

Phase margins are given at tt, ss_cold and ff_hot. The extracted cell costs about 11 deg at tt and ff_hot against its schematic (90.4 and 91.1 deg), and the margin stays near 80 deg, above the 70 deg aimed at before the macro's wires. The active level window is narrower than before: its lowest sample rose 1.4 mV and its highest fell 1.2 mV, from the smaller offset spread about a designed value that moved only from -8.72 mV to -9.18 mV. On the same trim run the untrimmed error was 8.75 mV at 3 sigma and the trimmed error at most 3.33 mV, both met.
