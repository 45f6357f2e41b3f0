drift_b, attempt 2: longer starving devices and bias diodes
============================================================

Row
---

drift_b (drift bench, at most 0.5 %), as in attempt 1.

Cause
-----

Threshold mismatch of the l = 0.15 um starving mirror (the ring's starving
devices and the bias diodes that feed them) sets most of the offset of an
oscillator from the replica, and its effect per millivolt changes by about
40 % between the supply and temperature extremes (attempt 1).

Change tried
------------

The ring's starving devices, the bias diodes, the tracking path's starving
devices and the dump diodes of the replica, A and B scaled together, so
that the mirror keeps its ratio: length times 3.33 at the same width,
length times 3.33 with the width times 1.83, and length times 3.33 or 6.67
at the same W/L.

Figure
------

Length times 3.33 at the same width: the coarse range at slow became 590
to 777 MHz, d ln f / d ln I fell to 0.25 and the trim span up to 9.8 %
(trim_up, at least 11 %), and at fast and cold coarse code 0 ran at 743 MHz,
above range_low's 562.5 MHz. With the width times 1.83 the slow range was
668 to 831 MHz, so 625 MHz was out of reach. At the same W/L the ring ran
768 to 877 MHz (length times 3.33) and 926 to 939 MHz (times 6.67) over
every code at slow: the channel charge of the longer devices on the
virtual rails feeds each edge, and the ring is no longer starved.

Run
---

Diagnostic decks on copies of the extraction and cells at commit e1503b2,
at slow and fast, outside the project. Not adopted.
