Replica trip offset too wide for the idle margin
================================================

The mismatch bench at tt (1000 copies, seeds 1 and 2) gave a 5.6 mV sigma
for the input inverter's trip point against its replica, with the replica as
one finger of 1.2/0.5 um (nfet) and 3/0.35 um (pfet). The replica stands
17.5 mV above the trip point at tt, so 1 and 2 of the 1000 copies had the
replica under the trip point of one input inverter and idled with that phase
low.

Cause
-----

The replica nfet of 0.6 um2 was the smallest matched device of the buffer and
carried most of the spread. Its offset is shared by both phases, while each
input inverter adds its own.

Fix
---

The replica is four fingers of the same devices (about 240 uA at tt, 0.3 mW
more from the supply). The same run gives 3.8 mV sigma and no copy idling
low at tt. The nominal margin moves by 0.5 mV or less at every locked corner.
