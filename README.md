# tetherless-node-regulator

The tetherless node regulator is a SKY130 hard macro that supplies 1.8 V to an energy-harvested wireless sensor node from a storage capacitor of 2.2 V to 4.0 V, over 0 C to 70 C. It is built on 5 V devices (g5v0d10v5 and the native nfet_05v0_nvt). Two regulators share the output, one trimmed feedback divider and one current reference. The node's STATE pin selects which of them regulates.

In standby an NMOS-input five-transistor OTA drives a small pass PMOS directly and holds loads up to 50 uA on under 0.8 uA of quiescent current. In active mode a larger five-transistor OTA drives a wide pass PMOS through a native NMOS source follower and holds 10 mA. The idle regulator has its pass gate pulled to VIN and its OTA bias cut. The divider is made of res_high_po units, and five binary-weighted segments shorted by pin-driven switches move the output in steps of 3.75 mV. The closed switches' residual resistance leaves code 0 at -58.5 mV and code 31 at +56.2 mV from 1.8 V (divider bench at tt, schematic). A production trim procedure in Tcl measures the untrimmed output at 27 C and 3.0 V, picks the code and verifies it.

```
 VIN ──┬──────────────┬─────────────────────────────┬───────────────────────┐
       │              │                             │                       │
   tnr_bias    tnr_standby_ota ─── PGS ──── tnr_standby_pass ───────────────┤
   (beta             │                                                      │
   multiplier, tnr_active_ota ── OAS ── tnr_follower ── PGA ── tnr_active_pass ──┬── VOUT
   start-up)         │                  (and bleed)                              │
       │             │                                                           │
 STATE ── tnr_mode ── ACT, ACTB to every enable and pull-up                      │
 VREF ─── both OTA reference inputs       FB ── both OTA feedback inputs ◄── tnr_divider ◄── TRIM[4:0]
```

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| VIN | supply | 2.2 V to 4.0 V | storage capacitor |
| VSS | ground | 0 V | substrate and every return |
| VOUT | output | 1.8 V | load and the external 4.7 uF capacitor (0.1 ohm ESR) |
| VREF | analog input | 1.2 V | reference, gate load only |
| STATE | logic input | 0 V or VOUT | high selects the active regulator |
| TRIM0 to TRIM4 | logic inputs | 0 V or VOUT | bit i high puts a segment of 2^i units in series |

The node must keep its load under 50 uA before it lowers STATE, and wait 20 us after raising STATE before it draws more. The regulator only sources current.

## Results

The table below is the specification table that `signoff run signoff/regulator.toml` wrote in the CI run of commit 15309ac. Every figure comes from the schematics, simulated with junction areas and estimated wire capacitance, since no block is drawn yet. The run ended SIGNOFF OPEN, because the model agreement row has no model bench yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed standby output error, 3 sigma of mismatch, 27 C, 3.0 V | at least -40, at most 40 | 10.317 | mV | tt, 3sigma of 30 samples | -7.276 | 10.317 | met on the schematic |
| Trimmed standby output error over 2.2 to 4.0 V, 0 to 70 C, 0.1 to 50 uA, each sample trimmed on itself | at most 10 | 3.3669 | mV | ss_cold sample 20 | 1.1074 | 3.3669 | met on the schematic |
| Standby quiescent current, no load, divider included, 4.0 V, 27 C | at most 0.8 | 0.39671 | uA | tt vdd=4.0 | 0.39671 | 0.39671 | met on the schematic |
| Active quiescent current, no load, 3.0 V, 27 C | at most 30 | 19.293 | uA | tt | 19.293 | 19.293 | met on the schematic |
| Fall below the pre-step output when the load steps 0.1 uA to 10 mA in 1 us, 20 us after STATE rises | at most 50 | 11.699 | mV | ss_cold | 11.426 | 11.699 | met on the schematic |
| Active loop phase margin at 10 uA and 10 mA | at least 50 | 90.211 | deg | ff_hot iload=10u | 90.211 | 101.2 | met on the schematic |
| Off-state leakage of the active pass device into the output, 70 C, 4.0 V | at most 10 | 0.0074394 | nA | ff_hot | 0.0074394 | 0.0074394 | met on the schematic |
| Standby PSRR at 1 kHz | at least 40 | 70.227 | dB | tt | 70.227 | 70.227 | met on the schematic (stretch) |
| Whole circuit, power-up and a full standby, active, standby cycle: worst untrimmed output error in regulation | at most 60 | 10.188 | mV | tt | 10.188 | 10.188 | met on the schematic |
| Whole circuit in both modes at light and full load: worst untrimmed output error | at most 60 | 9.971 | mV | ff_hot | 6.491 | 9.971 | met on the schematic |
| Standby loop phase margin at 0.1 uA and 50 uA | at least 45 | 65.896 | deg | ff_hot iload=50u | 65.896 | 90.033 | met on the schematic |
| Current reference settled within 10 percent, after the supply ramp ends, for a fast and a slow ramp | at most 200 | 64.711 | us | ss_cold ramp=10u | 0 | 64.711 | met on the schematic |
| Verilog-A model against the transistors: trimmed standby output | at most 3 |  | mV |  |  |  | not measured |
| Whole circuit in both modes at 70 C and 2.2 V, where the pass devices are weakest: worst untrimmed output error | at most 60 | 8.363 | mV | ss_cold temp=70 vdd=2.2 | 7.351 | 8.363 | met on the schematic |
| Handover drop at 70 C and 2.2 V | at most 50 | 14.634 | mV | ss_cold temp=70 vdd=2.2 | 13.36 | 14.634 | met on the schematic |
| Handover drop after a long unloaded active period, standby for 50 ms, then STATE high and 10 mA 20 us later | at most 50 | 14.426 | mV | ff_hot | 13.058 | 14.426 | met on the schematic |
| Largest trim step of the divider away from 3.75 mV over all 32 codes, which bounds the switch-resistance residual of the trimmed budget | at most 0.5 | 0.056593 | mV | ff_hot | 0.054203 | 0.056593 | met on the schematic |
| Handover drop of 30 mismatch samples, each trimmed on itself first, so that the level difference of the two loops is in it | at most 50 | 16.588 | mV | tt sample 30 | 8.372 | 16.588 | met on the schematic |
| Current reference settled within 10 percent, after a 10 s supply ramp from 0 V ends, inside the 10 ms a harvester node waits before it loads the output | at most 10 | 0 | ms | tt | 0 | 0 | met on the schematic |
| Current reference settled within 10 percent after the supply dips to 0.5 V and recovers over 1 s, inside the 10 ms a harvester node waits before it loads the output | at most 10 | 0 | ms | tt | 0 | 0 | met on the schematic |

## Using it

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every figure against the locked limits of the specification, and only a run whose last line is SIGNOFF PASS is signed off. What is not met or not built yet is listed in signoff/pending, which CI prints.

The netlists are made from the xschem schematics by `make netlists`. The main job, a power-up from VIN = 0 followed by a full standby, active, standby cycle with a 10 mA load at typical, runs and prints its figures with

    make cycle

The tests (the Tcl tests of the trim procedure, then `signoff run` on signoff/regulator.toml) run with

    make test

## Files

| Path | Contents |
|---|---|
| xschem/ | the leaf cells, one schematic each |
| spice/tnr_regulator.spice | the macro, hand-written SPICE above the leaf cells |
| benches/ | ngspice benches, one for each row, and the trim command benches |
| tcl/trim.tcl | the production trim procedure |
| tests/ | the Tcl tests, their cases and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
