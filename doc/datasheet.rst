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
without trim. The technique is that of
Sivonen, Vilander and Pärssinen, "Cancellation of Second-Order
Intermodulation Distortion and Enhancement of IIP2 in Common-Source and
Common-Emitter RF Transconductors", Section III-C.

A low-threshold quad commutates the two drain currents, and an RC load with
PMOS bleed sources turns them into the IF voltage. An LO buffer squares the
sine LO for the quad, and a bias block sets the transconductor current from
a 50 uA reference. The bias block tracks the main drains: it draws
(DP - NB)/R_T (R_T about 10 kohm) out of IB, so the main current holds
within 5 % while DP moves over the corners.

The IP has no clocked logic. MODE is decoded by transistors (switches and a
pull-up in the bias block that join the high-linearity leg of the bias source
to NB and the bleed reference to VBP), so there is
no RTL, no digital flow and no logic fault. The IP is judged by transistor
benches under ``signoff`` and, for the rows that the specification judges on
a model, by the Python model (The model).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - View in the benches
   * - lunmix_core
     - lunmix_gm (M1 and M2 at 60 um, M3 and M4 at 12.84 um, Cin, Cb, R_E,
       R_B) and lunmix_quad (four nfet_01v8_lvt switches, 64 um)
     - extracted from its layout (Magic, capacitance only)
   * - lunmix_lobuf
     - AC coupling, input inverters biased by a shared replica, tapered
       chain per phase, idles with both outputs high
     - schematic transistors with junction areas and wire estimates
   * - lunmix_load
     - R_L (about 740 ohm), C_L, PMOS bleed sources (off in low-power mode)
     - schematic transistors
   * - lunmix_bias
     - IREF mirror, IB into NB, MODE leg, drain tracking (replica switch,
       diode and sink legs on NB), bleed reference
     - schematic transistors

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFP, RFN
     - in
     - RF input from 100 ohm differential, AC-coupled inside
   * - LOINP, LOINN
     - in
     - 2.40 GHz LO, a sine through 50 ohm on each pin in antiphase,
       AC-coupled inside
   * - IFP, IFN
     - out
     - IF output into 2 pF and 10 kohm differential
   * - MODE
     - in
     - CMOS level: 1 for high-linearity, 0 for low-power
   * - IREF
     - in
     - 50 uA into the pin
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V, -40 to 85 C

Modes
-----

.. list-table::
   :header-rows: 1

   * - MODE
     - Mode
     - Current per main device
     - Bleed sources
     - Conversion gain at tt (run D)
     - Power at tt (run D)
   * - 1
     - high-linearity
     - 1.0 mA
     - on
     - 9.78 dB
     - 11.45 mW
   * - 0
     - low-power
     - 0.5 mA
     - off
     - 6.06 dB
     - 9.10 mW

LO input
--------

Each LO pin takes a 2.40 GHz sine through 50 ohm, the two pins in
antiphase. The buffer works from 0.35 V to 0.75 V of EMF per pin, and the
nominal drive is 0.4 V. Over that range each phase's duty stays within 50 to
56 %, LOP and LON cross above mid-rail, no edge is more than 10 % slower
than at 0.4 V and the input gates stay within the rails, at the four locked
corners and at the five crossings (run B, lorange bench). The sweep steps
are 25 mV from 0.3 V to 0.4 V and 50 mV from 0.7 V to 0.9 V, so each bound
is good to one step.

Runs
----

Every figure below names one of these runs. Run G is the full sign-off run
of the present circuit, and it exited with code 0. Runs B to F simulate the
circuit of commits c0c92b9 to aa76128, which differs from the present one
only by the low-power IB, set 1 % lower in commit b1b5bd3. Where run G
prints the same figure, this datasheet gives run G's.

The PNGs were drawn by run D, with doc/plots.py as committed beside them.
build/final_model gathers the four corner folders of run E for it.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Record
   * - B
     - ``make crossings JOBS=3``
     - c0c92b9
     - Crossings of the ranges
   * - C
     - ``make twotone-full JOBS=3``
     - c0c92b9
     - Two-tone record of the extracted core
   * - D
     - ``make plots JOBS=2 SHEET_OUT=build/sheet_aa76128
       MODEL=build/final_model
       MISMATCH=build/final_mm2/spec/mismatch/tt_sample_1/copies.csv``,
       whose simulation step is ``signoff sim doc/lunmix_sheet.toml conv_if
       power blocker_wave --corner tt -j 2 --out build/sheet_aa76128``
     - aa76128
     - this datasheet
   * - E
     - ``signoff sim signoff/lunmix.toml model --corner CORNER --out
       build/final_model_CORNER`` at tt, ss_cold, ss_hot and ff_cold
     - 9098af4
     - this datasheet
   * - F
     - ``signoff sim signoff/lunmix.toml mismatch --corner tt --samples 2 -j 2
       --out build/final_mm2``
     - ef00887
     - this datasheet
   * - G
     - ``bash .ci/run`` on a clean clone, HOME empty, CI=true
     - cbf978a
     - README, Results

The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, R and C high),
ss_hot (1.71 V, 85 C, R and C low) and ff_cold (1.89 V, -40 C, R and C
low). In every transistor bench lunmix_core is the extracted core and the
other cells are schematic transistors. signoff prints such rows as "on the
schematic" because three of the four cells have no layout.

Specification
-------------

The first thirteen rows are the specification's (signoff/lunmix.limits.toml)
and the rest are the project's own targets (signoff/lunmix.toml). Each
figure comes from run G and is the worst over the corners that its row
names. For the start-up rows that is the slowest settling, whereas signoff
names the value nearest either bound. signoff/lunmix.toml ends SIGNOFF OPEN
on if_pole_loaded alone, which stands in signoff/pending. The nf_dsb and
twotone_mc rows are stretch targets and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 14 32 16 12 12 8 6

   * - Row
     - Figure (bench)
     - Limit
     - Worst
     - Corner
     - Source
     - Status
   * - function_tt
     - Whole IP converts, high-linearity (conv)
     - at least 6 dB at tt
     - 9.78 dB
     - tt
     - extracted core
     - met
   * - gain_hl
     - Conversion gain at 25 MHz IF, high-linearity (conv)
     - at least 6 dB
     - 7.54 dB
     - ss_hot
     - extracted core
     - met
   * - gain_lp
     - Conversion gain at 25 MHz IF, low-power (conv)
     - at least 3 dB
     - 3.80 dB
     - ss_hot
     - extracted core
     - met
   * - iip2_se_hl
     - Single-ended IIP2, high-linearity (model)
     - at least +25 dBm
     - +28.17 dBm
     - ss_cold
     - model
     - met
   * - iip2_se_lp
     - Single-ended IIP2, low-power (model)
     - at least +20 dBm
     - +22.48 dBm
     - ss_cold
     - model
     - met
   * - iip2_diff_hl
     - Differential IIP2, worst 1 % of 1000 mismatch draws, high-linearity
       (model)
     - at least +45 dBm
     - +60.81 dBm
     - tt, seed 1
     - model
     - met
   * - iip3_hl
     - IIP3, high-linearity (model)
     - at least -10 dBm
     - -3.62 dBm
     - ff_cold
     - model
     - met
   * - blocker_shift
     - Input-device current shift under a 400 mV peak 2.45 GHz blocker, both
       modes (blocker)
     - at most 5 %
     - 4.18 %
     - ss_cold
     - extracted core
     - met
   * - power_hl
     - Power, high-linearity (conv)
     - at most 20 mW at tt
     - 11.45 mW
     - tt
     - extracted core
     - met
   * - nf_dsb
     - DSB noise figure, estimate from .noise densities, worse mode (model)
     - at most 14 dB at tt (stretch)
     - 10.49 dB
     - tt
     - model
     - met
   * - stability
     - Bias loop phase margin, both modes (stability)
     - at least 45 deg
     - 86.9 deg
     - ss_cold
     - extracted core
     - met
   * - startup
     - Both input-device currents within 5 % after a 1 us supply ramp, LO idle
       (startup)
     - at most 10 us
     - 0.99 us
     - ss_cold
     - extracted core
     - met
   * - model_agreement
     - Model against the two-tone run of the extracted core, single-ended IIP2
       (agree)
     - at most 3 dB at tt
     - 2.49 dB
     - tt
     - model and extracted core
     - met
   * - imain_hl
     - Main device current, high-linearity (blocker)
     - 0.95 to 1.05 mA
     - 0.965 mA
     - ss_cold
     - extracted core
     - met
   * - imain_lp
     - Main device current, low-power (blocker)
     - 0.475 to 0.525 mA
     - 0.482 mA
     - ss_cold
     - extracted core
     - met
   * - if_pole_loaded
     - IF pole with the 2 pF and 10 kohm load, both modes (ifpole)
     - at least 60 MHz
     - 48.97 MHz
     - ss_cold
     - extracted core
     - missed
   * - if_pole_rc
     - IF pole of the RC load alone, both modes (ifpole)
     - at least 60 MHz
     - 338 MHz
     - ss_cold
     - extracted core
     - met
   * - kappa_hl
     - v(gb)/v(g) at 2.43 GHz, high-linearity (stability)
     - at least 0.98
     - 0.984
     - ff_cold
     - extracted core
     - met
   * - kappa_lp
     - v(gb)/v(g) at 2.43 GHz, low-power (stability)
     - at least 0.98
     - 0.984
     - ff_cold
     - extracted core
     - met
   * - twotone_iip2_hl
     - Single-ended IIP2, two-tone run, LO static, high-linearity (twotone)
     - at least +25 dBm at tt
     - +28.62 dBm
     - tt
     - extracted core
     - met
   * - twotone_iip2_lp
     - Single-ended IIP2, two-tone run, LO static, low-power (twotone)
     - at least +20 dBm at tt
     - +22.64 dBm
     - tt
     - extracted core
     - met
   * - twotone_floor
     - One-tone floor under the two-tone IM2, worst side and mode (twotone)
     - at least 20 dB at tt
     - 50.86 dB
     - tt
     - extracted core
     - met
   * - twotone_iip2_hl_hc
     - The same with R and C high, high-linearity (twotone_hc)
     - at least +25 dBm at ss_hot and ff_cold
     - +27.36 dBm
     - ss_hot
     - extracted core
     - met
   * - twotone_iip2_lp_hc
     - The same with R and C high, low-power (twotone_hc)
     - at least +20 dBm at ss_hot and ff_cold
     - +21.67 dBm
     - ss_hot
     - extracted core
     - met
   * - twotone_mc_iip2_hl
     - Single-ended IIP2 under mismatch, mean less 3 sigma of 8 samples, high-
       linearity (twotone_mc)
     - at least +25 dBm at tt (stretch)
     - +13.75 dBm
     - tt
     - extracted core
     - missed
   * - twotone_mc_iip2_lp
     - The same, low-power (twotone_mc)
     - at least +20 dBm at tt (stretch)
     - +15.13 dBm
     - tt
     - extracted core
     - missed
   * - startup_idle_mismatch
     - Lower of LOP and LON with the LO idle, 40 mismatch samples (startup)
     - at least 0.9 of VDD at ss_hot
     - 1
     - ss_hot
     - extracted core
     - met
   * - startup_idle_mismatch_hot
     - The same at ff, 85 C and 1.71 V (startup)
     - at least 0.9 of VDD
     - 1
     - ff_cold at 85 C and 1.71 V
     - extracted core
     - met
   * - startup_mismatch
     - Start-up settling, LO idle, 40 mismatch samples (startup)
     - at most 10 us at ss_hot
     - 0.981 us
     - ss_hot
     - extracted core
     - met
   * - twotone_lo_iip2_hl
     - Single-ended IIP2, LO buffer running, high-linearity (twotone_lo)
     - at least +25 dBm at ff_cold
     - +31.27 dBm
     - ff_cold
     - extracted core
     - met
   * - twotone_lo_iip2_lp
     - Single-ended IIP2, LO buffer running, low-power (twotone_lo)
     - at least +20 dBm at ff_cold
     - +23.79 dBm
     - ff_cold
     - extracted core
     - met
   * - twotone_lo_hc_iip2_hl
     - The same with R and C high, high-linearity (twotone_lo_hc)
     - at least +25 dBm at ff_cold
     - +28.00 dBm
     - ff_cold
     - extracted core
     - met
   * - twotone_lo_hc_iip2_lp
     - The same with R and C high, low-power (twotone_lo_hc)
     - at least +20 dBm at ff_cold
     - +21.75 dBm
     - ff_cold
     - extracted core
     - met

Model figures
-------------

The model prints the specification's model rows from block simulations of
the transconductor, quad, load, bias block and LO buffer at each corner
(The model). Run G gives these figures, all met. The single-ended IIP2 of
each row is the model's LO-running case.

.. list-table::
   :header-rows: 1

   * - Corner
     - iip2_se_hl
     - iip2_se_lp
     - iip3_hl
   * - tt
     - +31.10 dBm
     - +23.20 dBm
     - -2.60 dBm
   * - ss_cold
     - +28.17 dBm
     - +22.48 dBm
     - -3.46 dBm
   * - ss_hot
     - +31.61 dBm
     - +24.46 dBm
     - -1.17 dBm
   * - ff_cold
     - +30.87 dBm
     - +22.94 dBm
     - -3.62 dBm
   * - Limit
     - at least +25 dBm
     - at least +20 dBm
     - at least -10 dBm

The least margins are 3.17 dB (iip2_se_hl) and 2.48 dB (iip2_se_lp), both
at ss_cold, and 6.38 dB (iip3_hl) at ff_cold. The differential IIP2 and the
noise figure are under Mismatch and Noise.

The agreement bench (run G) compares the model's LO-static figure with the
100 ns two-tone run of the extracted core at tt, once with the drains free
and once with 20 pF of MIM on each main drain to hold DP quiet at RF. The
row model_agreement takes the larger difference, 2.49 dB against the 3 dB
limit.

.. list-table::
   :header-rows: 1

   * - Mode
     - Model
     - Transistors
     - Difference
     - Model, DP quiet
     - Transistors, DP quiet
     - Change, model
     - Change, transistors
   * - high-linearity
     - +31.11 dBm
     - +28.62 dBm
     - +2.49 dB
     - +25.72 dBm
     - +25.85 dBm
     - -5.39 dB
     - -2.78 dB
   * - low-power
     - +23.19 dBm
     - +22.64 dBm
     - +0.55 dB
     - +21.46 dBm
     - +21.60 dBm
     - -1.72 dB
     - -1.04 dB

Holding DP quiet lowers the IIP2 in the model and in the transistors in both
modes. The model's drop is 2.6 dB larger in high-linearity mode and 0.7 dB
larger in low-power mode, so the model weighs the DP swing more than the
transistors do.

Single-ended IIP2 over every corner
-----------------------------------

Run C ran the two-tone bench at the four locked corners and the five
crossings, once with the LO static and once with the LO buffer running, and
read both single-ended outputs (Two-tone record of the extracted core).
Every case meets its limit, and these are the worst:

.. list-table::
   :header-rows: 1

   * - LO
     - Mode
     - Worst, worse side
     - Corner
     - Limit
   * - static
     - high-linearity
     - +25.38 dBm
     - ss_cold
     - +25 dBm
   * - static
     - low-power
     - +20.95 dBm
     - ff_hot_lv_rchigh
     - +20 dBm
   * - buffer running
     - high-linearity
     - +28.00 dBm
     - ff_cold_rchigh
     - +25 dBm
   * - buffer running
     - low-power
     - +21.61 dBm
     - ff_hot_lv_rchigh
     - +20 dBm

At the locked corners the model of run G stands beside the transistors of
run C (worse side, dBm):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Transistors, LO static
     - Model, LO static
     - Transistors, LO running
     - Model, LO running
   * - tt
     - high-linearity
     - +28.62
     - +31.11
     - +31.36
     - +31.10
   * - tt
     - low-power
     - +22.73
     - +23.19
     - +23.30
     - +23.20
   * - ss_cold
     - high-linearity
     - +25.38
     - +29.47
     - +28.76
     - +28.17
   * - ss_cold
     - low-power
     - +21.03
     - +22.82
     - +22.21
     - +22.48
   * - ss_hot
     - high-linearity
     - +27.87
     - +31.93
     - +30.71
     - +31.61
   * - ss_hot
     - low-power
     - +23.14
     - +24.63
     - +23.84
     - +24.46
   * - ff_cold
     - high-linearity
     - +31.46
     - +30.59
     - +31.27
     - +30.87
   * - ff_cold
     - low-power
     - +23.97
     - +22.74
     - +23.90
     - +22.94

- With the LO running, the model lies within 1.0 dB of the transistors at
  every locked corner in both modes.
- With the LO static, the model is optimistic in high-linearity mode by
  4.1 dB at ss_cold (+29.47 against +25.38 dBm) and ss_hot, and by 2.5 dB
  at tt. Note that the specification requires agreement at tt only. At
  ff_cold the model is 0.9 to 1.2 dB pessimistic.
- The LO-static figure at ss_cold, 0.38 dB over the limit, is the thinnest
  margin of the record. No two-tone row of signoff/lunmix.toml runs there.
- The bias loop buys about 30 dB in high-linearity mode and 28 dB in
  low-power mode at tt, against the uncancelled reference (NB held by a
  1 uF shunt, -1.13 and -5.05 dBm).
- With the LO running at ff, -40 C, 1.89 V with R and C high, the record
  gives +28.00 and +21.85 dBm. The lift over +24.0 and +19.3 dBm in the
  sign-off run of commit 5a71b6d, before the wider bias fingers, comes from
  the kit model's width dependence in the 6.42 um bias fingers (failure
  note IIP2 with the LO running at fast and cold).
- The one-tone floor stays at least 46 dB under the two-tone IM2 with the
  LO static and at least 28 dB with the LO running.

Crossings
---------

Run B ran each block's shortest bench once at five crossings of the
specification's ranges that the locked corners leave out: ss at -40 C and
1.71 V with R and C low, ss at 85 C and 1.71 V with R and C high, ff at
85 C and 1.71 V with R and C low and high, and ff at -40 C and 1.89 V with
R and C high.

- Every locked row (conversion gain, power, blocker shift, phase margin,
  start-up) is met at every crossing. The least conversion gain is 7.69 dB
  (high-linearity) and 3.64 dB (low-power), both at ff, 85 C, 1.71 V with R
  and C low.
- The main device current holds its 5 % target at every crossing, 0.965 to
  1.016 mA (high-linearity) and 0.487 to 0.508 mA (low-power).
- The loaded IF pole misses its 60 MHz target at four crossings, down to
  46.7 MHz with R and C high. The RC load alone holds its target
  everywhere.
- The start-up mismatch row gives no figure in 3, 1 and 3 of 40 samples at
  ss, -40 C with R and C low, ss, 85 C with R and C high and ff, -40 C,
  1.89 V with R and C high, because one device's final current lies more
  than 10 % off nominal there. Every sample idles with both LO phases high.

Mismatch
--------

The mismatch bench (runs F and G, with the same figures) runs 1000 copies of
the matched parts per seed in fixed-seed DC decks at tt, with the extracted
core's devices, and adds one model run at tt with mismatch off. Each copy's
differential IIP2 comes from its offsets and that model run. The row
iip2_diff_hl takes the 10th worst of each seed's 1000 copies.

.. list-table::
   :header-rows: 1

   * - Figure
     - Seed 1
     - Seed 2
   * - Differential IIP2, 10th worst of 1000 copies, high-linearity
     - +60.81 dBm
     - +60.82 dBm
   * - Differential IIP2, median
     - +73.89 dBm
     - +73.69 dBm
   * - Single-ended IIP2 of the worse side, mean
     - +27.76 dBm
     - +27.91 dBm
   * - The same, sigma
     - 2.57 dB
     - 2.46 dB
   * - The same, mean less 3 sigma
     - +20.05 dBm
     - +20.55 dBm

The row iip2_diff_hl is met by 15.8 dB. The eight two-tone samples of the
twotone_mc stretch rows (run G) spread wider than the model's copies, so
their mean less 3 sigma lies under the model's (Specification).

Sigmas of seed 1:

.. list-table::
   :header-rows: 1

   * - Spread
     - Sigma
   * - Main-to-bias current offset, per side
     - 4.1 to 4.2 %
   * - Main-to-bias gate offset, per side
     - 3.4 mV
   * - The same over the effective overdrive
     - 0.021
   * - gm imbalance between the sides
     - 1.46 %
   * - R_L imbalance
     - 1.01 %
   * - R_E and R_B imbalance
     - 1.13 % and 0.55 %
   * - Switch-pair offset, each pair
     - 2.3 to 2.4 mV
   * - LO input inverter trip against the replica, each phase
     - 3.4 to 3.7 mV

The least idle margin of the LO buffer over the 1000 copies is 10.9 mV.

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
     - 1.003 mA, 1.81 mW
   * - lunmix_bias (IB, drain tracking and references)
     - 0.635 mA, 1.14 mW
     - 0.346 mA, 0.62 mW
   * - IREF
     - 0.050 mA, 0.09 mW
     - 0.050 mA, 0.09 mW
   * - Total at 1.8 V
     - 6.362 mA, 11.45 mW
     - 5.058 mA, 9.10 mW

lunmix_core has no supply pin. Its main devices carry the load's current
through the quad (2.006 mA for both in high-linearity mode, 1.003 mA in
low-power mode), and its bias devices return IB to ground (0.409 mA and
0.195 mA). The LO buffer draws the same current in both modes, so it takes
58 % of the power in high-linearity mode and 72 % in low-power mode.

Noise
-----

The noise figure row (nf_dsb, a stretch row at tt) is an estimate from
.noise densities, because ngspice has no periodic noise analysis. The
model converts each contributor's density with the switching function of
the LO buffer (The model, section Noise figure estimate). Run G gives
10.49 dB at tt in low-power mode, the worse mode, against the 14 dB stretch
limit. The shares of the estimated output noise at tt:

.. list-table::
   :header-rows: 1

   * - Contributor
     - High-linearity
     - Low-power
   * - main devices
     - 57.99 %
     - 75.33 %
   * - bleed
     - 21.39 %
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
     - 10.49 dB

The bleed sources are off in low-power mode.

Plots
-----

.. figure:: plots/gain_if.png

   Conversion gain against IF frequency at tt, with the LO at 2.4 GHz and a
   -40 dBm tone at the LO frequency plus the IF (run D, bench conv_if).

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
     - 9.78 dB
     - 8.21 dB
     - 4.75 dB
     - -0.33 dB
   * - Low-power
     - 6.79 dB
     - 6.69 dB
     - 6.06 dB
     - 4.36 dB
     - 0.73 dB
     - -4.47 dB

The bench is conv with the IF frequency swept. Each reading window holds
whole periods of the IF, the LO and the RF tone. The gain is 3 dB under its
5 MHz value between 50 and 60 MHz in both modes, near the loaded IF pole.

.. figure:: plots/iip2_corners.png

   Worse-side single-ended IIP2 of the transistors at each locked corner and
   crossing, with the LO static (filled circles) and the LO buffer running
   (open triangles) (run C), the model's row figure at the locked corners
   (open squares, run E), and the +25 dBm and +20 dBm limits (dashed).

.. figure:: plots/iip2_diff_histogram.png

   Differential IIP2 in high-linearity mode over the 1000 copies of seed 1 at
   tt, with the 10th worst and the +45 dBm limit (run F, drawn by run D).

.. figure:: plots/blocker_current.png

   M1 current at tt as a 20 ns running average (48 LO and 49 blocker
   periods), with the 400 mV blocker from 80 ns (dashed) and 5 % either
   side of the current before it (dotted) (run D, bench blocker_wave, the
   CI blocker deck with a wrdata added). The average smears the onset over
   70 to 90 ns.

.. figure:: plots/noise_shares.png

   Shares of the estimated output noise at tt in low-power mode, the worse
   mode (run E at tt, drawn by run D). The figure is an estimate from .noise
   densities, because ngspice has no periodic noise analysis.

Layout
------

.. figure:: lunmix_core_layout.png

   lunmix_core as drawn by layout/lunmix_core.tcl, pictured by
   doc/render_layout.py (``make png``) from build/layout/lunmix_core.gds.
   The picture was drawn again in commit 73d1ed3 from the layout script as
   last changed in commit d3cddc5 (bias fingers of 6.42 um).
