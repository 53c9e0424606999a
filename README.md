# tetherless-node-regulator

The tetherless node regulator is a SKY130 hard macro that supplies 1.8 V to an energy-harvested wireless sensor node from a storage capacitor of 2.2 V to 4.0 V, over 0 C to 70 C. It is built on 5 V devices (g5v0d10v5 and the native nfet_05v0_nvt). Two regulators share the output, one trimmed feedback divider and one current reference. The node's STATE pin selects which of them regulates.

In standby an NMOS-input five-transistor OTA drives a small pass PMOS directly and holds loads up to 50 uA on under 0.8 uA of quiescent current. In active mode a larger five-transistor OTA drives a wide pass PMOS through a native NMOS source follower and holds 10 mA. The idle regulator has its pass gate pulled to VIN and its OTA bias cut. The active OTA carries a designed offset, so that its level at light load lies below the standby level (13.2 mV to 15.3 mV below at code 16 over the three corners, wake bench in the CI run below, seven drawn cells extracted) and a wake lifts the output by at most 1.43 mV over 30 trimmed samples against the 3 mV allowed (wake_trimmed bench in the same run). Its output is held at VIN until the bias cell reports that the active tail current flows. The divider is made of res_high_po units, and five binary-weighted segments shorted by pin-driven switches move the output in steps of 3.75 mV. A production trim procedure in Tcl measures the untrimmed output at 27 C and 3.0 V, picks the code and verifies it, and computes the settling wait after each code change from the loop's measured response.

A power-on latch keeps the active regulator off after VIN comes up, whatever STATE does, until PGOOD first rises, so that a power-up from VIN = 0 and a hot-plug of a charged storage capacitor charge the output through the small standby pass device alone. A short drop-out of VIN in active mode leaves the latch set, and at the two corner crossings that signoff/pending lists, with STATE tied to VOUT, the active loop takes the last part of a power-up's charge. A current limit bounds the active pass current in a short, and two push-pull outputs in the VOUT domain tell the node when VOUT is within its window (PGOOD) and when the active regulator holds the output after STATE rises (READY).

Seven leaf cells are drawn in Magic and simulated from their extracted netlists in every row: the standby OTA and its pass device, the divider, and the whole active path (the active OTA, the follower, the active pass device with its sense device, and the current limit). The bias cell (tnr_bias), the mode cell with the power-on latch (tnr_mode) and the status cell (tnr_status) are simulated from their schematics with estimated wire loads until they are drawn, and signoff/pending lists them. A Verilog-A model of the standby loop and the divider, compiled by OpenVAF, takes its parameters from block runs of the extracted cells at each corner, agrees with the transistors' trimmed output, and gives the trim yield of 1,000 samples. The datasheet is doc/datasheet.rst.

```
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
```

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| VIN | supply | 2.2 V to 4.0 V | storage capacitor |
| VSS | ground | 0 V | substrate and every return |
| VOUT | output | 1.8 V | load and the external 4.7 uF capacitor (0.1 ohm ESR) |
| VREF | analog input | 1.2 V | reference, gate load only, at 1.2 V before VIN rises |
| STATE | logic input | 0 V or VOUT | high selects the active regulator, with hysteresis and a weak pull-down |
| TRIM0 to TRIM4 | logic inputs | 0 V or VOUT | bit i high puts a segment of 2^i units in series |
| PGOOD | logic output | 0 V or VOUT | high while VOUT is above 94.4 percent of its trimmed level, low from power-up until then |
| READY | logic output | 0 V or VOUT | high once the active regulator holds the output after STATE rises, low in standby |

The node must keep its load under 50 uA until PGOOD first rises and before it lowers STATE, and wait for READY, or 20 us, after raising STATE before it draws more. The regulator only sources current. STATE may be tied to VOUT, in which case the regulator passes from standby into active mode by itself once PGOOD has risen. STATE reads high above 1.39 V and low below 0.92 V at every corner (mode bench in the CI run below, seven drawn cells extracted), and its pull-down draws at most 34 nA from the driver.

## Results

The tables below are the specification tables that CI printed for the eight configurations in signoff/, in a run of `.ci/run` on commit 1149c41 in a fresh clone with an empty HOME, which took 1360 s on 8 cores. All eight runs ended SIGNOFF PASS, and the five planted faults were caught. The regulator's rows include the project's own rows of the power-on latch, the current limit and the PGOOD and READY outputs, all met at every corner. signoff/pending lists the cells that are not drawn yet, the macro, and the power-up peak that the corner crossings found above its row's limit at two crossings outside the locked corners (doc/crossings.rst). The datasheet, doc/datasheet.rst, gives the electrical characteristics of this run with the least, typical and greatest figure of each, the typical curves and the trim procedure.

Every row of the regulator configuration simulates the seven drawn cells from their extracted layouts (capacitance only) and tnr_bias, tnr_mode and tnr_status from their schematics. signoff marks such a row "met on the schematic", because some of its cells are schematics. The divider's step-error row involves the divider alone and is marked "met", since it comes from the extracted layout only. The model rows compare the Verilog-A model, whose parameters come from block runs of the extracted OTA and divider at the same corner, with the transistors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed standby output error, 3 sigma of mismatch, 27 C, 3.0 V | at least -40, at most 40 | 8.7104 | mV | tt, 3sigma of 30 samples | -4.5358 | 8.7104 | met on the schematic |
| Trimmed standby output error over 2.2 to 4.0 V, 0 to 70 C, 0.1 to 50 uA, each sample trimmed on itself | at most 10 | 3.216 | mV | ss_cold sample 16 | 1.0392 | 3.216 | met on the schematic |
| Standby quiescent current, no load, divider included, 4.0 V, 27 C | at most 0.8 | 0.62784 | uA | tt vdd=4.0 | 0.62784 | 0.62784 | met on the schematic |
| Active quiescent current, no load, 3.0 V, 27 C | at most 30 | 20.93 | uA | tt | 20.93 | 20.93 | met on the schematic |
| Fall below the pre-step output when the load steps 0.1 uA to 10 mA in 1 us, 20 us after STATE rises | at most 50 | 23.711 | mV | ff_hot | 22.087 | 23.711 | met on the schematic |
| Active loop phase margin at 10 uA and 10 mA | at least 50 | 79.212 | deg | ff_hot iload=10m | 79.212 | 90.845 | met on the schematic |
| Off-state leakage of the active pass device into the output, 70 C, 4.0 V | at most 10 | 0.072975 | nA | ff_hot | 0.072975 | 0.072975 | met |
| Standby PSRR at 1 kHz | at least 40 | 58.439 | dB | tt | 58.439 | 58.439 | met on the schematic (stretch) |
| Whole circuit, power-up and a full standby, active, standby cycle: worst untrimmed output error in regulation | at most 60 | 20.34 | mV | tt | 20.34 | 20.34 | met on the schematic |
| Whole circuit in both modes at light and full load: worst untrimmed output error | at most 60 | 21.765 | mV | ff_hot | 20.255 | 21.765 | met on the schematic |
| Standby loop phase margin at 0.1 uA and 50 uA | at least 45 | 52.661 | deg | ff_hot iload=50u | 52.661 | 89.384 | met on the schematic |
| Current reference settled within 10 percent, after the supply ramp ends, for a fast and a slow ramp | at most 200 | 36.983 | us | ss_cold ramp=10u | 0 | 36.983 | met on the schematic |
| Verilog-A model against the transistors: trimmed standby output | at most 3 | 0.7054 | mV | ss_cold | 0.6034 | 0.7054 | met on the schematic |
| Whole circuit in both modes at 70 C and 2.2 V, where the pass devices are weakest: worst untrimmed output error | at most 60 | 29.193 | mV | ss_cold temp=70 vdd=2.2 | 29.169 | 29.193 | met on the schematic |
| Handover drop at 70 C and 2.2 V | at most 50 | 32.108 | mV | ss_cold temp=70 vdd=2.2 | 31.953 | 32.108 | met on the schematic |
| Handover drop after a long unloaded active period, standby for 50 ms, then STATE high and 10 mA 20 us later | at most 50 | 23.761 | mV | ff_hot | 22.142 | 23.761 | met on the schematic |
| Largest trim step of the divider away from 3.75 mV over all 32 codes, which bounds the switch-resistance residual of the trimmed budget | at most 0.5 | 0.055015 | mV | ff_hot | 0.052758 | 0.055015 | met |
| Handover drop of 30 mismatch samples, each trimmed on itself first, so that the level difference of the two loops is in it | at most 50 | 28.767 | mV | tt sample 1 | 16.858 | 28.767 | met on the schematic |
| Current reference settled within 10 percent, after a 10 s supply ramp from 0 V ends, inside the 10 ms a harvester node waits before it loads the output | at most 10 | 0 | ms | tt | 0 | 0 | met on the schematic |
| Current reference settled within 10 percent after the supply dips to 0.5 V and recovers over 1 s, inside the 10 ms a harvester node waits before it loads the output | at most 10 | 0 | ms | tt | 0 | 0 | met on the schematic |
| Longest time after either STATE edge that the reference current stays more than 10 percent from its settled value, code 16 at 0.1 uA | at most 20 | 0 | us | tt | 0 | 0 | met on the schematic |
| Time after STATE falls until the standby OTA tail current stays within 10 percent of its settled value | at most 20 | 5.4728 | us | ss_cold | 2.2458 | 5.4728 | met on the schematic |
| Time after STATE rises until the active OTA tail and the follower sink stay within 10 percent of their currents, before the load may step at 20 us | at most 20 | 11.714 | us | ss_cold | 8.3408 | 11.714 | met on the schematic |
| Active level at 0.1 uA less the trimmed standby level at 3.0 V and 27 C, for every sample: below it and within 25 mV | at least -25, at most 0 | -21.083 | mV | ss_cold sample 1 | -21.083 | -7.4028 | met on the schematic |
| Gain of the standby OTA as the model takes it from its block run, between the pass-gate levels of 0.1 uA and 60 uA at 3.0 V, which load regulation needs | at least 50 | 57.716 | dB | ss_cold | 57.716 | 57.904 | met on the schematic |
| Share of 1,000 Verilog-A model samples, offsets and ratio errors drawn with a fixed seed from the block mismatch runs, each trimmed and verified like the transistors, whose trimmed error stays within 10 mV | at least 99.73 | 100 | % | tt | 100 | 100 | met on the schematic |
| Largest code change, 0 to 31 and 31 to 0 at the 5 uA trim load, settles within half a step inside the wait that the trim procedure computes | at most 1.875 | 0.0005 | mV | ff_hot | 0.0003 | 0.0005 | met on the schematic |
| Rise of VOUT within 20 us of STATE rising at 0.1 uA, code 16 | at most 3 | 0.004 | mV | ff_hot | 0 | 0.004 | met on the schematic |
| VOUT 2 ms after STATE falls, after 20 us of active mode at 0.1 uA, distance from 1.8 V, code 16 | at most 10 | 2.081 | mV | ff_hot | 1.898 | 2.081 | met on the schematic |
| VOUT 2 ms after STATE falls, after 30 ms of active mode at 0.1 uA, distance from 1.8 V, code 16 | at most 10 | 2.8 | mV | ff_hot | 1.649 | 2.8 | met on the schematic |
| Rise of VOUT within 20 us of STATE rising at 0.1 uA, 30 mismatch samples each trimmed on itself first | at most 3 | 1.426 | mV | tt sample 6 | 0 | 1.426 | met on the schematic |
| VOUT 2 ms after STATE falls, after 20 us of active mode at 0.1 uA, distance from 1.8 V, 30 trimmed samples | at most 10 | 2.295 | mV | tt sample 16 | 0.012 | 2.295 | met on the schematic |
| VOUT 2 ms after STATE falls, after 30 ms of active mode at 0.1 uA, distance from 1.8 V, 30 trimmed samples | at most 10 | 2.081 | mV | tt sample 16 | 0.003 | 2.081 | met on the schematic |
| Output error 40 ms after VIN starts its 100 us ramp from 0 V, with STATE tied to VOUT through 1 kohm, so that the regulator passes from standby into active mode on its own | at most 60 | 13.55 | mV | ff_hot state_connection=1 | 11.177 | 13.55 | met on the schematic |
| Output error 40 ms after VIN starts its 100 us ramp from 0 V, with nothing on STATE, so that the pull-down holds standby | at most 60 | 2.016 | mV | ss_cold state_connection=2 | 1.632 | 2.016 | met on the schematic |
| Output error 40 ms after VIN starts its 100 us ramp from 0 V, with STATE driven low through 1 kohm | at most 60 | 2.016 | mV | ss_cold state_connection=0 | 1.632 | 2.016 | met on the schematic |
| Hysteresis of the STATE input, from thresholds taken on a slow sweep of STATE through 1 kohm at the corner's supply | at least 200 | 351.86 | mV | ss_cold | 351.86 | 464.45 | met on the schematic |
| Current of the STATE pull-down with STATE held at 1.8 V | at most 50 | 34.42 | nA | ff_hot | 13.629 | 34.42 | met on the schematic |
| Peak supply current after the 100 us VIN ramp from 0 V, with STATE tied to VOUT through 1 kohm, so that the power-on latch keeps the active loop out of the charge | at most 5 | 2.2191 | mA | ff_hot state_connection=1 | 0.48859 | 2.2191 | met on the schematic |
| Current from a 100 uF store charged to the corner's supply and switched onto VIN through 10 ohm in 1 us, after its first 5 us, with STATE low and tied to VOUT | at most 5 | 2.2102 | mA | ff_hot state_connection=0 | 0.48491 | 2.2102 | met on the schematic |
| Output error 40 ms after the charged store is switched onto VIN, with STATE low and tied to VOUT | at most 60 | 13.763 | mV | ff_hot state_connection=1 | 1.652 | 13.763 | met on the schematic |
| VOUT 200 us after VIN returns from a 100 us dip to 1.9 V in active mode at 10 mA, distance from its level before the dip | at most 10 | 0.01 | mV | ff_hot | 0 | 0.01 | met on the schematic |
| Output current at which VOUT has fallen 100 mV below its 10 mA level on a slow load ramp, at 3.0 V on ss at 0 C and 70 C, where the pass device still has the drive | at least 15 | 21.233 | mA | ss_cold temp=0 vdd=3.0 | 21.233 | 24.767 | met on the schematic |
| Output current at which VOUT has fallen 100 mV below its 10 mA level on a slow load ramp, at the fast, hot corner | at most 45 | 31.239 | mA | ff_hot | 31.239 | 31.239 | met on the schematic |
| Supply current into a 0.5 ohm short of VOUT in active mode, mean over the last 100 us of a 200 us short | at most 45 | 31.921 | mA | ff_hot | 22.519 | 31.921 | met on the schematic |
| Highest VOUT above 1.8 V within 2 ms after the 0.5 ohm short is removed at 10 mA | at most 50 | -20.059 | mV | tt | -21.437 | -20.059 | met on the schematic |
| Phase margin of the current-limit loop in a 0.5 ohm short | at least 45 | 71.816 | deg | ff_hot | 71.816 | 78.241 | met on the schematic |
| VOUT at which the PGOOD comparator rises on a slow VOUT ramp, as a percent of the output level at code 16 | at least 93, at most 96 | 94.38 | % | ss_cold | 94.38 | 94.396 | met on the schematic |
| Rising less falling VOUT threshold of the PGOOD comparator | at least 20 | 31.073 | mV | ss_cold | 31.073 | 39.452 | met on the schematic |
| Delay from the PGOOD comparator rising to PGOOD rising | at least 1.4 | 1.8096 | ms | ff_hot | 1.8096 | 3.5651 | met on the schematic |
| Highest PGOOD level while VOUT is below 1.6 V during the power-up from VIN, with 10 Mohm from PGOOD to VOUT, STATE low and tied to VOUT | at most 0.3 | 0.00032752 | V | ss_cold state_connection=1 | 0.00024854 | 0.00032752 | met on the schematic |
| Highest PGOOD level while VOUT is below 1.6 V after VIN dips to 0.5 V, with STATE tied to VOUT | at most 0.3 | 1.7509e-06 | V | ss_cold | 3.0597e-07 | 1.7509e-06 | met on the schematic |
| Lowest PGOOD level through the handover, with 10 mA stepped 20 us after STATE rises | at least 1.5 | 1.778 | V | ff_hot | 1.778 | 1.7795 | met on the schematic |
| Delay from STATE rising to READY rising, code 16 at 0.1 uA | at most 20 | 12.829 | us | ss_cold | 8.4703 | 12.829 | met on the schematic |
| Delay from STATE rising to READY rising at 70 C and 2.2 V | at most 20 | 12.141 | us | ss_cold temp=70 vdd=2.2 | 9.6347 | 12.141 | met on the schematic |
| Delay from STATE falling to READY falling | at most 2 | 0.0141 | us | ss_cold | 0.01097 | 0.0141 | met on the schematic |
| Handover drop with the load stepped from 0.1 uA to 10 mA in 1 us as READY rises | at most 50 | 23.838 | mV | ff_hot | 22.18 | 23.838 | met on the schematic |
| Handover drop with the load stepped as READY rises, at 70 C and 2.2 V | at most 50 | 32.143 | mV | ss_cold temp=70 vdd=2.2 | 32.004 | 32.143 | met on the schematic |
| Standby supply current at 4.0 V and no load at every corner, divider and PGOOD comparator included | at most 0.8 | 0.75729 | uA | ff_hot vdd=4.0 | 0.55586 | 0.75729 | met on the schematic |
| Output error 40 ms after VIN starts its 100 us ramp from 0 V into 18 kohm (0.1 mA at 1.8 V, twice the start-up load), with STATE low and tied to VOUT | at most 60 | 15.548 | mV | ff_hot load_resistance=18000 state_connection=1 | 0.431 | 15.548 | met on the schematic |
| PGOOD 40 ms after VIN starts its 100 us ramp from 0 V into 18 kohm, with STATE low and tied to VOUT | at least 1.5 | 1.7845 | V | ff_hot load_resistance=18000 state_connection=1 | 1.7845 | 1.8007 | met on the schematic |

The configurations of the drawn cells judge each cell alone on its extracted layout, after zero DRC errors and an LVS match. The offset rows of the two OTAs run at typical, where the mismatch samples are drawn. The active OTA's row is centred on its designed offset, which the schematic gives with no mismatch.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby OTA input-referred offset, 3 sigma of mismatch, PGS 1.1 V below VIN | at least -5.7, at most 5.7 | 4.0657 | mV | tt, 3sigma of 30 samples | -2.5659 | 4.0657 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Current into VOUT at 1.8 V with PGS at the corner's 50 uA gate voltage of the schematic (1.6724 V at tt, 0.76895 V at ss_cold, 2.7865 V at ff_hot, found by signoff sim --schematic of a PGS sweep in 50 uV steps). The window of 10 percent about 50 uA holds the 0.1 mV rounding of that voltage (under 1 percent of current) and the drawn fingers simulated as two devices of 10 um instead of one of two fingers (0.4 to 0.5 percent), and fails a device of the wrong width or length, whose current moves by far more | at least 45, at most 55 | 50.266 | uA | ff_hot | 50.168 | 50.266 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest trim step of the drawn divider away from 3.75 mV over all 32 codes | at most 0.5 | 0.055015 | mV | ff_hot | 0.052758 | 0.055015 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Active OTA input-referred offset, 3 sigma of mismatch about the designed -9.18 mV, with OAS where the follower holds it at 10 uA and the tail at its tnr_bias current. The designed value is the schematic with no mismatch at tt (signoff sim signoff/tnr_active_ota.toml active_ota_offset --schematic, -8.25 mV at ss_cold and -9.98 mV at ff_hot). | at least -14.88, at most -3.48 | -5.981 | mV | tt, 3sigma of 30 samples | -12.085 | -5.981 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Follower pole, PGA over OAS at -3 dB, the active pass gate as its load, the pass device at 100 uA into 1.8 V | at least 1 | 10.782 | MHz | ss_cold | 10.782 | 13.258 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pass over sense drain current at 10 mA into VOUT at 1.8 V, SNS held at 1.8 V as tnr_limit holds it, design 1000 | at least 800, at most 1200 | 874.78 |  | ff_hot | 874.78 | 987.22 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Limit current into OAS at twice the trip sense current, OAS held at its level in a short; it must exceed the active OTA's tail from tnr_bias (3.4 uA to 5.2 uA over the corners, 6 uA in the budget), which pulls OAS down in a short | at least 6 | 697.92 | uA | ff_hot | 697.92 | 1119.7 | met |

The planted faults and what caught them in that run:

| Fault | Patch | Caught by |
|---|---|---|
| active pass pull-up returned to VOUT, in its schematic and its layout | tests/faults/pass_pullup_to_vout.patch | pass_leakage, 3.999e7 nA at ff_hot |
| standby OTA tail mirror ten times too wide | tests/faults/standby_tail_ratio.patch | standby_iq, 3.50 uA at tt and 4.0 V |
| the same slip, on the model's gain parameter | tests/faults/standby_tail_ratio.patch | standby_ota_gain, 39.8 dB at ff_hot (39.8 dB to 45.3 dB at the three corners) |
| sense device ten times too wide, in its schematic and its layout | tests/faults/sense_ten_times_wide.patch | handover_drop, 171 mV at ss_cold (150 mV to 171 mV at the three corners) |
| a trim switch drain joined to the wrong segment node | tests/faults/trim_switch_drain.patch | LVS of the divider |

## Verification

| Check | Configuration or target | In CI |
|---|---|---|
| every row of the specification and the project's own rows, at tt, ss_cold and ff_hot, with the seven drawn cells extracted | signoff/regulator.toml | yes |
| DRC, LVS, extraction and one row on each drawn cell alone | signoff/tnr_standby_ota.toml, tnr_standby_pass.toml, tnr_divider.toml, tnr_active_ota.toml, tnr_follower.toml, tnr_active_pass.toml and tnr_limit.toml | yes |
| the Verilog-A model against the transistors, and the trim yield of 1,000 model samples | the model bench in signoff/regulator.toml | yes |
| planted faults in the circuit and the layout | the [[fault]] entries of the configurations | yes |
| the Tcl tests of the trim procedure, the settling wait, the model's fits and the crossing table | tests/ | yes |
| each block's shortest bench at the four corner crossings | `make crossings`, recorded in doc/crossings.rst | no |
| the typical curves and the output noise | `make curves`, shown in doc/datasheet.rst | no |

The design has no clocked logic. Mode control is 5 V transistor logic inside tnr_mode and is simulated in every bench, so no Icarus reset test or OpenROAD flow applies.

## Using it

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | the sign-off command; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice | every bench |
| xschem | netlists of the leaf schematics |
| Magic | the layouts of the drawn cells, and their extraction |
| Netgen | LVS, run by signoff |
| KLayout | DRC, run by signoff, and the layout pictures (Python with the klayout module) |
| OpenVAF | compiles the Verilog-A model into build/model for ngspice |
| tclsh with tcllib | the trim procedure, the command benches, the datasheet table and the tests |
| Python 3 with venv | the typical curves (matplotlib from PyPI, in build/venv) and the layout pictures |
| the SKY130 kit under PDK_ROOT | sky130A with its xschem, Magic and ngspice files |

signoff judges every figure against the locked limits of the specification. What is not met or not built yet is listed in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make netlists` | netlists of the xschem schematics into build/netlist |
| `make layout` | GDS of the drawn cells into build/layout, from their Magic scripts, which stop where a pass device's wiring carries more than the kit allows |
| `make model` | the Verilog-A model compiled by OpenVAF into build/model/tnr_standby.osdi |
| `make cycle` | the main job: power-up from VIN = 0, standby, active with 10 mA, standby again, at typical, with each level printed in volts |
| `make test-tcl` | the Tcl tests of the trim procedure, the settling wait, the model's fits and the crossing table |
| `make test` | the Tcl tests, then `signoff run` on every configuration in signoff/ |
| `make crossings` | each block's shortest bench at the four corner crossings, outside CI (see doc/crossings.rst) |
| `make curves` | the typical curves of the datasheet and the output noise of both modes, drawn by doc/curves.py into doc/curve_*.png from the benches of benches/curves.toml, outside CI |
| `make curves-yield YIELD_LOG=...` | the trim yield histogram doc/curve_yield.png, from the log of the model bench |
| `make pictures` | the layout pictures in doc/, drawn by layout/picture.py |
| `make datasheet RUN=...` | doc/electrical.rst, the datasheet's electrical characteristics, from the values of a signoff run |

## Layout

| Cell | Size | Picture |
|---|---|---|
| tnr_standby_ota | 21.7 um by 87.5 um (1,897 um^2) | doc/tnr_standby_ota_layout.png |
| tnr_standby_pass | 10.6 um by 14.1 um (149 um^2) | doc/tnr_standby_pass_layout.png |
| tnr_divider | 156.5 um by 140.8 um (22,044 um^2) | doc/tnr_divider_layout.png |
| tnr_active_ota | 71.3 um by 63.6 um (4,539 um^2) | doc/tnr_active_ota_layout.png |
| tnr_follower | 25.0 um by 9.4 um (235 um^2) | doc/tnr_follower_layout.png |
| tnr_active_pass | 59.6 um by 54.6 um (3,254 um^2) | doc/tnr_active_pass_layout.png |
| tnr_limit | 50.1 um by 46.4 um (2,324 um^2) | doc/tnr_limit_layout.png |

The sizes are those of the GDS that `make layout` writes, and the pictures were drawn from it by layout/picture.py. Each device type sits in its own guard ring, dummies have every terminal on one net, and every port is labelled on metal in the top cell.

The standby OTA's input pair is eight fingers in a common-centroid pattern (ABBA over BAAB) with a dummy at each row end, and each load is two devices in series between their own dummies. The divider's 320 bottom and 144 fixed top units are interdigitated 20 to 9 in five rows, the 31 trim units sit symmetrically about the array's centre, and every row ends in a shorted dummy. The active OTA's pair is eight fingers a side in two rows (ABBAABBA over BAABBAAB) between dummies, and its mirror is 16 equal units, 7 for the diode and 9 for the output, in two rows between dummies, so that the designed 9 to 7 ratio is a count of units. The active pass device is two halves of 15 fingers with the sense device in the gap between them on the same gate line. Metal3 straps cross its fingers every 12.5 um and pick up each strip, so that no metal1 segment carries more than 0.56 mA in a 45 mA short, and its script stops where a strip, strap or via array would carry more than the kit's figure at 90 C (the datasheet gives the table). The limit's sense mirror is one row of units with the output unit at the diode's centroid, and the follower's native device is ten fingers in a substrate ring of its own.

Pins face the cells they join in the macro. The standby pass device has PGS on its south edge, to sit on the standby OTA's PGS pin. OAS leaves the active OTA on its east edge and enters the follower on its west edge, and PGA leaves the follower on its east edge and enters the pass device on its west edge, where SNS leaves for the limit's east edge. VIN and VOUT leave both pass devices on their east edges on metal3 and metal4, for the macro's straps.

![standby OTA](doc/tnr_standby_ota_layout.png) ![standby pass device](doc/tnr_standby_pass_layout.png) ![divider](doc/tnr_divider_layout.png)

![active OTA](doc/tnr_active_ota_layout.png) ![follower](doc/tnr_follower_layout.png) ![active pass device](doc/tnr_active_pass_layout.png) ![limit](doc/tnr_limit_layout.png)

## Files

| Path | Contents |
|---|---|
| xschem/ | the leaf cells, one schematic each |
| spice/tnr_regulator.spice | the macro, hand-written SPICE above the leaf cells |
| layout/ | the Magic scripts of the drawn cells and the picture script |
| model/tnr_standby.va | the Verilog-A model of the standby loop and the trim divider |
| benches/ | ngspice benches, one for each row, the command benches (trim, settling, model) and the crossing and curve configurations |
| tcl/ | the production trim procedure with its settling wait, the model's fits, the crossing table, the datasheet table, the drawing procedures that the layout scripts share and the pass devices' current table |
| tests/ | the Tcl tests, their cases and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its curves (doc/curves.py) and its generated table (doc/electrical.rst), the design review table, the design notes, the crossing results and the layout pictures |
