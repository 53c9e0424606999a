# tetherless-node-regulator

The tetherless node regulator is a SKY130 hard macro that supplies 1.8 V to an energy-harvested wireless sensor node from a storage capacitor of 2.2 V to 4.0 V, over 0 C to 70 C. It is built on 5 V devices (g5v0d10v5 and the native nfet_05v0_nvt). Two regulators share the output, one trimmed feedback divider and one current reference. The node's STATE pin selects which of them regulates.

In standby an NMOS-input five-transistor OTA drives a small pass PMOS directly and holds loads up to 50 uA on under 0.8 uA of quiescent current. In active mode a larger five-transistor OTA drives a wide pass PMOS through a native NMOS source follower and holds 10 mA. The idle regulator has its pass gate pulled to VIN and its OTA bias cut. The divider is made of res_high_po units, and five binary-weighted segments shorted by pin-driven switches move the output in steps of 3.75 mV over about -60 mV to +56 mV. A production trim procedure in Tcl measures the untrimmed output at 27 C and 3.0 V, picks the code and verifies it.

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

RESULTS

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
