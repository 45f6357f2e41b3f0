trim_step_shift, attempt 2: decoupling of 24 units
==================================================

Row
---

trim_step_shift (trim_step_burst bench, at most 0.025 UI). On the schematic
pair it was 0.0121, 0.0151 and 0.0113 UI at tt, slow and fast. On the drawn
pair with the bias ratio that restores 625 MHz and the 11 % span up at slow
(bias diodes of 18 units, a trim of 10 units a code on a main of 105 codes,
design review R35 and R39) it was 0.0434, 0.0377 and 0.0515 UI (bench
trim_step_burst at tt, slow and fast on the cells of commit 8607ee1).

Cause
-----

A step of trim_a from 31 to 32 changes every bit. Each trim branch was
steered to its bias diode or to a supply, so the node between a branch's
source and its switches swung by several hundred millivolts, and on the
drawn pair those nodes carry their wiring as well as their junctions (52 fF
on tn5_a). Their charge went onto the bias lines (vbp_a moved 14.5 mV around
the step at slow). What remains after the kick is the frequency step of the
code itself, about 0.3 to 0.45 % at the burst's coarse code, which the wider
span of R39 makes larger than on the schematic.

Change tried
------------

The dump diodes of attempt 1, and decoupling of 24 units of 10 by 10 um on
each bias line in place of 16, so that the bias settles more slowly after a
step and less of the step's frequency change falls inside the run that
follows it.

Figure and run
--------------

Bench trim_step_burst at slow on the cells of commit 77beb4f with 24 units
of decoupling: 0.0271 UI, with vbn_a and vbp_a moving 5.8 and 11.6 mV. The
kick fell, but the shift rose against attempt 1, because the wider bias
frame moved the drawn branches and their step.
