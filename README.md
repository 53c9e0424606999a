# tetherless-node-regulator

The tetherless node regulator is a SKY130 hard macro that supplies 1.8 V to an energy-harvested wireless sensor node from a storage capacitor of 2.2 V to 4.0 V, over 0 C to 70 C. It is built on 5 V devices (g5v0d10v5 and the native nfet_05v0_nvt). Two regulators share the output, one trimmed feedback divider and one current reference. The node's STATE pin selects which of them regulates.

In standby an NMOS-input five-transistor OTA drives a small pass PMOS directly and holds loads up to 50 uA on under 0.8 uA of quiescent current. In active mode a larger five-transistor OTA drives a wide pass PMOS through a native NMOS source follower and holds 10 mA. The idle regulator has its pass gate pulled to VIN and its OTA bias cut. The active OTA carries a designed offset, so that its level at light load lies about 12 mV below the trimmed standby level and a wake never lifts the output. Its output is held at VIN until the bias cell reports that the active tail current flows. The divider is made of res_high_po units, and five binary-weighted segments shorted by pin-driven switches move the output in steps of 3.75 mV. A production trim procedure in Tcl measures the untrimmed output at 27 C and 3.0 V, picks the code and verifies it.

The standby OTA and the divider are drawn in Magic and simulated from their extracted netlists in every row. The other six leaf cells are simulated from their schematics.

```
 VIN ──┬──────────────┬─────────────────────────────┬───────────────────────┐
       │              │                             │                       │
   tnr_bias    tnr_standby_ota ─── PGS ──── tnr_standby_pass ───────────────┤
   (beta             │                                                      │
   multiplier, tnr_active_ota ── OAS ── tnr_follower ── PGA ── tnr_active_pass ──┬── VOUT
   start-up,         │                  (and bleed)                              │
   READY)            │                                                           │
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
| STATE | logic input | 0 V or VOUT | high selects the active regulator, with hysteresis and a weak pull-down |
| TRIM0 to TRIM4 | logic inputs | 0 V or VOUT | bit i high puts a segment of 2^i units in series |

The node must keep its load under 50 uA before it lowers STATE, and wait 20 us after raising STATE before it draws more. The regulator only sources current. STATE may be tied to VOUT, in which case the regulator passes from standby into active mode by itself during power-up.

## Results

RESULTS

## Using it

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | the sign-off command; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice | every bench |
| xschem | netlists of the leaf schematics |
| Magic | the layouts of the standby OTA and the divider, and their extraction |
| Netgen | LVS, run by signoff |
| KLayout | DRC, run by signoff, and the layout pictures (Python with the klayout module) |
| tclsh with tcllib | the trim procedure, the command benches and the tests |
| the SKY130 kit under PDK_ROOT | sky130A with its xschem, Magic and ngspice files |

signoff judges every figure against the locked limits of the specification. What is not met or not built yet is listed in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make netlists` | netlists of the xschem schematics into build/netlist |
| `make layout` | GDS of the standby OTA and the divider into build/layout, from their Magic scripts |
| `make cycle` | the main job: power-up from VIN = 0, standby, active with 10 mA, standby again, at typical, with each level printed in volts |
| `make test-tcl` | the Tcl tests of the trim procedure and the crossing table |
| `make test` | the Tcl tests, then `signoff run` on every configuration in signoff/ |
| `make crossings` | each block's shortest bench at the four corner crossings, outside CI (see doc/crossings.rst) |
| `make pictures` | the layout pictures in doc/, drawn by layout/picture.py |

## Layout

| Cell | Size | Picture |
|---|---|---|
| tnr_standby_ota | 21.7 um by 87.5 um (1,897 um^2) | doc/tnr_standby_ota_layout.png |
| tnr_divider | 156.5 um by 138.8 um (21,716 um^2) | doc/tnr_divider_layout.png |

The sizes are those of the GDS that `make layout` writes, and the pictures were drawn from it by layout/picture.py. The standby OTA's input pair is eight fingers in a common-centroid pattern (ABBA over BAAB) with a dummy at each row end, and each load is two devices in series between their own dummies. The divider's 320 bottom and 144 fixed top units are interdigitated 20 to 9 in five rows, the 31 trim units sit symmetrically about the array's centre, and every row ends in a shorted dummy.

![standby OTA](doc/tnr_standby_ota_layout.png) ![divider](doc/tnr_divider_layout.png)

## Files

| Path | Contents |
|---|---|
| xschem/ | the leaf cells, one schematic each |
| spice/tnr_regulator.spice | the macro, hand-written SPICE above the leaf cells |
| layout/ | the Magic scripts of the drawn cells and the picture script |
| benches/ | ngspice benches, one for each row, the command benches and the crossing configuration |
| tcl/ | the production trim procedure and the crossing table |
| tests/ | the Tcl tests, their cases and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table, the design notes, the crossing results and the layout pictures |
