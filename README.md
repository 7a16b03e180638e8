# lunmix

lunmix is a 2.4 GHz double-balanced active downconversion mixer for the direct-conversion receiver of a SKY130 radio chip, at 1.8 V. Its transconductor is a pseudo-differential pair of common-source nfet_01v8 devices. Each input device has a bias device, mirrored 1:5, whose gate takes the same RF through a capacitor from the main gate. The tones rectify in the bias devices, and the envelope returns to the main gates through a resistor that passes it well past 100 MHz, so second-order intermodulation cancels in each single-ended output current without trim. The technique is that of Sivonen, Vilander and Pärssinen, "Cancellation of Second-Order Intermodulation Distortion and Enhancement of IIP2 in Common-Source and Common-Emitter RF Transconductors", Section III-C.

```
                      VDD
                       |
             +---------+---------+   VBP   +---------------+
   IFP <-----|   lunmix_load     |<--------|  lunmix_bias  |<---- IREF
   IFN <-----|  R_L, C_L, bleed  |         |   MODE leg    |<---- MODE
             +---+-----------+---+         +-------------+-+
                 |           |                           |
             +---+-----------+---+  LOP  +------------+  |
             |    lunmix_quad    |<------|lunmix_lobuf|<-|-- LOINP
             |   (low-Vt quad)   |<------|            |<-|-- LOINN
             +---+-----------+---+  LON  +------------+  |
              DP |           | DN                        | IB
             +---+-----------+---+                       |
   RFP ----->|     lunmix_gm     |<----------------------+ NB
   RFN ----->|  M1 M2 and M3 M4  |
             +-------------------+
```

## Results

The figures below come from `signoff run signoff/lunmix.toml` on the schematic transistors (junction areas and wire estimates included, no layout extracted). Each names its bench and the corner of its worst value. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, R and C high), ss_hot (1.71 V, 85 C, R and C low) and ff_cold (1.89 V, -40 C, R and C low). No model figure exists yet.

| Figure | Limit | Worst | Where | tt | Source |
|---|---|---|---|---|---|
| Conversion gain, high-linearity | at least 6 dB | 7.04 dB | conv, ss_hot | 9.45 dB | schematic |
| Conversion gain, low-power | at least 3 dB | 3.45 dB | conv, ss_hot | 5.84 dB | schematic |
| Power, high-linearity | at most 20 mW | | conv, tt | 10.3 mW | schematic |
| Input-device current shift under the blocker, both modes | at most 5 % | 3.41 % | blocker, ss_cold | 2.12 % | schematic |
| Bias loop phase margin, both modes | at least 45 deg | 89.1 deg | stability, ss_cold | 89.1 deg | schematic |
| Start-up after a 1 us supply ramp, LO idle | at most 10 us | 0.99 us | startup, ss_cold | 0.95 us | schematic |
| Single-ended IIP2, two-tone run, high-linearity | project, at least +25 dBm | | twotone, tt | +30.4 dBm | schematic |
| Single-ended IIP2, two-tone run, low-power | project, at least +20 dBm | | twotone, tt | +23.1 dBm | schematic |
| Single-ended IIP2, R and C high, high-linearity | project, at least +25 dBm | +28.5 dBm | twotone_hc, ff_cold | | schematic |
| Single-ended IIP2, R and C high, low-power | project, at least +20 dBm | +20.6 dBm | twotone_hc, ff_cold | | schematic |
| One-tone floor under the two-tone IM2 | project, at least 20 dB | | twotone, tt | 50.7 dB | schematic |
| Main device current, high-linearity | project, 0.95 to 1.05 mA | 0.909 mA | blocker, ss_cold | 0.981 mA | schematic, missed |
| Main device current, low-power | project, 0.475 to 0.525 mA | 0.461 mA | blocker, ss_cold | 0.496 mA | schematic, missed |
| IF pole with the 2 pF and 10 kohm load | project, at least 60 MHz | 53.4 MHz | ifpole, ss_cold | 58.5 MHz | schematic, missed |
| IF pole of the RC load alone | project, at least 60 MHz | 381 MHz | ifpole, ss_cold | 442 MHz | schematic |
| kappa = v(gb)/v(g) at 2.43 GHz | project, at least 0.98 | 0.987 | stability, ff_cold | 0.989 | schematic |

The uncancelled single-ended IIP2 (NB held by a 1 uF shunt in the same bench) is -1.4 dBm in high-linearity mode and -5.2 dBm in low-power mode at tt, so the bias loop buys about 32 dB and 28 dB there. The model rows (single-ended and differential IIP2, IIP3, noise figure, agreement) are not measured yet and stand in signoff/pending.

Wall-clock time of each bench in that run, every corner in parallel on 8 cores (14 CPU minutes in all):

| Bench | Per corner | Corners |
|---|---|---|
| conv | 25 to 28 s | 4 |
| blocker | 69 to 75 s | 4 |
| stability | about 1 s | 4 |
| startup | 2 to 3 s | 4 |
| ifpole | about 1 s | 4 |
| twotone | 124 s | tt |
| twotone_hc | 118 to 119 s | ss_hot, ff_cold |

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFP, RFN | in | RF input from 100 ohm differential, AC-coupled inside |
| LOINP, LOINN | in | 2.40 GHz LO, a sine through 50 ohm on each pin in antiphase, AC-coupled inside |
| IFP, IFN | out | IF output into 2 pF and 10 kohm differential |
| MODE | in | CMOS level: 1 for high-linearity (1.0 mA per input device), 0 for low-power (0.5 mA) |
| IREF | in | 50 uA into the pin |
| VDD, VSS | supply | 1.71 to 1.89 V, -40 to 85 C |

### LO input

Each LO pin takes a 2.40 GHz sine through 50 ohm, the two pins in antiphase. The buffer works from 0.375 V to 0.75 V of EMF per pin, and the nominal drive is 0.4 V. Over that range each phase's duty stays within 50 to 56 %, LOP and LON cross above mid-rail, no edge is more than 10 % slower than at 0.4 V, and the input gates stay within the rails, at the four locked corners and at the five crossings of the ranges. The figures come from the lorange bench on the schematic, run by `make crossings` on commit 8ffdf30 (Crossings of the ranges, section LO input range).

The low end is set by ss_cold, where the duty reaches 56.4 % at 0.35 V. The high end is set by fast, hot and 1.71 V with R and C high, where the input gates pass the supply at 0.8 V. The sweep steps are 25 mV from 0.3 V to 0.4 V and 50 mV from 0.7 V to 0.9 V, so each bound is good to one step.

## Blocks

| Cell | File | Contents |
|---|---|---|
| lunmix | spice/lunmix.spice | the top |
| lunmix_core | spice/lunmix_core.spice | transconductor and quad, the part to be drawn |
| lunmix_gm | spice/lunmix_gm.spice | M1, M2 (60 um, L 0.18 um), M3, M4 (12 um), Cin 0.6 pF, Cb 2 pF, R_E, R_B |
| lunmix_quad | spice/lunmix_quad.spice | four nfet_01v8_lvt switches, 64 um |
| lunmix_lobuf | spice/lunmix_lobuf.spice | AC coupling, replica-biased input inverter and tapered chain per phase, idle with both outputs high |
| lunmix_load | spice/lunmix_load.spice | R_L about 690 ohm, C_L, PMOS bleed off in low-power mode |
| lunmix_bias | spice/lunmix_bias.spice | IREF mirror, IB into NB, MODE leg, bleed reference |

The benches are plain ngspice decks in benches/, with the two-tone run as a Python script around ngspice. model/spectrum.py reads ngspice wrdata output and returns tone amplitudes on the frame's grid. The design review is in doc/design_review.rst and the design failures met so far are in doc/failures/.

## Running it

The project needs ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

```
make sim     # the whole mixer at typical: conversion gain and power in both modes
make test    # what CI runs: pytest, signoff run on each configuration, then signoff/pending
```

`bash .ci/run` checks the tools, installs the Python packages into build/venv and runs `make test`.

## Open items

signoff/pending lists every row that is not met and every part not built yet. The model, the mismatch and agreement runs, the drawn core and its extracted runs, the planted faults, the crossings run and the datasheet are not built yet.
