lunmix datasheet
================

lunmix is a 2.4 GHz double-balanced active downconversion mixer for the
direct-conversion receiver of a SKY130 radio chip (sky130A PDK), at 1.8 V.
The transconductor is a pseudo-differential pair of common-source
nfet_01v8 devices, M1 and M2 (60 um, L 0.18 um). Each has a bias device,
M3 or M4 (two 6.42 um fingers, 1:4.67 of the main device's width), whose
gate takes the same RF through Cb from the main gate. The tones rectify in
the bias devices, and the envelope returns to the main gates through R_E,
so second-order intermodulation cancels in each single-ended output current
without trim.

A low-threshold quad commutates the two drain currents, and an RC load with
PMOS bleed sources turns them into the IF voltage. An LO buffer squares the
sine LO for the quad, and a bias block sets the transconductor current from
a 50 uA reference. The bias block tracks the main drains: it draws
(DP - NB)/R_T (R_T about 10 kohm) out of IB, so the main current holds
within 5 % while DP moves over the corners.

The IP has no clocked logic. MODE is decoded by transistors in the bias
block. A drain switch joins the high-linearity leg of the bias source to NB,
and a switch and a pull-up cut VBP from the bleed reference and hold it at
VDD. There is no RTL, no digital flow and no logic fault. The pins and the
results of the sign-off run are in the README. The Python model that prints
the specification's model rows is described in "The model".

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - View in the benches
   * - lunmix_core
     - lunmix_gm (M1 and M2 at 60 um, M3 and M4 at 12.84 um, Cin 0.6 pF, Cb 2 pF,
       R_E as res_high_po_2p85 of about 690 ohm, R_B as res_high_po_0p69 of
       about 24.5 kohm) and lunmix_quad (four nfet_01v8_lvt switches, 64 um)
     - extracted from its layout (Magic, capacitance only)
   * - lunmix_lobuf
     - AC coupling, input inverters biased by one shared replica whose pfet skew
       spans two lengths, tapered chain per phase, idles with both outputs high
     - schematic transistors with junction areas and wire estimates
   * - lunmix_load
     - R_L (about 758 ohm, 8.55 by 18.68 um for matching), C_L, PMOS bleed
       sources of 200 fingers (off in low-power mode)
     - schematic transistors
   * - lunmix_bias
     - IREF mirror, IB into NB (a low-power leg always on and a high-linearity
       leg on its own reference, switched at its drain by an 80 um switch),
       drain tracking (replica switch, diode and sink legs on NB), bleed
       reference
     - schematic transistors

The benches are plain ngspice decks in benches/, with the two-tone,
mismatch, model and agreement runs as Python scripts around ngspice.
model/spectrum.py reads ngspice wrdata output and returns tone amplitudes on
the frame's grid, model/netlist.py groups the matched devices of a flattened
netlist by their connections, and model/mismatch.py turns the per-copy DC
results of the mismatch bench into offsets and spreads.

Modes
-----

.. list-table::
   :header-rows: 1

   * - MODE
     - Mode
     - Current per main device
     - Bleed sources
   * - 1
     - high-linearity
     - 1.0 mA
     - on
   * - 0
     - low-power
     - 0.5 mA
     - off

MODE is static in normal use and changes between receive slots. The
modestep bench steps MODE both ways with the LO running and judges how fast
both main device currents settle to their new value and how far they dip
under the low-power current on the way (rows mode_settle and mode_dip,
whose figures are in the README).

LO input
--------

Each LO pin takes a 2.40 GHz sine through 50 ohm, the two pins in
antiphase. The buffer works from 0.35 V to 0.75 V of EMF per pin, and the
nominal drive is 0.4 V. Over that range each phase's duty stays within 50 to
56 %, LOP and LON cross above mid-rail, no edge is more than 10 % slower
than at 0.4 V, and the input gates stay within the rails, at the four locked
corners and at the five crossings (run A, lorange bench). At 0.4 V the duty
is 50.7 % (ss_cold) to 54.7 % (ff, 85 C, 1.71 V). The low end is set by fast
process at 85 C and 1.71 V, and the high end by the same crossing with R and
C high, where the input gates pass the supply at 0.8 V. The sweep steps are
25 mV from 0.3 V to 0.4 V and 50 mV from 0.7 V to 0.9 V, so each bound is
good to one step.

Runs
----

Every figure below names one of these runs. The circuit of this release is
that of commit 893df25, which runs F and I simulate. Runs A to E and H were
made on the circuit of commit b329e60, before the core was drawn symmetric,
R_L was given nine times the area, the bleeds 200 fingers and VBP a lower
impedance. They have not been made again, so their figures describe that
circuit.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Record
   * - A
     - ``make crossings JOBS=2``
     - b329e60
     - Crossings of the ranges
   * - B
     - ``make twotone-full JOBS=5``
     - b329e60
     - Two-tone record of the extracted core
   * - C
     - ``make model-crossings JOBS=1``
     - 347c21b
     - Model at the crossings
   * - D
     - ``make plots JOBS=2 SHEET_OUT=build/sheet_final MODEL=build/docs_model
       MISMATCH=build/docs_copies_seed1.csv``, after ``signoff sim
       signoff/lunmix.toml model --corner CORNER --out build/docs_model_CORNER``
       at the four corners, gathered into build/docs_model
     - 630606f
     - this datasheet
   * - E
     - ``signoff sim crossings/lunmix_twotone.toml mismatch --corner tt
       --samples 2 -j 2``, the copies of run H, whose seed 1 copies.csv run D
       reads
     - b329e60
     - this datasheet
   * - F
     - ``bash .ci/run`` on a clean clone
     - 4c6f2d2
     - README, Results
   * - G
     - ``bash .ci/run`` on a clean clone, failed
     - fe53202
     - failure note "LO buffer deck stopped once on a negative Pclm"
   * - H
     - ``make twotone-mc JOBS=2``
     - b329e60
     - Two-tone runs under mismatch
   * - I
     - ``make twotone-diff JOBS=4``
     - 893df25
     - Differential IIP2 on transistors

Run G failed because the mismatch bench's nominal LO buffer deck for seed 2
read an empty .spiceinit and stopped on a negative Pclm. Since commit
bba18f6 every ngspice process runs in a folder of its own.

Model figures
-------------

The model takes its parameters from block simulations of the transconductor,
quad, load, bias block and LO buffer at each corner ("The model"). The row
figures of iip2_se_hl and iip2_se_lp are the LO-running case. Run D gives
these figures (single-ended IIP2 and IIP3 in dBm):

.. list-table::
   :header-rows: 1

   * - Corner
     - HL, LO running
     - HL, LO static
     - HL, uncancelled
     - LP, LO running
     - LP, LO static
     - LP, uncancelled
     - IIP3, HL
   * - tt
     - +30.37
     - +28.10
     - -1.13
     - +23.03
     - +22.46
     - -5.07
     - -2.60
   * - ss_cold
     - +27.52
     - +25.06
     - -1.64
     - +22.31
     - +20.91
     - -5.80
     - -3.47
   * - ss_hot
     - +30.89
     - +27.58
     - +0.28
     - +24.33
     - +23.01
     - -3.75
     - -1.18
   * - ff_cold
     - +30.13
     - +30.59
     - -2.44
     - +22.80
     - +23.55
     - -6.10
     - -3.62

The uncancelled figure is the LO-static case with the gate envelope held at
zero, so against the LO-static figure the bias loop buys 26.7 to 33.0 dB in
high-linearity mode and 26.7 to 29.7 dB in low-power mode.

Residual terms
~~~~~~~~~~~~~~

The cancellation leaves four in-phase residual terms and one quadrature term
of the uncancelled IM2 ("Robust cancellation"). The project rows hold their
systematic in-phase sum and the quadrature term to the budget of that note:
inphase_sum_hl at tt in high-linearity mode with the LO running,
inphase_sum at every corner in both modes and LO conditions, and
quadrature at tt. Run D gives (in % of the uncancelled IM2):

.. list-table::
   :header-rows: 1

   * - Corner
     - In-phase sum, HL, LO running
     - In-phase sum, worst
     - Quadrature, worst
   * - tt
     - 0.51
     - 2.13
     - 3.79
   * - ss_cold
     - 1.98
     - 3.49
     - 3.55
   * - ss_hot
     - 1.42
     - 3.37
     - 3.78
   * - ff_cold
     - 1.37
     - 1.55
     - 3.14

These rows stand in signoff/pending until the circuit change of the note
"Robust cancellation" is built. The note weighs four cures, each by
estimate and by one trial on the schematic, and none closes the budget.

Agreement
~~~~~~~~~

The agreement bench runs the 100 ns two-tone transient of the extracted
core at tt, once with the LO static and once with the LO buffer running,
and compares each with the model's figure for the same case. The row
model_agreement takes the LO-static case and model_agreement_lo the
LO-running case, each in the worse mode. The model's LO-running case is
the one that the binding IIP2 rows take. At the crossings, run C sets the
model beside the two-tone record of run B ("Model at the crossings"). The
model stays within 0.15 dB of the transient with the LO static and within
1.02 dB with the LO running. Both extremes are in high-linearity mode with the
model under the transient, the first at ff_cold_rchigh and the second at
ff_hot_lv_rchigh.

Single-ended IIP2 over every corner
-----------------------------------

Run B ran the two-tone bench at the four locked corners and the five
crossings, once with the LO static and once with the LO buffer running,
and read both single-ended outputs. Every case meets its limit, and these
are the worst (worse side):

.. list-table::
   :header-rows: 1

   * - LO
     - Mode
     - Worst
     - Corner
     - Limit
   * - static
     - high-linearity
     - +25.01 dBm
     - ss_cold
     - +25 dBm
   * - static
     - low-power
     - +20.71 dBm
     - ff_hot_lv_rchigh
     - +20 dBm
   * - buffer running
     - high-linearity
     - +27.50 dBm
     - ff_cold_rchigh
     - +25 dBm
   * - buffer running
     - low-power
     - +21.32 dBm
     - ff_hot_lv_rchigh
     - +20 dBm

- The LO-static case at ss_cold in high-linearity mode meets its limit by
  0.01 dB and is the thinnest margin of the record. It is back near its
  figure from before the MODE fix, because the 80 um drain switch stays in
  triode there (failure note "Main current dip at a MODE step"). No
  two-tone row of signoff/lunmix.toml runs at ss_cold.
- With the LO running at ff, -40 C, 1.89 V with R and C high, the lift over
  the sign-off run of commit 5a71b6d, before the wider bias fingers, comes
  from the kit model's width dependence in the 6.42 um bias fingers (failure
  note "IIP2 with the LO running at fast and cold").
- The one-tone floor stays at least 51 dB under the two-tone IM2 with the
  LO static and at least 28 dB with the LO running.

Crossings
---------

Run A ran each block's shortest bench once at five crossings of the
specification's ranges that the locked corners leave out: ss at -40 C and
1.71 V with R and C low, ss at 85 C and 1.71 V with R and C high, ff at
85 C and 1.71 V with R and C low and high, and ff at -40 C and 1.89 V with
R and C high.

- Every locked row (conversion gain, power, blocker shift, phase margin,
  start-up) is met at every crossing. The least conversion gain is 7.69 dB
  (high-linearity) and 3.58 dB (low-power), both at ff, 85 C, 1.71 V with R
  and C low.
- The main device current holds its 5 % target at every crossing, 0.964 to
  1.016 mA (high-linearity) and 0.482 to 0.503 mA (low-power).
- The loaded IF pole misses its 60 MHz target at four crossings (open item
  crossings_if_pole). The RC load alone holds its target everywhere.
- Some start-up mismatch samples give no settling figure at two crossings
  (open item crossings_startup_window). Every sample idles with both LO
  phases high.

Mismatch
--------

The mismatch bench runs 1000 copies of the matched parts per seed in
fixed-seed DC decks at tt, with the extracted core's devices, and adds one
model run and the IF side's three two-tone runs at tt with mismatch off
("The model", section 3). The row iip2_diff_hl takes the 10th worst of each
seed's copies, and the rows mc_share_hl and mc_share_lp the share of the
copies whose worse single-ended side reaches +25 dBm (high-linearity) and
+20 dBm (low-power). Seed 1 of run F gives these sigmas:

.. list-table::
   :header-rows: 1

   * - Spread
     - Sigma
   * - Main-to-bias current offset, per side
     - 4.0 to 4.3 %
   * - Main-to-bias gate offset, per side
     - 3.3 to 3.5 mV
   * - gm imbalance between the sides
     - 1.50 %
   * - R_L imbalance
     - 0.26 %
   * - Bleed current imbalance
     - 0.48 %
   * - R_E and R_B imbalance
     - 1.11 % and 0.51 %
   * - Switch-pair offset, each pair
     - 2.4 mV
   * - LO input inverter trip against the replica, each phase
     - 3.6 to 3.7 mV

The differential IM2 at IFP - IFN is made mostly on the IF side. Without
mismatch the IF pins carry 452 uV of common-mode IM2, from the quad's
current and the bleeds' own output conductance. A DC offset between the
pins turns it differential at 3.09 uV per mV, and a switch-pair offset adds
3.22 uV per mV of its own (run F, model at tt). R_L and bleed imbalance act
through the DC offset they make, about 3.8 mV per % of R_L and 7 mV per mV
of bleed threshold. Offsets common to both switch pairs, such as the LO
buffer's, cancel. The drawn core adds 1.4 uV without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure (run F)
     - Seed 1
     - Seed 2
   * - Differential IIP2, 10th worst of 1000 (high-linearity)
     - +46.87 dBm
     - +46.05 dBm
   * - Differential IIP2, median
     - +58.52 dBm
     - +58.14 dBm
   * - Differential IIP2 without mismatch
     - +74.23 dBm
     - +74.23 dBm
   * - Single-ended IIP2 of the worse side, mean and sigma, high-linearity
     - +27.44 dBm, 2.34 dB
     - +27.49 dBm, 2.31 dB
   * - The same, low-power
     - +21.59 dBm, 1.26 dB
     - +21.63 dBm, 1.23 dB

Both seeds miss the 99 % target of mc_share_hl and mc_share_lp, which stand
as open items. The least idle margin of the LO buffer over the copies is
9.3 mV, and no copy idles with a phase low.

Run I set the copies against the whole IP on transistors. The two-tone bench
ran with the LO buffer switching the quad on 30 fixed-seed samples at tt in
high-linearity mode, every device mismatched, and read IFP - IFN
("Differential IIP2 on transistors"). A 2-D Gaussian fitted to the 30 IM2
phasors puts the worst 1 % at +46.17 dBm, against +46.87 and +46.05 dBm
from the copies, and the medians are +58.14 dBm on transistors against
+58.52 and +58.14 dBm. No sample falls under +45 dBm, the worst is
+46.59 dBm, and without mismatch the extracted IP gives +73.81 dBm against
the model's +74.23 dBm.

Run H ranked eight transistor samples' single-ended IIP2 among the copies of
the earlier circuit ("Two-tone runs under mismatch"). The samples ranked
from 72 to 1000 of 1000 in high-linearity mode and from 181 to 1000 in
low-power mode. Sample 6 fell under the limit in high-linearity mode
(+23.35 dBm against +25 dBm), and every sample reached +20 dBm in low-power
mode.

Power by block
--------------

Run D (bench power) feeds each block from its own 0 V probe on the one
supply, with the LO running from 0.4 V sines and a -40 dBm tone at
2.425 GHz, and averages each current over one 25 MHz IF period after 20 ns.

.. list-table::
   :header-rows: 1

   * - Block
     - High-linearity
     - Low-power
   * - lunmix_lobuf
     - 3.671 mA, 6.61 mW
     - 3.659 mA, 6.59 mW
   * - lunmix_load (R_L and bleed)
     - 2.006 mA, 3.61 mW
     - 0.993 mA, 1.79 mW
   * - lunmix_bias (IB, drain tracking and references)
     - 0.684 mA, 1.23 mW
     - 0.470 mA, 0.85 mW
   * - IREF
     - 0.050 mA, 0.09 mW
     - 0.050 mA, 0.09 mW
   * - Total
     - 6.410 mA
     - 5.172 mA, 9.31 mW

The high-linearity power at 1.8 V is the power_hl row of the README.
lunmix_core has no supply pin. Its main devices carry the load's current
through the quad, and its bias devices return IB to ground (0.409 mA and
0.193 mA). The LO buffer draws the same current in both modes, so it takes
57 % of the power in high-linearity mode and 71 % in low-power mode. In
low-power mode the bias block keeps the high-linearity reference, the bleed
reference and the tracking sink leg biased, because switching them off dipped
the main current at each MODE step (failure note "Main current dip at a MODE
step").

Noise
-----

The noise figure row (nf_dsb, a stretch row at tt) is an estimate from
.noise densities, because ngspice has no periodic noise analysis. The model
converts each contributor's density with the switching function of the LO
buffer ("The model", section Noise figure estimate). Low-power mode is the
worse mode. Run D gives these shares of the estimated output noise at tt:

.. list-table::
   :header-rows: 1

   * - Contributor
     - High-linearity
     - Low-power
   * - main devices
     - 57.97 %
     - 75.33 %
   * - bleed
     - 21.42 %
     - 0.00 %
   * - source
     - 11.11 %
     - 9.69 %
   * - R_L
     - 4.29 %
     - 10.18 %
   * - R_E
     - 4.04 %
     - 3.57 %
   * - switches
     - 0.85 %
     - 0.99 %
   * - LO buffer
     - 0.22 %
     - 0.14 %
   * - R_B
     - 0.11 %
     - 0.10 %
   * - bias devices
     - 0.00 %
     - 0.00 %
   * - DSB noise figure, estimate
     - 9.98 dB
     - the README's nf_dsb row

The bleed sources are off in low-power mode.

Plots
-----

Every plot draws the limits of its rows, as signoff/lunmix.toml and the
locked limits file give them, and names its mode. Run D drew them all but
the two plots of the mismatch copies, which come from run I.

.. figure:: plots/gain_if.png

   Conversion gain against IF frequency at tt, with the LO at 2.4 GHz and a
   -40 dBm tone at the LO frequency plus the IF (bench conv_if).

.. list-table::
   :header-rows: 1

   * - IF
     - 5 MHz
     - 10 MHz
     - 25 MHz
     - 50 MHz
     - 100 MHz
     - 200 MHz
   * - High-linearity
     - 10.43 dB
     - 10.34 dB
     - 9.77 dB
     - 8.20 dB
     - 4.74 dB
     - -0.34 dB
   * - Low-power
     - 6.73 dB
     - 6.63 dB
     - 6.00 dB
     - 4.30 dB
     - 0.67 dB
     - -4.54 dB

The bench is conv with the IF frequency swept. Each reading window holds
whole periods of the IF, the LO and the RF tone. The gain is 3 dB under its
5 MHz value between 50 and 60 MHz in both modes, near the loaded IF pole.

.. figure:: plots/iip2_corners.png

   Worse-side single-ended IIP2 of the transistors at each locked corner and
   crossing, with the LO static (filled circles) and the LO buffer running
   (open triangles) from run B, and the model's row figure at the locked
   corners (open squares).

.. figure:: plots/iip2_diff_histogram.png

   Differential IIP2 in high-linearity mode over the 1000 copies of seed 1
   at tt (the copies of run I, drawn by ``doc/plots.py --mismatch``), with
   the 10th worst and the limit.

.. figure:: plots/iip2_se_share.png

   Worse-side single-ended IIP2 of the same copies with the LO running, in
   both modes, with each mode's limit and the share of the copies over it.

.. figure:: plots/blocker_current.png

   M1 current at tt as a 20 ns running average (48 LO and 49 blocker
   periods), with the 400 mV blocker from 80 ns and the 5 % limit either
   side of the current before it (bench blocker_wave, the CI blocker deck
   with a wrdata added). The average smears the onset over 70 to 90 ns.

.. figure:: plots/noise_shares.png

   Shares of the estimated output noise at tt in both modes, with each
   mode's noise figure estimate and the stretch limit.

Layout
------

.. figure:: lunmix_core_layout.png

   lunmix_core as drawn by layout/lunmix_core.tcl, pictured with labels and
   a 10 um scale bar by doc/render_layout.py (``make png`` on commit
   03fd6e3) from build/layout/lunmix_core.gds.

layout/lunmix_core.tcl draws the core in Magic from the kit's device
generators, with explicit wires, and ``make layout`` writes
build/layout/lunmix_core.gds and the .mag views beside it. The sizes sit at
the top of the script, and the mirrored row needs an even finger count for
each device.

- The input row holds the 24 fingers of M1 to M4 (6 um for M1 and M2 and
  6.42 um for M3 and M4, all at L 0.18 um, each its own device) and three
  dummies, one closing each half. The second half of the row mirrors the
  first, so all four devices share the centroid in the middle of the row:

  ``D M1 M2 M1 M2 M1 M3 M4 M2 M1 M2 M1 M2 D M2 M1 M2 M1 M2 M4 M3 M1 M2 M1 M2 M1 D``

- The p and n halves of the core give the same parasitics under the swap
  of DP and DN, G1 and G2, GB1 and GB2, IFP and IFN. The M2 and M4 fingers
  are drawn turned through 180 deg, so their gate contacts and the G2 and
  GB2 buses lie below the row as G1 and GB1 lie above it, and the tracks
  run DP, SP, NB, SN, DN from top to bottom. The bias sources go straight
  to taps above and below the row.
- The quad is one row below, xs1 xs2 xs4 xs3, and maps onto itself turned
  through 180 deg: the DP and DN track on its centre line, IFP and IFN
  tracks 1 um above and below it, gate contacts alternating top and bottom,
  and each LO phase on a top and a bottom bus joined at both ends. The
  columns beyond the row ends mirror about the centre, each as tall as its
  mirror, and metal2 on the taps screens the LO buses from the bias gates.
- Each side has two 22.36 um Cb squares on one shared bottom plate, which is
  the main gate, and a 17.32 um Cin with its bottom plate on the RF pin.
  Cin's top plate and R_E reach the main gate through the via columns on the
  plate's outer edges, and the bias gate climbs onto the inner Cb's top
  plate on metal4. The sides mirror about the centre, and R_E and R_B stand
  side by side between the two Cin.
- R_E and R_B are the kit's res_high_po_2p85 and res_high_po_0p69. The
  generator's l is the extracted length (4.75 and 49.04 um), which the
  schematic carries.
- Substrate taps run above and below the input row and under the quad. Every port is
  labelled on metal in the top cell, and so are DP, DN and the gates
  (xgm_g1, xgm_g2, xgm_gb1, xgm_gb2) for probes. NB and NR, and SP, SN and
  VSS, stay separate ports of the core, and the top joins them.

signoff/lunmix_core.toml (kind analog) holds DRC, LVS and extraction of the
core, and benches/core.sp on the extracted core with the load of the top.
Its row is kappa = v(gb)/v(g) at 2.43 GHz, worst side and mode, at least
0.98 as a project target, and its figure is in the README's run. The
extracted capacitances of the two halves agree within 0.03 fF on every
net and coupling (DP, DN, IFP, IFN, the gates, and the LO buses to the
outputs and drains), against up to 2.5 fF on the drawing before commit
7543179, and the core's area is 11,160 um2.

Planted faults
--------------

Each fault is a patch that signoff's fault check applies to a copy of the
project before its build.

.. list-table::
   :header-rows: 1

   * - Fault
     - Configuration
     - Caught by
   * - One M1 finger drawn without its gate contact
     - lunmix_core
     - lvs of lunmix_core (run F, and the run on 0e95683)
   * - Each Cb taken from the RF pin instead of the main gate, drawn and written
       together so that LVS still matches
     - lunmix
     - iip2_se_hl, -16.67 dBm at ss_cold and a miss at every corner (run F)
   * - R_E drawn 20 times too long, which leaves the phase margin near 61 deg
     - lunmix
     - twotone_iip2_hl at tt (run F, failure note "R_E drawn 20 times too long keeps its phase margin")
   * - MOS decoupling on the reference mirror's gate, which slows the bias bank's
       start-up
     - lunmix
     - startup, no settling inside the 12 us run at any corner (run F)
