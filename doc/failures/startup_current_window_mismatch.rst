Start-up figure withheld under mismatch at the cold corners
===========================================================

The startup bench gives no settling figure when a final device current is
more than 10 % off nominal. With 40 fixed-seed mismatch samples it withheld
the figure in 16 runs at ss_cold, 16 at ss_cold with R and C low, 9 at ff_cold
and 8 at ff_cold with R and C high. The mixer was running in every one of them
(final high-linearity current 0.87 to 0.98 mA at ss_cold, 0.98 to 1.11 mA at
ff_cold).

Cause
-----

The nominal main device current is already 7.3 % low at ss_cold and 4.5 %
high at ff_cold (the ratio drift with DP minus NB, see the note on the main
device current). The main-to-bias mismatch adds about 2.4 % sigma, so a large
share of the samples crosses the 10 % window.

Fix
---

None here. The rows under mismatch (startup_mismatch, startup_idle_mismatch)
sit at ss_hot, where the replica margin is smallest and the current is within
3 % of nominal. The window and the bias accuracy belong to the transconductor
and bias sizing.
