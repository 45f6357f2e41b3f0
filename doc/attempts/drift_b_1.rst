drift_b, attempt 1: the bias diodes' mismatch taken out
========================================================

Row
---

drift_b (drift bench, at most 0.5 %). On the fixed-seed mismatch sample
with the largest offset of A from the replica (sample 3 at every corner),
with the residual of 1 % of ring load once on A and once on the replica,
drift_b read 0.834, 0.821 and 1.829 % at tt, slow and fast (bench drift at
commit e1503b2). Before the bench ran on a mismatch sample it read 0.178,
0.191 and 0.170 % on the nominal pair with the allowance load (bench drift
on the cells of commit 82bc7dc).

Cause
-----

B's offset from the replica at equal codes is 4.29 % cold (1.89 V, -40 C)
and 2.34 % hot (1.71 V, 85 C) in sample 3 at the fast process, and the loop
holds B at the code offset stored at one extreme. The bias lines keep their
millivolt offsets, while the ring's frequency per millivolt of vbn falls
from 0.494 to 0.281 %/mV from cold to hot. Of B's movement of 1.66 % at
the bench's codes at fast, 0.96 % comes from the ring's starving devices,
0.46 % from the bias diodes, 0.21 % from the ring's switching devices and
0.16 % from the input diode (design notes).

Change tried
------------

The bias diodes (18 starving units of w = 1.68 and 5.04 um, l = 0.15 um)
are static devices of the bias frame, the one group of the two largest
that could grow without loading a fast node. Their mismatch was taken out
entirely on a copy of the extraction (mult set very large on those devices
alone, which keeps the order of every other draw), as the limit of any
enlargement.

Figure
------

Sample 3's B moved 1.19 % from cold to hot at fast instead of 1.66 %, and
A 0.87 % instead of 0.35 %, because A's bias diodes had cancelled part of
its starving devices' share. Over 20 fixed seeds the movement's sigma would
fall only to about 0.5 %.

Run
---

Diagnostic decks on the extraction and cells of the drift bench's run at
commit e1503b2, at the fast corner, outside the project. Not adopted.
