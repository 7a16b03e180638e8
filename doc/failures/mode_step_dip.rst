Main current dip at a MODE step
===============================

The modestep bench steps MODE from 0 to 1 and back with 1 ns edges while the
LO runs, and reads each main device current as a running mean over one LO
period. With the bias bank as first built, the main current fell from 0.489 mA
to 4 uA about 20 ns after MODE rose and reached 0.94 mA only 180 ns later (a
450 ns scratch run at ss_cold on the schematic core). On the extracted core
the bench gave a dip ratio of -0.003 at tt, 0.002 at ss_cold, -0.002 at
ff_cold and 0.085 at ss_hot, and no corner settled inside its 70 ns window
(`signoff sim signoff/lunmix.toml modestep` at the four corners, commit
69a2dd4). MODE 1 to 0 settled in about 20 ns.

Cause
-----

The high-linearity IB leg was switched at its gate. In mode 0 a pull-up held
pgatehl at VDD, and in mode 1 a transmission gate joined it to pgate. The
leg's gate (206.5 by 4 um, about 6.9 pF) then shared about 10 pC with pgate,
which rose toward VDD and turned every IB leg off. Only the 50 uA copy pulls
pgate back down, so the recovery took some 200 ns.

Three smaller kicks remained once the gate stayed put, each a dip of 0.05 to
1.6 %:

- The high-linearity sink leg of the drain tracking had a MODE switch of its
  own. It turned on lower in the MODE edge than the IB leg's switch, so NB
  lost current before the IB leg added any.
- The bleed reference sink was opened at its drain in mode 0. As it fell into
  triode and back out, its channel charge moved IREF by about 13 mV, and the
  copy into pgate followed.
- The IB leg's drain switch returns its channel and overlap charge to NB as
  it turns off, a dip of 0.05 to 0.1 % at ss_cold and ff_cold about 3 ns
  after MODE falls.

Fix
---

The attempts, each with its worst dip ratio (rising, falling) at ss_cold:

1. The high-linearity leg mirrors a reference of its own (copy and diode sized
   as for the low-power leg), biased in both modes, and an nfet_01v8_lvt switch
   of 20 um joins its drain to NB in mode 1. Settling fell to 5.2 ns, the dip
   ratio rose to 0.984 and 0.990 (schematic core).
2. The same leg and its diode at L 2 and half the width, to speed the
   reference's recovery. The dips stayed at 0.984 and 0.990 and the
   high-linearity current fell to 0.967 mA, so this was not kept.
3. The tracking sink leg draws from the switched drain (hld) instead of
   through a switch of its own, so it turns on and off with the IB leg:
   1.000 and 0.990.
4. The bleed reference stays biased in mode 0, and a switch between its diode
   and VBP cuts only the bleed gates: 1.000 and 1.000 on the schematic core,
   0.999 falling at ss_cold and ff_cold on the extracted core. A half-size
   dummy switch on NB driven by an inverted MODE cured the falling step, but
   it turned at a lower MODE level than the switch and dipped the rising one
   to 0.986 at ff_cold, so it was not kept.
5. A 15 fF MIM capacitor across the drain switch. hld rises by about 1 V as
   the switch opens, which gives NB back the charge that the switch takes.

With the last change the modestep bench reads a dip ratio of 1.000 both ways
at all four corners, and the settling figure is 4.9 ns at ss_cold and 28 to
33 ns at tt, ff_cold and ss_hot. There the leg's channel charge, released
onto pgatehl as the leg leaves triode, lifts the current more than 5 % over
its final value for that long.

The other rows hold on commit 255d2eb (`signoff sim signoff/lunmix.toml`
with the bench and corner named):

- blocker at tt gives 1.003 mA and 0.496 mA per main device, as before
- blocker at ss_cold gives 0.960 mA and 0.482 mA, the high-linearity current
  0.5 % under its 0.965 mA before
- conv at tt gives 11.54 mW in high-linearity mode (11.45 mW before)
- startup, stability and ifpole at the four corners read as before

The price is standing current in low-power mode. The high-linearity
reference (50 uA), the bleed reference (45 uA) and the tracking sink leg,
fed through the idle IB leg, all stay on, so conv reads 9.31 mW in low-power
mode at tt against 9.08 mW before.

The 20 um drain switch then failed elsewhere. At ss_cold in high-linearity
mode, with NB near 0.86 V and the body effect on the switch, it left triode,
and its source on NB loaded the bias loop. The stability bench read T(10 MHz)
of 8.6 against 22.8 before the change, and the two-tone record (make
twotone-full on commit 220ea53) fell to +18.0 dBm at ss_cold with the LO
static and +19.4 dBm with it running, against +25.4 and +28.8 dBm before. The
model bench at ss_cold read +18.5 dBm. No CI bench runs the two-tone at
ss_cold, and stability judges only the phase margin, so neither row caught it.

The switch is now 80 um, and the capacitor across it 60 fF to match its
larger channel charge (with 15 fF the falling step dipped to 0.98 at
ff_cold). On commit 220ea53 with these two devices changed, `signoff sim`
gave:

- stability: T(10 MHz) of 21.8 at ss_cold and 24.4 at tt in high-linearity
  mode, phase margin at least 80.2 deg at the four corners
- modestep: dip ratio 1.000 both ways and settling at most 32.5 ns at the
  four corners
- model at ss_cold: +27.5 dBm in high-linearity mode
- blocker at ss_cold: 0.964 mA and 0.482 mA per main device, shift 4.19 %
