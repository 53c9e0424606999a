Design notes
============

Each entry is a failure met while designing, with its cause and its fix.

Standby load regulation at ss_cold
----------------------------------

With a standby pass device of W = 10 um, the output fell 3.4 mV from 0.1 uA to 50 uA at ss_cold, against the 3.0 mV load regulation budget. At 50 uA and 2.2 V the OTA had to pull PGS down to 0.60 V, only 0.22 V above the tail node, so the output-side input device left saturation and the loop gain at 1 Hz fell to 47 dB. The pass device was widened to two fingers of 10 um, which lifts PGS to 0.77 V and brings the fall to 1.9 mV.

Weak pull-up outside the model bins
-----------------------------------

The mode control's pull-up was first one PMOS of L = 60 um, and ngspice stopped with "could not find a valid modelname", because the kit bins g5v0d10v5 devices only up to L = 20 um. The pull-up is now three devices of L = 20 um in series, which draw 0.9 uA at tt and 3.0 V and 1.7 uA at ff and 4.0 V in active mode.
