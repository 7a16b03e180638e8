Design review
=============

The plan was read by reviewers who had only the specification and the plan,
each working concrete cases through it. Each finding below names the fix made
in the plan or in the circuit, or the later work that will make it, and the
bench, test or pending key that covers it. Benches are those of signoff/lunmix.toml. Pending keys are those
of signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Gain at ss_hot left out the pin-to-gate divider, R_L at the low
       resistor corner and gm at 85 C. HL came to 3.3 to 5.5 dB and LP missed
       3 dB even at tt.
     - serious
     - Gain budgeted per corner with the divider. In the circuit the divider
       came out at 0.80 (ss_hot), so Cin is 0.6 pF and R_L about 690 ohm.
     - conv (gain_hl, gain_lp) at the four corners. stability prints the
       divider v(g)/v(pin) at 2.425 GHz.
   * - DR2
     - With the source's common mode grounded, NB drives Cin + Cg of both
       sides through R_E, so a capacitor on NB only lowers the loop gain.
     - serious
     - No capacitor on NB. Cin sized with Cg. The two-tone bench prints the
       uncancelled IIP2 beside the cancelled one.
     - stability (T at 10 MHz, both modes), twotone and twotone_hc. The model
       rows iip2_se_hl and iip2_se_lp.
   * - DR3
     - The bleed went into triode at the low-resistance corners in
       low-power mode and shunted R_L.
     - serious
     - Bleed off in low-power mode (VBP pulled to VDD), R_L carries 0.5 mA in
       both modes, bleed at L 0.5 um with a small Vdsat.
     - conv prints V(VDD) - V(IFP) in both modes at every corner.
   * - DR4
     - A plain break at NB/NR removes the R_E loading and measures a loop that
       does not exist.
     - serious
     - Two-sided probe (series voltage and shunt current injection) at the
       NB/NR join. The planted fault is R_E drawn 20 times too long.
     - stability at every corner. On the extracted core the planted fault
       keeps 61 deg at tt, so its entry fails the two-tone row
       twotone_iip2_hl instead.
   * - DR5
     - With the LO quiet, identical chains can leave LOP = LON mid-rail, all
       switches off and a dead mixer that still passes start-up.
     - serious
     - The LO buffer's replica is skewed so that both outputs idle high. The
       startup bench prints no settling figure when a final current is more
       than 10 % off nominal.
     - startup at every corner. conv shows the LO starting.
   * - DR6
     - The mixer-level IIP2 with the LO switching differs from the static-LO
       transient by 3.9 dB, and a frame that starts at tone onset adds
       settling error in the 10 MHz bin.
     - moderate
     - Single-ended IIP2 is read at one transconductor output current. The
       two-tone run has a 50 ns lead-in before its 100 ns frame.
     - twotone (with its one-tone floor), the spectrum reader's onset test.
       The agreement row model_agreement.
   * - DR7
     - R_B*Cb of 1 us needs about 1 Mohm of poly with large end capacitance,
       so kappa falls and blocker settling outgrows CI.
     - moderate
     - R_B about 25 kohm, Cb 2 pF, R_B*Cb about 50 ns.
     - stability prints kappa at 2.43 GHz in both modes, with a project row
       at 0.98. blocker reads two windows after the blocker starts.
   * - DR8
     - DP swings at RF through the on-switch while NB is quiet, an IM2 term
       that the bias devices can't copy.
     - moderate
     - M1 at L 0.18 um. The switches are low-threshold devices so that DP
       sits close to NB at every corner.
     - twotone, which carries the real DP swing. The model's Vds terms are in
       the model bench.
   * - DR9
     - At ss_cold the switch source sits near 0.76 V, and a mid-rail LO
       crossing can collapse the common-source node.
     - moderate
     - LO chains cross high, identical in both chains.
     - conv prints the lowest DP and DN over the run at every corner.
   * - DR10
     - CI time of about 90 CPU minutes.
     - moderate
     - Two-tone runs only at tt and at the slow, hot, high-capacitance
       crossing. Blocker before and after in one transient.
     - Bench times of the first full CI run, in the README.
   * - DR11
     - Blocker shift in low-power mode is near the 5 % limit, and the row
       names no mode.
     - minor
     - The blocker bench runs both modes and prints the worse.
     - blocker_shift at every corner.

Second review of the plan
-------------------------

Two cases came from a second reading of the plan. Both were simulated on the
transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - The loop term is worst with low gm and high capacitance, but the
       locked ss_hot corner pairs low gm with low capacitance, so the
       headline IIP2 was never judged at its worst crossing.
     - moderate
     - The two-tone bench runs ss_hot a second time with the resistors and
       capacitors moved to their high corner, in both modes, as project rows.
       The loop gain there is the lowest of all corners (T(10 MHz) 21.4 HL
       and 17.0 LP in a scratch stability run).
     - twotone_hc (twotone_iip2_hl_hc, twotone_iip2_lp_hc) at ss_hot.
   * - DR13
     - The low-power IIP2 budget did not add up (T(10 MHz) near 14 at ss_hot
       against the budgeted 18), and it was first judged after layout.
     - moderate
     - Cin, W and R_L were sized together from ss_hot in both modes, and the
       two-tone run was made in both modes at every locked corner and at the
       high-capacitance crossing before any layout. T(10 MHz) is capped by
       the bias devices' own gm/gds near 30, so the budget is read from the
       measured IIP2 rather than from T alone.
     - twotone (tt) and twotone_hc (ss_hot, ff_cold) in both modes. The
       runs at ss_cold and ff_cold with their own passives were scratch runs
       outside CI and are not repeated there.

Changes to the architecture
---------------------------

The first transistor cut moved the design away from the plan in these
points. Each was measured in schematic runs at the corners.

- Main devices are 60 um (ten 6 um fingers at L 0.18 um) and the bias
  devices 12 um, instead of 100 to 150 um. Cin is 0.6 pF instead of 1.3 pF,
  because the effective gate capacitance is about 0.13 pF and a larger Cin
  lowered both the loop gain and the uncancelled IIP2.
- The loop gain at 10 MHz is capped by the bias devices' own gm/gds near 30,
  so the loop is flat below a few MHz and is not the integrator of the plan.
- The switches are nfet_01v8_lvt, so that DP stays at or above NB at ss_cold.
- IB is 0.185 mA plus 0.2 mA in high-linearity mode, because the main devices
  run near 1:2.66 against IB with DP above NB.
- R_L is about 690 ohm, above the 650 ohm of the plan, for gain at ss_hot. The
  loaded IF pole falls to 53 MHz at ss_cold, so the plan's fallback to the
  pole of the RC load alone is taken.
- Two-tone runs are made in both modes at every corner before layout, and in
  CI at tt and at ss_hot and ff_cold with their resistors and capacitors at
  the high corner. The uncancelled reference holds NB with a 1 uF shunt.

A reviewer who had only the specification and the changed plan reproduced
these figures on the schematic and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - Low-power IIP2 at fast, cold, with resistors and capacitors high came
       to +20.7 dBm, 0.7 dB over the limit, and no run covered it.
     - moderate
     - The high-capacitance two-tone bench runs at ff_cold as well as ss_hot,
       in both modes.
     - twotone_hc at ss_hot and ff_cold.
   * - DR15
     - The IM2 budget no longer closes on paper. T(10 MHz) is 17 to 26 and
       not in quadrature, kappa alone gives 2.2 to 2.8 %, and the switch gm
       is 15 mS, so DP swings near 0.8 v_g. Summed as the plan lists them the
       terms predict +23 dBm at tt, while the transistors give +30.4 dBm,
       because the DP swing term has the opposite sign and partly cancels
       the rest. Holding DP quiet drops the IIP2 by 4 dB.
     - moderate
     - The DP term is carried as a signed entry. The model must take DP's RF
       swing and DC level and be checked against a run with DP held quiet.
     - The model bench and the row model_agreement.
   * - DR16
     - Main device current is 7 % low at ss_cold and 7 % high at ff_cold in
       low-power mode, outside the 5 % target, which leaves the start-up
       bench 3 % of margin before it withholds its figure.
     - minor
     - Recorded in doc/failures with its cause. Pinning the main Vds to NB
       would remove the term that DR15 depends on, so none is made yet.
     - imain_hl, imain_lp.
   * - DR17
     - Cb drawn as one 31.6 um square is beyond the kit generator's 30 um
       limit, so the drawn value would be 10 % low.
     - minor
     - Two 22.36 um squares per side.
     - lvs of the drawn core in signoff/lunmix_core.toml.
   * - DR18
     - Resistor widths of 1 and 2 um are not among the kit's res_high_po
       widths.
     - minor
     - R_E 2.85 by 4.92 um, R_B 0.69 by 52.1 um, R_L 2.85 by 4.78 um.
     - lvs of the drawn core in signoff/lunmix_core.toml.
   * - DR19
     - The met3 bottom plates of Cb add about 18 fF at each main gate, which
       the MIM model leaves out. This takes 0.2 dB from the gain at ss_hot.
     - minor
     - The gate wire estimate is 26 fF. The extracted core has 27 fF from
       each main gate to ground.
     - conv at ss_hot on the extracted core.

Review of the landed circuit
----------------------------

The landed netlists and benches were read, and the benches were rerun
outside CI at the corners on the schematic. The figures in the failing cases
are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - The core used the generic sky130_fd_pr__res_high_po with w and l.
       Magic draws only the fixed-width devices, which extract under their
       own names, and the kit's netgen setup keeps them apart from the
       generic device, so the drawn core could not match. The fixed-width
       models are also silent in .noise (0.09 nV/rtHz for a _2p85 of l 4.78
       against 3.34 nV/rtHz for the generic device of the same size).
     - serious
     - R_E is a res_high_po_2p85 of l 4.75 um and R_B a res_high_po_0p69 of
       l 49.04 um, re-centred on their own models to the 690 ohm and
       24.5 kohm of the generic devices (an operating-point run at tt). The
       schematic carries the extracted length. The noise estimate must add
       4kTR for each of them.
     - lvs of lunmix_core. Every bench of signoff/lunmix.toml at the four
       corners. The noise term is the model bench's (nf_dsb).
   * - DR21
     - Mismatch spreads the cancellation. Four fixed-seed samples of twotone
       at tt gave +24.0 to +29.4 dBm in high-linearity mode and +19.5 to
       +22.1 dBm in low-power mode, so one draw in four falls under the
       specification's limits. The residual follows the main-to-bias
       threshold offset over the overdrive, and the bias devices are
       2.16 um2 each.
     - serious
     - One sizing attempt was made and not kept (failure note "Larger
       transconductor fingers for bias-device matching"). A unit finger of
       7.5 um at L 0.20 um narrowed the high-linearity spread but broke
       twotone_iip2_lp_hc, startup and imain_lp at ff_cold, because the
       kit's threshold moves faster with Vds inside the 0.18 to 0.25 um
       length bin. The netlist keeps 6 um at L 0.18 um. Reaching the
       limits at three sigma would take several times the bias area, so
       the spread is left to the later residual-IM2 trim and the mismatch
       rows stand as missed stretch rows.
     - twotone_mc (8 fixed seeds at tt, stretch rows at 3 sigma). The
       mismatch bench prints the main-to-bias offset per side.
   * - DR22
     - Thin margins before extraction: low-power gain 3.45 dB at ss_hot,
       low-power IIP2 +20.6 dBm at ff_cold with the passives high and
       +21.8 dBm at ss_cold, high-linearity IIP2 +27.4 dBm at ss_cold.
     - moderate
     - The drawn core cost 0.3 to 0.5 dB of gain (failure note "Gain lost
       to the drawn wiring"), so R_L went from about 674 to 740 ohm (a
       generic res_high_po of 2.85 by 5.4 um, the load being schematic).
       conv on the extracted core then gives 7.29 dB (high-linearity) and
       3.59 dB (low-power) at ss_hot. The loaded IF pole falls further
       under its project target, while the RC load alone stays far above
       60 MHz.
     - gain_hl and gain_lp on the extracted core at the four corners. The
       margins are stated in the README.
   * - DR23
     - The blocker windows end 80 ns after the blocker starts, inside the
       loop's settling (R_B*Cb near 50 ns). The CI reading at ss_cold was
       3.41 %, against 0.94 % (high-linearity) and 1.52 % (low-power) 200 to
       400 ns after onset in a longer run.
     - minor
     - None. The early reading is the conservative one and stays.
     - blocker_shift at the four corners.
   * - DR24
     - The LO buffer idles high only because the replica stands 16 to 32 mV
       above the input inverter's trip point, across low-threshold devices
       of 0.6 um2. No run showed that margin under mismatch.
     - moderate
     - The replica is four fingers, so the input inverter's trip offset
       against it fell from 5.6 to 3.8 mV sigma and no copy of 1000 idles
       low at tt (failure note "Replica trip offset too wide for the idle margin"). The
       startup bench prints the lower of LOP and LON over the last
       microsecond, so a phase that idles low is seen even when the
       currents settle. At the crossing ff, 85 C, 1.71 V the margin is
       about 10 mV and samples still idle low (failure note "LO buffer
       loses its idle state at fast, hot and low supply").
     - startup_idle_mismatch and startup_mismatch, 40 fixed-seed samples
       at ss_hot, where the replica margin is least among the locked
       corners. The crossing is in Crossings of the ranges.
   * - DR25
     - At tt in high-linearity mode the bleed PMOS has a gm of 7.3 mS
       against 12.1 mS for a main device. Its drain noise reaches the IF
       without conversion loss and adds roughly 60 % of the main devices'
       output noise.
     - moderate
     - No change in the circuit. The noise estimate carries the bleed as a
       term of its own.
     - The stretch row nf_dsb.

Review of the changed plan, drawn core
--------------------------------------

The plan with the changes of the first cut and the drawn core (resistor
devices, R_L, the LO buffer's replica, the drawn core, the planted R_E fault
and the mismatch runs) was read by a reviewer who had only the specification
and that plan, with scratch runs on the extracted core. The findings are
below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR26
     - The two-tone rows hold the quad gates at the rail, which hides the
       DP swing that the LO buffer makes. With the buffer running at ff,
       -40 C, 1.89 V and the passives high the single-ended IIP2 is
       +23.96 dBm (high-linearity) and +19.33 dBm (low-power), against
       +27.65 and +20.22 dBm with the LO static. DP stands 0.27 V and
       0.36 V above NB there.
     - serious
     - The two-tone run takes the LO buffer as an option, and two benches
       run it at ff_cold with its own passives and with them high, as
       project rows. The high-capacitance case missed at first
       (twotone_lo_hc_iip2_hl and twotone_lo_hc_iip2_lp). No circuit change is made yet. A bias leg that sees
       the main device's drain voltage does not fit under a diode-connected
       bias device, and a wider quad loads the buffer. The model must take
       DP's swing from runs with the LO switching.
     - twotone_lo and twotone_lo_hc at ff_cold, both modes.
   * - DR27
     - With the LO idle, 16 of 40 mismatch samples at ff, 85 C, 1.71 V
       left a phase low, and in three of them both phases sat low, every
       switch was off and the main devices carried under 0.2 uA. The rows
       under mismatch sat at ss_hot and could not see it.
     - serious
     - The replica skew is split over two lengths (one 0.35 um finger and
       three 0.45 um fingers), so VB stands 15 to 18 mV above the level
       that flips stage 2 at every corner and crossing, and stage 3's nfet
       is 9.8 um to take back the duty that the skew adds hot (failure note
       "LO buffer loses its idle state at fast, hot and low supply"). No
       phase idled low in 360 samples over the locked corners and the
       crossings. A row under mismatch now runs at ff_cold moved to 85 C
       and 1.71 V.
     - startup_idle_mismatch at ss_hot and startup_idle_mismatch_hot at
       ff_cold, 85 C, 1.71 V, 40 samples each.
   * - DR28
     - startup_mismatch gave no figure for one of its 40 samples at
       ss_hot, because the final main current of that sample lay more than
       10 % off nominal (0.910 mA and 0.454 mA) once mismatch added to the
       systematic drift.
     - serious
     - None in the bench, because the 10 % window is what tells a dead
       mixer from a settled one at start-up. After the LO buffer mend of
       DR27 every sample at ss_hot prints its figure, but samples at
       ss_cold and ff_cold still fall outside the window on main current
       alone, the drift that imain_hl and imain_lp carry.
     - startup_mismatch at ss_hot, 40 samples.
   * - DR29
     - The noise estimate would count R_E and R_B twice. Under the kit
       models that the sign-off header loads, the fixed-width res_high_po
       devices wrap the generic device and are not silent in .noise
       (3.37 nV/rtHz for R_E, which is 4kT times 684 ohm).
     - minor
     - The noise estimate adds 4kTR only for a resistor that .noise shows
       silent under the same header, and its test runs under that header.
       DR20's figure stands for the models read on their own.
     - The stretch row nf_dsb.
   * - DR30
     - if_pole_loaded can't be met with R_L at 740 ohm (48.9 MHz at
       ss_cold), so it stays in signoff/pending.
     - minor
     - None. The row keeps the loaded pole in view while the plan's
       fallback, the pole of the RC load alone (if_pole_rc, 338 MHz at
       ss_cold), is met.
     - ifpole at the four corners.

Review of the model's plan
--------------------------

A fresh reviewer read the specification and the model's plan (The model)
and worked cases by hand, with no simulation. A transistor run
added DR40. Every finding was fixed in the plan before the model was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR31
     - The differential IM2 subtracted pair n's term while its share was
       taken to IFP, so equal sides with complementary LO phases of 51 % duty
       gave 0.04 i2 where the truth is zero.
     - serious
     - Each pair's share is taken to its own output, which gives (2D -
       1)(i2_p - i2_n) for equal duty. Known-answer tests for both cases.
     - pytest of the differential expression; mismatch
   * - DR32
     - The wanted current was written as (2/pi) eta (i1_p + i1_n), which is
       zero for a differential drive.
     - serious
     - The difference of the signed side currents, (2/pi) sin(pi D)(i1_p -
       i1_n).
     - pytest of the differential expression
   * - DR33
     - Each side's IM2 was moved by its own main-to-bias offset alone, but
       both bias devices feed the shared NB, so each main gate gets their
       mean. An offset on one bias device moves both sides by half.
     - moderate
     - The offset that moves side s is that of its main device against the
       mean of the two bias devices, built from both sides' main-to-bias
       offsets and the main-to-main offset.
     - mismatch
   * - DR34
     - The fixed-point loop on the drain swing could not settle in three
       passes (5 passes at 15 ohm, over 8 at 215 ohm, oscillation near 1
       kohm), so every run would have ended in an error.
     - serious
     - The linear parts are solved per bin in closed form and only the
       nonlinear rest is iterated, up to 20 passes, with an error if it does
       not settle.
     - model at the four corners
   * - DR35
     - The residual split counted the bias devices' output conductance twice,
       once inside 1/(1 + T) and once as its own term (0.077 each at gm/go of
       12).
     - moderate
     - Printed as the go_B part of the loop term, not added again.
     - model
   * - DR36
     - The split left out the envelope lag from gb to the main gate, which at
       a 100 MHz pole is 0.0995 at 84 degrees, more than the whole 0.039
       budget.
     - moderate
     - A complex term 1 - v(g)/v(gb) at 10 MHz from the .ac run.
     - model
   * - DR37
     - The kappa term 1 - kappa^2 mis-states a complex kappa: at 0.98 and -10
       degrees it gives 0.343 against 0.040 for the difference-frequency
       product.
     - moderate
     - 1 - kappa(f1) conj(kappa(f2)).
     - model
   * - DR38
     - The bias gate took the main gate's envelope and the RF parts of the
       bias currents were passed through the envelope transfer, doubling odd
       orders that cancel on NB and adding false 2.42 and 2.45 GHz parts to
       the gate envelope.
     - moderate
     - The bias gate's own envelope transfer v(gb)/ix, both sides' bias
       currents summed before the transfer, which is applied below 1 GHz
       only.
     - model
   * - DR39
     - The drain impedance was read from one side only, but the IM2 current
       is common to both sides and both IF loads carry it (about 1.4 dB in
       the IM2 bin).
     - moderate
     - Differential injection on the RF bins, common-mode injection on the
       envelope bins, for each LO condition.
     - model; agree
   * - DR40
     - The DP-quiet agreement check judged the sign of the IIP2 change by the
       DP term alone, but the change depends on how that term sits against
       the others. Holding DP quiet with 20 pF on each drain lowered the two-
       tone IIP2 from +29.43 to +26.82 dBm (high-linearity) and from +22.69
       to +22.13 dBm (low-power) at tt (benches/dpquiet.toml at commit
       b8b1ae5).
     - moderate
     - The agreement bench prints the model's own change, with the held
       drain's impedance, beside the transistors' change, in sign and size.
     - agree
   * - DR41
     - A 100 ns run read from its start would hold only 50 ns after the lead-
       in, 20 MHz bins on which neither the tones nor the IM2 fall.
     - moderate
     - The transient runs 150 ns and is read over its last 100 ns, as the
       twotone bench does.
     - agree
   * - DR42
     - The noise estimate read the RF-side densities at the IF output at 2.43
       GHz, where the IF load takes about 31 dB off them, against the IF-side
       sources at 25 MHz.
     - serious (stretch row)
     - RF-side densities referred under the quad through the load's transfers
       from the .ac run.
     - model (nf_dsb)
   * - DR43
     - Only the LO sidebands were counted, but white noise folds from 3 LO
       and 5 LO too (0.91 dB).
     - minor
     - Bands at n LO plus and minus the IF for n = 1, 3, 5, weighted (2/(n
       pi))^2, with the source's signal sidebands alone in the denominator.
     - model (nf_dsb)
   * - DR44
     - The switch noise was taken per node, 6 dB low at the differential
       output, and the LO buffer's noise was missing.
     - minor
     - 8kT gamma gm_sw per pair over the crossing window, plus the buffer's
       density at the quad gates times gm_sw.
     - model (nf_dsb)
   * - DR45
     - The binding row iip2_diff_hl had no producer in the plan and no run
       time.
     - moderate
     - The mismatch bench keeps its 20 decks of 50 copies and adds one model
       run at tt, then prints iip2_diff_hl_dbm.
     - mismatch
   * - DR46
     - The IIP3 known-answer test used a pure square law, whose a3 is zero,
       so it could catch nothing.
     - minor
     - A cubic with known a1, a2 and a3.
     - pytest of the model
   * - DR47
     - The slope in the duty formula was not defined, and RF amplitude
       imbalance scaled the IM2 linearly where it goes with the square.
     - minor
     - S4 reads the differential slope of LOP - LON where they cross, and
       each side's IM2 scales with (A_s/A)^2 (gm_s/gm).
     - pytest of the differential expression

Review of the drain tracking
----------------------------

A fresh reviewer read the specification and the change to the plan that adds
drain tracking to lunmix_bias (a replica switch, a diode near the bias gate
level, about 10 kohm between them, and sink legs on NB), with the runs made on
it, and worked cases by hand. Start-up, stability (1.2 to 1.4 deg of phase
margin), headroom, mode changes, noise and power (0.33 mW) were found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR48
     - The 10 % start-up window under mismatch is only run at ss_hot, where
       the nominal current sits near 1.00 mA. At the corner of least current
       (0.958 mA and 0.482 mA when first centred) the margin is 2.6 sigma
       (high-linearity) and 2.2 sigma (low-power) per device, so a 40-sample
       run there fails with a probability of about 29 % and 67 %.
     - moderate
     - IB recentred to 0.965 to 1.016 mA and 0.487 to 0.508 mA. The cold and
       crossing cases stay under the pending key crossings_startup_window
       until the crossings run shows them.
     - startup_mismatch at ss_hot; make crossings
   * - DR49
     - The MODE switch of the high-linearity sink leg, if it sat at the leg's
       source, would degenerate it by 7 to 14 % and make the high-linearity
       slope move with supply.
     - minor
     - None needed as built: the switch sits between NB and the leg's drain
       (nbtr), where its 15 mV costs nothing.
     - the bias schematic
   * - DR50
     - The IB arithmetic in the plan did not close (46 fingers at 5 uA are
       230 uA, not 234 uA), 1 % of the main current against 0.8 % of margin.
     - minor
     - The schematic comment gives each leg's width and current at 1.25 uA
       per um, and the wire estimates on trx and nbtr are added.
     - the bias schematic; blocker (imain_hl, imain_lp)

Review of the wider bias fingers
--------------------------------

A fresh reviewer read the specification and the change to the plan that draws
the bias devices with 6.42 um fingers (1:4.67) and scales IB to match. The
mirror ratio over process and temperature, kappa, the loop, IIP3, the
differential IIP2, power and noise were found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR51
     - The change claimed a lower current density for the bias devices, but
       IB was scaled with their width, so both devices stay near 16.7 uA/um
       and no circuit mechanism moves the static Vds term. The reviewer
       expected the fast, cold, R and C high case to stay at +24.0 and +19.3
       dBm.
     - serious
     - The claim is corrected: the shift comes from the kit model's width
       dependence inside one 5 to 7 um bin, which moves a2/a1 of the 6.42 um
       finger against the 6 um finger by about 2 % at equal density. Two-tone
       runs with the LO running at ff_cold, R and C high, settle it: +24.31
       and +19.27 dBm with the drain tracking alone (commit 19468ea), +28.0
       and +21.85 dBm with the wider fingers. The figure leans on the kit
       model's width dependence, and the structural fix, the bias drains at a
       replica of DP, is not built.
     - twotone_lo_hc at ff_cold; model at the four corners
   * - DR52
     - In low-power mode at fast and cold with R and C high, the loop's
       quadrature residual (about 0.047) sets a floor near +21.5 dBm that no
       real-part shift can lift, 1.2 dB over the limit in the model.
     - moderate
     - None yet. The transistor run gives +21.85 dBm there. A larger low-
       power loop gain at 10 MHz (about 30) is the fix.
     - twotone_lo_hc; the model row iip2_se_lp
   * - DR53
     - Main-to-bias mismatch (3.6 mV sigma) moves each side's residual by
       about 0.013 per sigma, so a 2 sigma copy misses the single-ended limit
       at the thin corners.
     - moderate
     - None in the circuit. The mismatch bench prints the single-ended spread
       of its 1000 copies at tt beside the twotone_mc stretch rows, which
       already miss.
     - mismatch; twotone_mc
   * - DR54
     - The fast, hot, low-supply crossing was left out of the change's
       figures.
     - minor
     - The crossings run and the full two-tone record hold it.
     - make crossings; make twotone-full

Review of the landed circuit and the robust-cancellation plan
-------------------------------------------------------------

The landed netlists, benches and documents were read against the plan's
section "Robust cancellation", and the flaky CI run on fe53202 was traced.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR55
     - The model's start() rewrote .spiceinit in its run folder as each deck
       started, while the LO deck started just before could still be reading
       it. Run with an empty .spiceinit, the LO deck at tt stops with "Pclm =
       -0.0569856 is not positive", the failure of the CI run on fe53202.
     - serious
     - Every ngspice process runs in a folder of its own, with its
       .spiceinit written before the process starts. The cause is in the
       failure note "LO buffer deck stopped once on a negative Pclm", and the
       pending row of that run is gone.
     - test_a_running_deck_keeps_its_spiceinit and
       test_deck_outputs_reach_the_workdir; CI
   * - DR56
     - The start-up bench ran 6 us and took its final value at 6 us, so it
       could never print a settling time over the 10 us limit.
     - serious
     - The bench runs 12 us and takes each final current as its mean over
       the last microsecond. A current still moving at the end prints the
       whole run as its settling time. The planted fault iref_gate_decap
       (1.3 nF of MOS decoupling on the reference mirror gate) settles in
       17 to 19 us and prints 12 us at every corner.
     - startup at the four corners; the fault iref_gate_decap
   * - DR57
     - The agreement row compared only the LO-static case. At the five
       crossings the model's LO-static figure was up to 4.8 dB optimistic,
       because it weighed the DP swing about twice what the DP-quiet runs
       showed.
     - serious
     - The model lacked the curvature of the static quad pair, which lifts
       DP at the beat under the DP swing (failure note "Model weighs the DP
       swing twice"). With that term the LO-static difference at tt fell
       from 2.49 to 0.14 dB. agree also prints the LO-running difference
       as the project row model_agreement_lo.
     - agree (model_agreement, model_agreement_lo) at tt; make
       model-crossings, recorded in "Model at the crossings"
   * - DR58
     - The mismatch comparison set LO-running model copies against LO-static
       transistor samples, and judged eight samples by their mean less three
       sigma.
     - moderate
     - The mismatch bench computes each copy's single-ended IIP2 in both
       modes with the LO running and prints the share of the 1000 copies
       over +25 dBm and +20 dBm (rows mc_share_hl, mc_share_lp). The
       two-tone samples run with the LO running under make twotone-mc, each
       ranked among the copies. The LO-static twotone_mc bench and its
       stretch rows left CI.
     - mismatch (mc_share_hl, mc_share_lp); make twotone-mc, recorded in
       "Two-tone runs under mismatch"
   * - DR59
     - MODE 0 to 1 shared the charge of the high-linearity leg's gate, held
       at VDD in mode 0, with the mirror gate. At ss_cold with the LO running
       the main current fell from 0.48 mA to 2 uA and took 200 ns to
       recover.
     - moderate
     - The high-linearity leg mirrors a reference of its own, biased in both
       modes, and MODE switches its drain. Its tracking sink switches with
       it, and the bleed reference stays biased. The dip ratio is 1.000 both
       ways at the four corners (failure note "Main current dip at a MODE
       step").
     - modestep (mode_settle, mode_dip) at the four corners
   * - DR60
     - The README and the datasheet repeated each other and disagreed on
       about a dozen figures, and two notes named a person's action or the
       workplace's copy of a paper.
     - moderate
     - The README is the front page with one results table naming its run,
       and the datasheet holds the rest, each figure once. Plots draw their
       limits and name their mode, and the layout picture has a scale bar.
     - reading the README and the datasheet
   * - DR61
     - A level shift that drives NR from NB adds a pole at 1/(2 pi (R_E +
       r_out)(Cin + Cg)). With a 100 ohm follower at ss_cold it falls near
       248 MHz, and 60 deg of margin then leaves a quadrature term of 6 %.
     - serious
     - Cin + Cg stays the dominant integrator with no capacitor on NB. A
       resistor shift must keep its pole with NB's capacitance above 1 GHz.
       The drain-replica cure was weighed with this bound (design note
       "Robust cancellation").
     - stability at ss_cold and ff_cold, both modes, for each weighed cure
   * - DR62
     - A load trim scales only the common-mode IM2 and leaves the LO pairs'
       share term. A 3 mV input-inverter trip offset moves a phase's duty by
       about 0.27 %, so after a perfect load trim the worst 1 % of copies
       lands near +68 dBm.
     - serious
     - The trimmed copies will carry the mismatch of every LO stage, and a
       second axis on the share is added only where the model shows the
       share term setting the worst copies. This is the differential trim
       work, which follows the robust cancellation.
     - the mismatch bench with the trim, and the .ac common-mode bench of
       the trim (both to be built)
   * - DR63
     - Four in-phase terms each under 1 % can add to 2.5 %, and with 2 % of
       mismatch a sigma only 83 % of copies would then pass +25 dBm.
     - moderate
     - The budget is the systematic in-phase sum, printed by the model in
       both LO conditions and both modes beside the quadrature, with the
       share of copies over the limits from the mismatch bench.
     - model (inphase_sum_hl, inphase_sum, quadrature) at the four corners;
       mismatch (mc_share_hl, mc_share_lp)
   * - DR64
     - In power-down the bias resistor joins the LO buffer's replica to the
       clamped input, so with only an NMOS foot switch the replica PMOS stays
       diode-connected and draws about 1.2 V/R per chain.
     - moderate
     - The replica will be cut on the side opposite the clamp, as part of
       the power-down work, which follows the differential trim.
     - the power-down bench (to be built)
   * - DR65
     - 96 CPU-minutes took about 48 minutes on two cores, and the change adds
       benches.
     - moderate
     - The LO-static twotone_mc bench (about 16 CPU-minutes) left CI for a
       recorded make target, the mismatch copies run with KLU, the start-up
       bench takes 20 ns steps, and agree holds DP quiet in one mode only.
       The README lists each bench's CPU time from the final run.
     - the README's table of bench CPU times
   * - DI1
     - Differential IIP2 on transistors, worst 1 %: +42.4 dBm against the
       model's +60.6 dBm; the model lacked the IF side's IM2.
     - serious
     - The model reads the IF side from three two-tone runs; core drawn
       symmetric; load matched.
     - make twotone-diff; mismatch


Review of the robust-cancellation note
--------------------------------------

A fresh reviewer read the specification and the first version of the design
note "Robust cancellation" (four cures, each weighed on the schematic). The
findings below were fixed in the note, which was rewritten on figures of the
drawn core before any circuit change. No cure closed the budget, so none was
built, and the rows it judges stay pending with every trial.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC1
     - Every cure was judged on the schematic, while signoff judges the
       extracted core, and the kappa term alone differs by 0.9 points
       between the two.
     - serious
     - The baseline and each trial are judged on the drawn core. The static
       Vds term also moves on extraction (+0.8 points at ss_cold, -1.0 at
       ff_cold), so the spread of the sum is 5.0 points drawn against 3.4 on
       the schematic.
     - model and stability at the four corners on the drawn core, recorded
       in the note
   * - RC2
     - The drain-replica trial ran at a starved bias point (a fixed 0.55 V
       drop under the 0.56 V minimum, R_E + R_S of 2.9 kohm over the pole and
       envelope bounds, 0.70 mA in the main device), so it did not judge the
       cure.
     - serious
     - The note and the failure note "Drain replicas with a resistor level
       shift" say so. A replica with a drop that tracks DP - NR is not built
       and stays an open item of the note.
     - the note's open items
   * - RC3
     - The four-finger trial's HL IIP2 did not follow its residual terms.
     - serious
     - The model then took the static Vds term at the LO-static drain level.
       It now takes each condition's own drain level, and the IIP2 follows
       the full residual within 0.25 dB.
     - model at the four corners (term_MODE_CONDITION_full)
   * - RC4
     - The claim that only more bias area improves matching was false, and
       the mismatch line was judged in millivolts on paper.
     - moderate
     - Longer devices improve matching too. The mismatch bench now prints the
       share of its 1000 copies over the limits, and each kept trial is
       judged by it.
     - mismatch (mc_share_hl, mc_share_lp)
   * - RC5
     - Kappa compensation was dismissed from a variant that could not work,
       and Cb as a knob that centres the sum was never tried.
     - moderate
     - Cb was tried at 25.0 and 27.7 um on the drawn core (failure note "Cb
       as the centring knob"). It moves every sum together and meets
       inphase_sum_hl, but cannot fit a 5-point spread into the 2-point
       window of inphase_sum.
     - model at the four corners for each Cb
   * - RC6
     - The hand poles disagreed with the stability bench and were applied to
       one cure only.
     - moderate
     - Every trial is judged by the stability bench's phase margin and
       T(10 MHz) at the four corners.
     - stability
   * - RC7
     - LO static, ss_hot phase margin, blocker, IIP3 and start-up were left
       out of the trials.
     - moderate
     - The model prints both LO conditions, and the kept trial was run
       through blocker, start-up and stability at the corners.
     - model (inphase_sum); blocker, startup and stability for the trial
   * - RC8
     - The four-finger trial's operating point was not checked.
     - moderate
     - Its main current reads 0.930 mA at tt and 0.885 mA at ss_cold, off
       the imain rows, which is one reason it was not kept.
     - blocker (imain_hl, imain_lp)
   * - RC9
     - Four bias fingers take the mirror ratio from the specification's 1:5
       to 1:2.34 without saying so.
     - moderate
     - The note states the departure, and a change of ratio gets its own
       design review before it is built.
     - this review, for any ratio change
   * - RC10
     - The budget lines were not derived from the specification's rows, and
       a pending row carried the figures of a patch that had not landed.
     - moderate
     - The budget is derived from the +25 and +20 dBm rows in the note.
       Pending rows carry landed figures, with the trials named as
       attempts.
     - signoff/pending
   * - RC11
     - The judged table held a line outside the budget and left out two that
       were in it (HL gain at ss_hot, core area).
     - minor
     - The judged table lists exactly the project rows and the budget lines,
       with margins.
     - the note
   * - RC12
     - Overclaims and slips (term count, T(10 MHz) written two ways, longer
       devices dismissed on another resizing's figures).
     - minor
     - Corrected in the note.
     - the note
