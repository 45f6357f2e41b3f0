drift_b, attempt 3: more overdrive on the nmos starving mirror
===============================================================

Row
---

drift_b (drift bench, at most 0.5 %), as in attempt 1.

Cause
-----

As in attempts 1 and 2. The nmos starving devices sit near threshold when
cold, so a fixed threshold offset moves the frequency more there.

Change tried
------------

Half the width of the nmos starving devices and of the nmos bias diode, at
the same length, so that the same current runs at a higher overdrive.

Figure
------

The frequency per millivolt of vbn fell to 0.367 %/mV cold, but the
threshold mismatch rose by the square root of 2, and the sigma of the
movement from cold to hot over the same 20 fixed seeds stayed at 0.62 to
0.63 % at fast. The trim step rose by 3 %, which would put trim_step at
fast (0.341 %) above its 0.35 %.

A movement of 0.3 % at 3 sigma would need about 40 times the matching area
of every device that sets the ring's current, the ring's switching devices
included, and so several times the ring's gate load and current at 625 MHz.
With the starving mirror perfect, the other groups still give 0.63 to
0.77 % at 3 sigma.

Run
---

Diagnostic decks on copies of the extraction and cells at commit e1503b2,
at fast, outside the project. Not adopted. The movement has to be followed
by the loop, by counting A and B against the replica again after
calibration, which the calibration plan does not hold.
