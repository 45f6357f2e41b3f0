trim_step, attempt 1: a larger starved share of the period
============================================================

Row
---

trim_step (range bench, at most 0.35 %). The range bench gives 0.411 %
at tt, 0.357 % at slow and 0.409 % at fast, always from trim code 0 to 1.
The step from code t is d ln f / d ln I times 1 / (148 + t), and d ln f /
d ln I near 625 MHz runs from about 0.48 at slow to 0.61 at tt. For a
linear trim with weight m, the 11 % span up at the lowest exponent needs
m of 153 or less, and the 0.35 % step at the highest exponent needs m of
about 175 or more, so no single m meets both while the exponent varies by
more than about 10 % across corners.

Change tried
------------

A period set wholly by the starved current charging its load would have an
exponent near 1 at every corner. To raise the starved share, 8 fF was
placed on each of the four starved stage outputs of the replica (s1a_r,
s1_r, s2a_r and s2_r, ideal capacitors for this test only) and the input
current was raised to 60 uA to win back part of the frequency.

Figures
-------

Replica alone (``build/work/osc_core2/ring.py``):

======  ========  ==================  ====================
Corner  f (MHz)   d ln f / d ln I     d ln T / d ln V, fast
======  ========  ==================  ====================
tt      511.3     0.596               -1.62
slow    490.6     0.511               -1.48
fast    495.4     0.641               -2.12
======  ========  ==================  ====================

The committed replica at 37.5 uA gives exponents of 0.553, 0.472 and 0.544
on the same bench, and the 0.3 um and stacked units of the
osc_a_trimmed attempts give 0.565, 0.494, 0.639 and 0.502, 0.419, 0.565.

Run folders: ``build/work/osc_core2/ring_cap8_tt_60``, ``ring_cap8_slow_60``,
``ring_cap8_fast_60``, ``ring_orig_tt``, ``ring_orig_slow``,
``ring_orig_fast``.

Decision
--------

Dropped. The extra load neither lifts the exponent towards 1 nor narrows
its spread across corners (0.51 to 0.64 against 0.47 to 0.55), and it
costs 20 % of frequency at 60 % more current. The exponent of this ring
is set inside the starved stages, not by the share of unstarved delay
alone. Whether the starving units leave saturation during each edge was
not checked. The trim step stays unmet at 0.357 % at slow and 0.411 % at
tt and 0.409 % at fast.
