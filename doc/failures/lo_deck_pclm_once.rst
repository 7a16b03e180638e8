LO buffer deck stopped once on a negative Pclm
==============================================

In one clean-clone CI run (commit fe53202) the mismatch bench's nominal model
run for seed 2 stopped: its LO buffer deck ended in ngspice's BSIM4 parameter
check with "Pclm = -0.0569856 is not positive" for the replica device of the
LO buffer (bin nlowvt_model.22), so iip2_diff_hl printed no value for that
seed and the run failed. The CI run of commit cbf978a, with the same circuit
and code, passed.

Cause
-----

A race on .spiceinit. The model started its LO buffer deck and then, while
that ngspice was still starting, wrote .spiceinit again in the same folder for
the next deck. ngspice reads the file as it starts, so the LO deck could read
it empty and run without `ngbehavior=hsa` and `ng_nomodcheck`. The LO deck at
tt, run with an empty .spiceinit, stops with exactly this message.

Fix
---

Every ngspice process now runs in a folder of its own, with its .spiceinit
written before the process starts, and nothing rewrites it while the process
runs (start() in the model's simulation module, used by the model, noise,
two-tone, mismatch and blocker-wave runs). What a deck writes moves up into
the bench's folder when it ends. The test
test_a_running_deck_keeps_its_spiceinit starts two decks at once and fails if
the second start writes the file that the first process reads.
