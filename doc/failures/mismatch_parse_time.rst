Mismatch deck too slow in one piece
===================================

The first mismatch deck held all 1000 copies of the matched parts in one
ngspice run. After 11 minutes and 7 GB it had not finished its first
operating point.

Cause
-----

Every kit MOSFET is a subcircuit holding its own binned model cards, and the
run time grew much faster than the copy count (30 copies in 1.8 s, 100 copies
in 14.5 s). Each `alter` between operating points
also repeated the matrix setup (1.6 s for 100 copies).

Fix
---

The bench runs 20 decks of 50 copies, one after the other, each with the
sample's seed s moved to 100 s plus the deck's number, so no two decks draw
alike. Each deck takes its three operating points from one nested DC sweep,
and the capacitors from one AC point. A sample of 1000 copies takes about
35 s on one core.
