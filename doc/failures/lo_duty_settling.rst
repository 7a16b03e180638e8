LO duty read before the input coupling had settled
==================================================

The first lorange sweep read the duty over four LO periods after 3.3 ns. LOP
and LON came out about 1 % apart at small amplitudes (55.4 % and 54.3 % at
0.4 V EMF at ss_cold), although the two chains are the same.

Cause
-----

Cac and the bias resistor settle with a time constant near 2 ns. A sine that
starts at zero still leaves a small offset at each input gate, of opposite
sign on the two phases, when the window opens after less than two time
constants.

Fix
---

The sweep waits 20 LO periods (8.3 ns) before its window. The two phases then
agree within 0.2 %.
