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
device current). The main-to-bias current offset adds 4.1 to 4.2 % a sigma
per side (mismatch bench at tt), so a large share of the samples crosses the
10 % window.

Fix
---

None here. The rows under mismatch (startup_mismatch, startup_idle_mismatch)
sit at ss_hot, where the replica margin is smallest and the current is within
3 % of nominal. The window and the bias accuracy belong to the transconductor
and bias sizing.

Later, the drain tracking in lunmix_bias took the systematic drift out (0.965
to 1.016 mA and 0.487 to 0.508 mA with the LO running), and the crossings run
then gave no figure in 3, 1 and 3 of 40 samples at the three cold or high-R
crossings, against 19, 2 and 10 before (Crossings of the ranges, commit
c0c92b9). The clean-clone CI run on commit a019fe4 then missed
startup_mismatch at ss_hot in one sample of 40: with the LO idle the
low-power current stands about 2 % above its LO-running value (0.511 mA at
ss_hot), and that sample's worse device lay just over 0.55 mA. The low-power
trim finger went from 6 to 4 um and the high-linearity leg from 204.5 to
206.5 um, so low-power sits about 1 % under the middle of its corner range
(0.482 to 0.503 mA with the LO running) and high-linearity stays where it was.
The 40 samples at ss_hot then all settle (0.469 to 0.545 mA, `signoff sim
signoff/lunmix.toml startup --corner ss_hot` on the change before it was
committed).
