trim_step, attempt 4: the trim weight after the pair was drawn
==============================================================

Row
---

trim_step (range bench, at most 0.35 %). Before the layout the adopted
cells stepped 0.407 % at tt, 0.359 % at slow and 0.408 % at fast with a
trim of 8 units a code on a main of 148 codes (attempts 1 to 3).

Cause
-----

On the extracted pair a larger part of the ring period sits in the
unstarved gate stages, whose wiring the bias does not pay for (design
review R35). The slope of frequency against current at slow fell from 0.49
to 0.43, and the span up with the old weight fell to 10.0 % against the
11 % of row trim_up (bench range at slow, build/sim/z_range_slow, on the
pair at commit d855d2d with the old weight).

Change tried
------------

A trim of 10 units a code on a main of 120 codes in the pair and the
replica, so that the span up is 63 codes against 141 in place of 169, tried
on the drawn pair with bias diodes of 20 units (commit d855d2d).

Figure and run
--------------

Bench range on the extracted pair at commit d855d2d (build/sim/w_range_tt,
w_range_slow, w_range_fast): largest step 0.495 % at tt, 0.414 % at slow and
0.499 % at fast, span up 14.96, 11.73 and 15.59 %, span down 8.75, 7.33 and
8.67 %. trim_up is met again on the drawn pair and trim_step misses by more
than before. The lane does not take the extraction yet (design review R37),
so the cells keep 8 units on 148 and the figures on signoff/pending are those
of the schematic. A step of 0.35 % needs a main of about 170
codes at the fast corner's slope, which leaves a span up of about 8.5 % at
slow, so the two rows cannot both be met by the weight alone on this ring.
