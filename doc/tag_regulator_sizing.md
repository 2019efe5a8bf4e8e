# Tag regulator sizing

The tag regulator is drawn whole on its schematic, before any layout. This note gives the reference that sets VREF = 0.6 V, the current budget, the loop design, the process spread, the start-up and load-step budgets, and the worst figure of each row measured so far. The transient rows are measured and miss; the layout follows.

The circuit is written as SPICE subcircuits in `xschem/source/` (reference, tag_amp, tag_pgood, tag_regulator). `python3 -m akis.schematic xschem` draws each as an xschem schematic, and each block that another uses as a symbol; the build netlists the schematics with xschem, and a test checks that netlist against the sources device by device.

## Block

| part | devices | what it does |
|---|---|---|
| reference | MP1 to MP3, M6, M7, R1, R2A, R2B, R3 (tapped), amplifier MIA, MIB, MPF, MPG, tails MT and MT2 | VREF = 0.6 V; PG and A bias the other blocks; R3's taps VRT (97.5 %) and VFT (96 %) set power-good's thresholds |
| reference start-up | CZ, MZD, MSP, MZU, MZ, MZR | pulls PG down while VRAW rises and while I1 is short; off once started |
| soft start | RSS (2 Mohm), CSS (2.0 pF) | VREF into the amplifier's input REFIN with a 4.0 us time constant |
| error amplifier | tail MT (gate PG, 6.7 nA), pmos pair MI1 (FB), MI2 (REFIN), nmos diodes MN1, MN2, 1:1 mirrors onto the pass gate G | a symmetrical OTA from VRAW whose output swings to VRAW; the pmos pair keeps the tail in saturation with inputs at 0.6 V |
| adaptive bias | MA, 0.3/10 um, gate G | a copy of the pass current fed into the tail |
| dynamic gate drive | MN2C, MP5, MP5O, MN1C, MDD, MDN | DR rises when the FB side carries 1.4 times the reference side (VOUT some 25 mV low) and MDN pulls G down; no current in MDN in regulation |
| over-voltage sink | MP3O, MN2O, MOD, MOV | OV rises when the reference side carries 1.4 times the FB side and MOV sinks from VOUT; off in regulation |
| pass device | MPASS, hv pmos 10/0.45 um | |
| divider | RF0A to RF0D (Rf0), RF1A to RF1D (Rf1), eight rppd units of 750 kohm | VOUT = (1 + Rf0/Rf1) VREF, eq. (5) of "Regulated Voltage Supply for Passive RFID Tag", section 5; 200 nA |
| feed-forward | CFF, 1.02 pF across Rf0 | |
| Miller capacitor | CC, 1.54 pF from VOUT to G | |
| start-up hold | MHU, MHD, MHOLD | holds G at VRAW until the reference conducts |
| power-good | comparator MC1 (FB) against PREF, MSWR and MSWF switching PREF between VRT and VFT; logic | PGOOD at VOUT level = comparator and REFOK |
| headroom detector | MH0, MH1 (gate VREF), MHD, MHM, MHR, MHX, MHS | a replica of the amplifier's tail headroom; HL high when VRAW is too low |
| reference-ready | MDC, CD (0.22 pF), MDR, MDT, MDTP, logic | REFOK at VRAW level, a delay after the reference conducts, reset while HL is high |

The capacitor values are the kit's cap_cmim model at 1.5 fF/um2 plus its edge term.

## Reference circuit

The reference is a current-mode reference after "Regulated Voltage Supply for Passive RFID Tag", section 6, in the form of eq. (7). Three equal hv pmos mirrors (MP1, MP2, MP3) share one gate line PG and feed three branches:

| branch | node | load |
|---|---|---|
| A | A | M7, one hv nmos unit of 4/10 um, diode-connected, and R2A to VSS |
| B | B | R1 in series with M6, eight units as one diode, and R2B to VSS |
| output | VREF | R3 to VSS |

A five-transistor amplifier (input pair MIA and MIB, pmos mirror load MPF and MPG, tail MT with a second leg MT2) drives PG so that A and B are equal. Both diodes then carry I1 with their sources at VSS, so R1 I1 = Vgs7 - Vgs6 = n VT ln k, which is eq. (8) with k = 8. R2A and R2B each carry I2 = VA / R2 = (Vgs6 + R1 I1) / R2, so every branch carries I1 + I2 and eq. (6) gives

VREF = R3 (I1 + I2) = (R3 / R2) [Vgs6 + (1 + R2 / R1) n VT ln k].

This is eq. (7) of the paper with eq. (8) substituted. Eq. (9) as printed has R2/R2 in place of R3/R2 and drops the R1 I1 term. `akis.theory` holds both printed forms and the derived one, and its tests check their difference at one point.

A self-biased MOS reference with a single mirror line and no amplifier was tried first in simulation. With one gate line every branch current is a fixed multiple of the degenerated device's current, so the output is PTAT however R2 is placed, and no zero-TC point exists. A second self-biased loop for I2 was tried too. At nA currents and with the R2 node's own capacitance it oscillated in simulation unless its loop gain was so low that the sensed current became a small difference of two others, and a hand estimate put the compensation it needed otherwise at 20 to 90 pF. The amplifier settles both, and its input pair sits at VA minus a subthreshold Vgs, so no branch stacks a pmos diode on an nmos diode.

Headroom at VRAW = 1.35 V, ss with typical resistors and -30 C, from a transient of the drawn reference alone: A = 0.635 V, PG = 0.431 V (the mirrors' Vsg is 0.92 V), the tail node is at 0.135 V, and the input device on PG has 0.30 V across it.

### Start-up

The reference has a state with no current, and a Banba-style core also has a near-equilibrium where both diodes are off: the mirrors then carry current into R2A and R2B alone, A equals B, and the amplifier sees no error. The first start-up (a pmos injecting into A until a copy of M7 conducted) released too early on slow ramps and never re-armed after a partial dip (cases V1 and V2 of the design review). In the first runs of the whole block it also left the reference at 0.26 V at sf_hot and ff_hot after a 1 us ramp to 1.5 V, and a second attempt that sensed M6 instead started at no corner at 3.3 V. The start-up as drawn now has three parts:

- The amplifier's tail has a second leg, MT2, a copy of the mirror current through MTP and MTD, so the amplifier stays biased whenever the mirrors conduct, even with A low.
- Z is a diode node (MZD), and MSP mirrors its current ten times onto PG. CZ (0.30 pF from VRAW) pushes current into Z while VRAW rises, so a ramp kicks PG down.
- MZU, a copy of the branch current I1 + I2, also feeds Z, and MZ (a copy of M6, so of I1) and MZR (on A) take it away. In the state with both diodes off MZU wins and the start-up keeps pulling PG down. Once the core runs, or while the mirrors are flooded after the kick, MZ and MZR hold Z at VSS. MZU's 3.3 nA then flows into MZ and MZR, which is the start-up's only static current.

In the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 9c22ca5 the stretch rows reference_slow_start (VREF 1 ms after a 1 ms ramp) and reference_restart (VREF 500 us after a 10 us dip to 0.7 V) are met at every corner, 0.569 to 0.631 V. The kick is too strong, though: it drives VREF close to VRAW for some tens of us, and the review of the regulator schematic (case W2 of the design review) found VREF at 3.09 V at tt, 3.3 V. VREF then settles within 1 % only 96 to 134 us after the ramp (stretch row reference_settle, same run). The kick's strength and the soft start belong to the next issue, with the start-up rows.

The benches therefore power the block up with a 1 us VRAW ramp and read VREF after the start-up, not from an operating point, which can land in the zero-current state.

## Sizing

`python3 -m akis.sizing` sizes the resistors from the device data and the targets VREF = 0.6 V at zero TC, I1 = 30 nA and k = 8. The device data (`akis/data/hv_nmos_unit.csv`, written by `python3 -m akis.devicedata`) is Vgs of the 4/10 um unit, diode-connected, from 1 to 500 nA at six temperatures from -30 to 50 C, at tt, ss and ff. R1 follows from the Vgs difference of one unit at I1 and of eight units at I1. R2/R1 is the value with the least box TC of the bracket Vgs6 + (1 + R2/R1) R1 I1 over the six temperatures, with the rppd temperature coefficient of the kit model applied to I1. R3 sets VREF.

| figure | value |
|---|---|
| k | 8 |
| n (from the data, tt, 27 C) | 1.537 |
| I1 | 30.0 nA |
| I2 | 58.9 nA |
| Vgs6 | 0.4557 V |
| R1 | 2.755 Mohm |
| R2A, R2B | 9.148 Mohm each |
| R3 | 6.753 Mohm |
| VREF from eq. (9) as derived | 0.6000 V |
| box TC of the data, -30 to 50 C | 7.9 ppm/C |

The schematic holds exactly these lengths, and a test fails if it and the sizing part.

### Eq. (9) against ngspice

`tests/test_sizing.py::test_eq9_against_ngspice` powers the netlist that xschem wrote up at tt, 2.0 V and 27 C and reads the nodes after 200 us. The same deck, run outside the test at commit c50355f, gave VREF = 0.59997 V against 0.60000 V from eq. (9), 0.005 % apart (the test allows 2 %). I1 from the voltage across R1 was 29.98 nA against 30.0 nA, and I2 from A over R2 was 58.90 nA against 58.85 nA. A and B differed by 0.24 mV.

## Current budget

`python3 -m akis.budget` counts every static branch from VRAW at zero load from the drawn sizes: each branch is a copy of the core branch current I1 + I2 (pmos mirrors on PG, against MP1) or of I1 (nmos mirrors on A, against M7), scaled by its W/L, with I1 and I2 from the sizing. Where a node is pulled both ways the weaker side sets the current. The divider draws VOUT / (Rf0 + Rf1).

| block | branch | current | note |
|---|---|---|---|
| reference | three core branches MP1 to MP3 | 266.6 nA | I1 + I2 each |
| reference | amplifier tail MT (gate A) and MT2 | 6.3 nA | MT2 copies MTP through MTD |
| reference | tail bias MTP | 3.3 nA |  |
| reference | start-up sense MZU | 3.3 nA | into MZ and MZR; MZD and MSP carry nothing |
| error amplifier | tail MT | 6.7 nA |  |
| error amplifier | MP3 and MPO branches | 6.7 nA | each half of the tail, at balance |
| error amplifier | droop comparator MP5 and DR | 3.3 nA | DR held low: the pull-up MP5O sets it |
| error amplifier | over-voltage comparator OV | 1.7 nA | OV held low: the pull-up MP3O sets it |
| divider | Rf0 + Rf1 | 200.0 nA | through the pass device |
| power-good | comparator tail MCT | 6.7 nA | MC3P is off while OKX is high |
| power-good | headroom MH0 and pull-up MHR | 10.0 nA | MHX is cut off by MHS while the headroom is good |
| power-good | delay threshold pull-up MDTP | 3.3 nA | MDC stops once CD is charged |
| start-up hold | HB: MHD against MHU | 3.7 nA | the weaker side |
| all | total at zero load | 522 nA | 48 % under the 1 uA limit |

The dc bench measured iq = 0.543 uA at tt, 1.5 V and 0.544 uA at 3.3 V in the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 94970d0, 4 % above the count; `tests/test_regulator.py` holds the two within 10 %. The plan's budget gave the amplifier 200 nA; the drawn amplifier takes 18 nA at zero load, which is what sets its slow large-signal behaviour (review case W4, and the start-up and load-step budgets below). The margin of 46 % under 1 uA leaves room to raise it.

## Loop design

The loop has two gain stages and a Miller capacitor. The OTA's transconductance gm1 drives the pass gate G; CC (1.54 pF) from VOUT to G splits the poles; the pass device gm_p drives VOUT, loaded by CL, the divider and the load; the divider returns FB = VOUT / 2, and CFF across Rf0 takes the tap's lag away. The loop bench breaks the loop at the amplifier's FB input, a gate.

Hand figures at tt and 27 C (n = 1.35 for the amplifier's pmos pair and 1.3 for the pass device, VT = 25.7 mV):

| figure | expression | value |
|---|---|---|
| gm1 | (I_T / 2) / (n VT), I_T = 6.7 nA | 97 nS |
| crossover | (1/2) gm1 / (2 pi CC) | 5.0 kHz |
| CFF zero | 1 / (2 pi Rf0 CFF), Rf0 = 3.0 Mohm | 52 kHz |
| CFF pole | 1 / (2 pi (Rf0 // Rf1) (CFF + C_FB)), C_FB about 0.1 pF | about 95 kHz |
| mirror poles | gm of MN1, MN2, MP3 at 3.35 nA over 0.25 to 0.4 pF of gates | 40 to 60 kHz at no load |
| output pole p2 | gm_p / (2 pi CL) | see below |
| right-half-plane zero | gm_p / (2 pi CC) | 620 kHz at no load, higher with load |

| load | gm_p | p2 at 10 pF | p2 at 50 pF |
|---|---|---|---|
| none (200 nA of divider) | 6.0 uS | 96 kHz | 19 kHz |
| 1 uA | 36 uS | 570 kHz | 114 kHz |
| 50 uA | about 0.6 mS | about 10 MHz | about 2 MHz |

Measured by `python3 benches/regulator.py loop --both` at tt, 27 C, on the netlist of commit 9c22ca5 (the same bench that signoff runs, with the single-injection margin and the crossover printed as well):

| VRAW | load | CL | crossover | phase margin | single voltage injection |
|---|---|---|---|---|---|
| 1.5 V | none | 10 pF | 5.73 kHz | 77.9 deg | 78.1 deg |
| 1.5 V | none | 50 pF | 5.44 kHz | 63.7 deg | 63.9 deg |
| 1.5 V | 1 uA | 10 pF | 6.41 kHz | 81.5 deg | 81.8 deg |
| 1.5 V | 1 uA | 50 pF | 6.39 kHz | 77.6 deg | 77.8 deg |
| 1.5 V | 50 uA | 10 pF | 39.5 kHz | 83.0 deg | 84.8 deg |
| 1.5 V | 50 uA | 50 pF | 39.4 kHz | 80.9 deg | 82.6 deg |
| 3.3 V | none | 10 pF | 5.83 kHz | 77.8 deg | 78.0 deg |
| 3.3 V | none | 50 pF | 5.52 kHz | 63.3 deg | 63.5 deg |
| 3.3 V | 1 uA | 10 pF | 6.44 kHz | 81.4 deg | 81.7 deg |
| 3.3 V | 1 uA | 50 pF | 6.41 kHz | 77.5 deg | 77.7 deg |
| 3.3 V | 50 uA | 10 pF | 40.7 kHz | 82.0 deg | 83.8 deg |
| 3.3 V | 50 uA | 50 pF | 40.7 kHz | 79.8 deg | 81.6 deg |

The crossover at no load is 5.4 to 5.8 kHz against 5.0 kHz by hand, 9 to 15 % apart. At no load and 50 pF, p2 (19 kHz) is 3.5 times the crossover and costs some 16 deg, and the mirror poles most of the rest, which leaves 63 deg; at 10 pF p2 moves to 96 kHz and the margin to 78 deg. That is case R5 of the design review: no load is the worst point, and it holds 45 deg with 16 deg to spare. With load, the adaptive bias raises the tail: the crossover at 50 uA (39.5 kHz) puts it near 50 nA, so MA adds about 1/1000 of the load current, while p2 rises some hundredfold, and the margin grows.

The second method: the bench's figure comes from Middlebrook's double injection (a series voltage and a shunt current injection, one AC run each, combined as T = (Tv Ti - 1) / (Tv + Ti + 2), in `akis.loopgain`). A single voltage injection at the same break, a gate, gives Tv alone. The two agree within 0.3 deg without load and within 1.8 deg at 50 uA, where the gate's capacitance starts to load the divider. `tests/test_regulator.py` checks the two within 3 deg at tt, 1.5 V, no load and 50 pF, and the crossover against the 5.0 kHz hand figure within 30 %. `tests/test_loopgain.py` checks the arithmetic on a loop of known gain worked by hand, once as numbers and once through ngspice with the bench's own probe elements.

Over all corners in the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 9c22ca5, phase_margin is 75.9 to 85.2 deg (least at ff_hot, 3.3 V, 1 uA, 50 pF) and phase_margin_no_load 60.7 to 78.8 deg (least at fs_cold, 3.3 V, 50 pF).

## Resistor area

R1, R2A, R2B and R3 come to 27.8 Mohm, more than the plan's 15 Mohm, because the CTAT current runs in both core branches and the 4/10 um unit's steep Vgs needs a larger R2/R1. At 0.5 um wide and the array pitch of 1.1 um:

| resistor | value | body length | squares | area |
|---|---|---|---|---|
| R1 | 2.755 Mohm | 5362 um | 10,596 | 5,898 um2 |
| R2A, R2B | 9.148 Mohm each | 17,803 um each | 35,184 each | 19,584 um2 each |
| R3 (R3A, R3B, R3C) | 6.753 Mohm | 13,141 um | 25,971 | 14,456 um2 |
| divider, eight units | 6.0 Mohm | 11,675 um | 23,073 | 12,842 um2 |
| soft start RSS | 2.0 Mohm | 3892 um | 7,692 | 4,281 um2 |
| all | | | | 76,643 um2 |

The capacitors take another 3,372 um2 of cap_cmim. This is well over the 50,000 um2 of the stretch area row. The reference's resistors scale as 1 / I1: at I1 = 45 nA they take about 40,000 um2 and the reference about 400 nA, which the budget's 46 % margin can carry. The choice is left for the layout issue, where the area row is measured.

## Process spread and mismatch

This is attempt 1 on the vout rows at ss_cold and ff_hot, made on the reference alone. VOUT will be 2 VREF through Rf0 = Rf1, so VREF may take +/-2.5 % of VOUT's +/-5 %, and the amplifier and divider share the rest.

VREF from the `tc` bench in the run of `signoff run signoff/tag_regulator.toml` on commit c50355f (each corner at its own VRAW, with its own resistor and capacitor corner):

| corner | -30 C | 27 C | 50 C | box TC |
|---|---|---|---|---|
| tt | 0.5994 V | 0.6000 V | 0.5997 V | 11.2 ppm/C |
| ss_cold | 0.6300 V (+5.0 %) | 0.6294 V | 0.6289 V | 21.8 ppm/C |
| ff_hot | 0.5677 V (-5.4 %) | 0.5690 V | 0.5690 V | 28.5 ppm/C |
| sf_hot | 0.6173 V (+2.9 %) | 0.6178 V | 0.6176 V | 10.6 ppm/C |
| fs_cold | 0.5807 V (-3.2 %) | 0.5811 V | 0.5809 V | 10.1 ppm/C |

The design review's estimate (R2) was +5.7 % and -5.9 %. The figures here are a little smaller because the res corners move R1, R2 and R3 together and VREF depends only on their ratios. VOUT would be 1.260 V at ss_cold and 1.135 V at ff_hot before the amplifier's and divider's own errors, so both vout rows miss by the process spread of Vgs alone, as the review found. The reference_tc stretch row is met at every corner (at most 28.5 ppm/C against 50).

In 40 fixed-seed mismatch samples at tt (the `ref` bench, same run), VREF had a mean of 0.6028 V and a standard deviation of 9.8 mV (1.63 %). It ran from 0.5856 to 0.6263 V, and 4 samples fell outside 0.585 to 0.615 V. The main terms are the amplifier's offset and the M6/M7 pair, multiplied by (R3/R2)(1 + R2/R1) = 3.2, and the ratio of MP3 to MP1 and MP2, which enters VREF directly. A trial with the mirrors and the amplifier's load four times larger in area and its input pair twice as large stayed in its zero-current state at every corner and in every sample. The review of the reference traced it to the start-up releasing before the amplifier took over (case V1). The trial was reverted, so the sizes above are the ones measured.

VREF at VRAW = 1.35 V moved at most 0.24 % from its value at 2.0 V (ss_cold), against the 1 % of the reference_low_rail row, on the schematic.

### Attempt 2: the whole regulator

Attempt 2 on the vout rows is the whole regulator on its schematic. What changed from attempt 1: the amplifier, pass device, divider and the other parts were drawn around the reference, and the reference's start-up and amplifier tail changed as described above; the reference's sizes did not. In the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 9c22ca5 the dc bench gives VOUT over VRAW of 1.5, 3.0 and 3.3 V, -30, 27 and 50 C and no load or 50 uA:

| corner | VOUT, least | VOUT, most | points outside 1.14 to 1.26 V |
|---|---|---|---|
| tt | 1.1992 V | 1.2007 V | 0 of 18 |
| ss_cold | 1.2585 V | 1.2613 V (-30 C, 1.5 V, no load) | 11 of 18 |
| ff_hot | 1.1357 V (-30 C, 3.3 V, 50 uA) | 1.1387 V | 18 of 18 |
| sf_hot | 1.2349 V | 1.2364 V | 0 of 18 |
| fs_cold | 1.1616 V | 1.1631 V | 0 of 18 |

At -30 C, VOUT is within 0.5 mV of twice VREF from the `tc` bench of the same run at both corners (1.26135 V against 2 x 0.63079 V at ss_cold, 1.13574 V against 2 x 0.56808 V at ff_hot), so the amplifier's offset, the divider and the load add almost nothing there: the misses are the reference's process spread, as the design review's case R2 and attempt 1 found. Load regulation from no load to 50 uA is at most 0.63 mV at any corner, VRAW and temperature, and line regulation (the line bench, VRAW 1.5 to 3.0 V, settled at both ends) is at most 0.13 mV/V. The row vout stays unmet at ss_cold and ff_hot; the third attempt comes after extraction, and the remedy is the trimmed reference of a later release.

In the 40 mismatch samples at tt (row vout_mismatch, same run), VOUT had a mean of 1.2018 V and a standard deviation of 19.5 mV (1.6 %), from 1.1630 to 1.2455 V, and all 160 points (two VRAW by two loads) are inside the band. The reviewer of the regulator schematic split the spread by block at tt: the reference's amplifier gives 13.7 mV, the mirrors MP1 to MP3 11.8 mV, M6 and M7 7.5 mV and the error amplifier 5.8 mV of VOUT's sigma (case W9). With mismatch at the other corners, which no locked row samples, the reviewer found 6 of 40 samples above 1.26 V at sf_hot, 1.5 V and 3 of 40 below 1.14 V at fs_cold, 3.3 V, 50 uA.

## Transient rows

The startup, brownout and load benches are transients of the whole block (`benches/regulator.py`, gear integration). The start-up and brownout benches load VOUT with the logic it feeds: a current that rises with VOUT up to 1 V and is the row's full current above, so that a load does not pull an unpowered VOUT below VSS. The psrr and ripple benches take the small-signal gain from VRAW to VOUT about the block's operating point; the ripple row's 100 mV peak-to-peak at 920 MHz is small against VRAW, so the gain gives the ripple. A figure that cannot be taken (PGOOD or REFOK never rising, VOUT still moving at the end) voids the run.

### Start-up budget at ss_cold, no load, 50 pF

A transient of the netlist of commit 94970d0 at ss_cold, 1.5 V, no load and 50 pF (trapezoidal integration, outside CI) shows the phases:

| phase | time | what sets it |
|---|---|---|
| VRAW ramp | 0 to 1 us | the row; VOUT follows to 0.69 V because the pass gate lags the ramp (review case W3) |
| reference kick | 1 to 2 us | MSP pulls PG down; VREF peaks at 1.24 V |
| hold released | about 4 us | HB follows the mirror current, long before VREF has settled |
| VREF back within 2 % | about 100 us | the reference's amplifier: its tail of 6 nA drives PG, some 1 pF of mirror gates (reference_settle: 96 to 134 us in the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 94970d0) |
| pass gate down to its working point | 5 to 60 us | G falls 0.73 V at about 13 mV/us: the amplifier's and droop drive's some 20 nA into CC (1.54 pF) |
| VOUT rise | 40 to 80 us | the pass current at that gate, about 1 uA into 50 pF |
| overshoot to 1.39 V and decay | 80 to 150 us | REFIN still carries VREF's excess, and the over-voltage sink takes about 2.5 mV/us off 50 pF |
| settled within 2 % | about 150 us | the startup bench gives 151.6 us at this point |

For 50 us the budget would need VREF within 2 % by about 20 us, five times faster than the reference's amplifier allows with its 6 nA tail, and a gate drive of some 150 nA so that G reaches its working point in 7 us. Both are large against the 18 nA the amplifier draws, and a droop drive of thirty times its comparator current made the loop ring (Open points). So the startup_settle row is out of reach on this design: 92 to 202 us in the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 94970d0, worst at ss_cold, 3.3 V, no load, 50 pF.

The issue asked to check the start-up settle time against the soft-start time constant within 30 %. The soft start (RSS CSS = 4.0 us) would settle in ln(50) x 4.0 us = 15.6 us, but it does not set the start-up here: the reference's settling and the gate's slew do. `tests/test_transient.py` keeps the check as a listed miss (it fails and does not fail CI).

### Load-step budget at 10 pF

The loop's crossover is 5.7 kHz without load and 40 kHz at 50 uA, so the amplifier does not answer within the 1 us edge: a linear estimate from the crossover, dI / (2 pi f_c CL) = 50 uA / (2 pi x 40 kHz x 10 pF), gives 20 V, which only says that the loop plays no part. The pass gate then moves only through CC, one for one with VOUT, and VOUT falls until the pass device carries the load: the droop is the gate swing that the pass device needs for 0.2 to 50.2 uA. A DC sweep of the pass device alone (tt, 27 C, VRAW 1.5 V, VOUT 1.2 V) gives 0.471 V, and the load bench at the same point gives 0.458 V, 3 % apart (`tests/test_transient.py`, within 30 %). That is the hand check of the load bench, and the same figure as case R1 of the design review.

For 30 mV, the gate must move 0.44 V within the edge by a drive of its own: 1.54 pF x 0.44 V in about 0.5 us is 1.4 uA, switched on by a droop of under 30 mV. A detector biased in subthreshold answers 30 mV with a current change of exp(30 mV / n VT), about 2.3 times, so a 1.4 uA drive needs some 0.6 uA of bias, more than the block's budget leaves. Over all points, load_step is 406 to 474 mV in the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 94970d0, worst at sf_hot, 1.5 V, 10 pF. The row is out of reach on this design.

### Attempts on the transient rows

Two attempts on the transient rows were made and measured on the schematic; both were taken back out, so the circuit is the one of commit 8b1ec0f.

The first, outside CI and in several variants, released the pass-gate hold with REFOK, after a REFOK delay long enough for VREF to settle (some 40 to 130 us), made the over-voltage sink ten times stronger with a pull-up of the pass gate from the same comparator, and tried the droop drive at three and at thirty times its comparator current. A soft start from 0 V, holding REFIN at VSS through the soft start's resistor, loaded VREF down to 0.14 V and moved PGOOD's thresholds with it, and was dropped first. The last variant gave, at six corner points at 1.5 and 3.3 V with no load and 50 pF or 50 uA and 10 pF, start-up peaks of 1.25 to 1.45 V (against up to 2.58 V now), refok_vref of 0.7 to 79 %, and settling of 146 to 260 us, with several runs still moving 400 us after the ramp. The dc and loop benches then lost their figures at some points, because VOUT had not settled when they read it.

The second, at commit 1ba5039 and run in CI, kept only power-good changes: an upper comparator (VOUT over 1.26 V, from a new tap of R3 and the divider's tap F5), a blanking delay after REFOK, and capacitors from VRAW that held REFOK and PGOOD low while VRAW rose. In the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 1ba5039, pgood_start missed only at ff_hot (1.1332 V, VREF's own error), against 0.500 V now, but pgood_start_high still reached 1.600 V and pgood_brownout 0.765 V. A review of the change (design review, cases X1 to X7) found that it made pgood_brownout fail at ss_cold, where it had passed (1.104 against 1.162 V), raised PGOOD 45 to 100 us later, and let PGOOD pulse during the start-up overshoot and the brownout's return, which would give the OTP read extra rising edges. Since the rows it aimed at still missed, it was taken out again.

## Measured rows

Worst figure of each row measured on the schematic, from the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 94970d0. The layout is not drawn, so every binding row also stands in `signoff/pending` for its extracted run.

| row | worst figure | where | limit | on the schematic |
|---|---|---|---|---|
| vout | 1.1357 V; 1.2613 V | ff_hot, -30 C, 3.3 V, 50 uA; ss_cold, -30 C, 1.5 V, no load | 1.14 to 1.26 V | missed at ss_cold and ff_hot (attempt 2) |
| vout_mismatch | 1.1629 V; 1.2455 V | tt, 3.3 V, 50 uA, sample 19; tt, 1.5 V, 50 uA, sample 16 | 1.14 to 1.26 V | met |
| iq | 0.544 uA | tt, 3.3 V | at most 1.0 uA | met |
| line_regulation | 0.13 mV/V | ss_cold, 50 uA | at most 10 mV/V | met |
| phase_margin | 75.9 deg | ff_hot, 3.3 V, 1 uA, 50 pF | at least 45 deg | met |
| phase_margin_no_load | 60.7 deg | fs_cold, 3.3 V, 50 pF | at least 45 deg | met |
| load_step | 474 mV | sf_hot, 1.5 V, 10 pF | at most 30 mV | missed at every point |
| startup_settle | 202 us | ss_cold, 3.3 V, no load, 50 pF | at most 50 us | missed at every point |
| startup_peak | 2.58 V | fs_cold, 3.3 V, 50 uA, 50 pF | at most 1.32 V | missed at 36 of 40 points |
| pgood_start | 0.500 V | ff_hot, 3.3 V, no load, 50 pF | at least 1.14 V | missed at 26 of 40 points |
| pgood_start_high | 2.58 V | fs_cold, 3.3 V, 50 uA, 50 pF | at most 1.26 V | missed at every point |
| pgood_brownout | 0.765 V | ff_hot, 50 uA | at least 1.14 V | missed at 9 of 10 points |
| pgood_brownout_high | 1.90 V | sf_hot, 50 uA | at most 1.26 V | missed at every point |
| refok_vref | 265 % | ff_hot, 3.3 V | at most 2 % | missed at every point |
| reference_low_rail | 0.021 % | sf_hot | at most 1 % | met |
| reference_tc (stretch) | 26.9 ppm/C | ff_hot | at most 50 ppm/C | met |
| psrr_1mhz (stretch) | 0.13 dB | fs_cold | at least 20 dB | missed at every corner |
| ripple_920mhz (stretch) | 0.53 mV | ss_cold | at most 2 mV | met |
| reference_current (stretch) | 0.299 uA | ff_hot | at most 0.33 uA | met |
| vref_mismatch (stretch) | 0.5824 V; 0.6242 V | tt, samples 1 and 16 | 0.585 to 0.615 V | missed, 4 of 40 outside |
| vref_cold, vref_room, vref_hot (stretch) | 0.5681 V; 0.6308 V | ff_hot; ss_cold, both at -30 C | 0.585 to 0.615 V | missed at ss_cold and ff_hot |
| reference_settle (stretch) | 134 us | fs_cold | at most 40 us | missed at every corner |
| reference_slow_start (stretch) | 0.5693 V | ff_hot | 0.5 to 0.7 V | met |
| reference_restart (stretch) | 0.5693 V | ff_hot | 0.5 to 0.7 V | met |

The supply rejection at 1 MHz is near 0 dB because the pass gate does not follow VRAW above the loop's crossover (review case W4). The DC and loop figures equal those of the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 9c22ca5 within 0.1 mV and 0.01 deg, though every transient now runs with gear integration.

## Open points for the next parts

The review of the regulator schematic (design review, cases W1 to W10) and the transient benches agree on where the design falls short. What this issue changed and measured is above; what stays open:

- The reference settles only 120 to 133 us after its kick (W2, V4): its amplifier's 6 nA tail drives some 1 pF on PG. A faster reference is the first condition for startup_settle and refok_vref.
- The amplifier's 18 nA cannot move the pass gate with VRAW (W4) or within a load edge (W5, the load-step budget). The pass gate's own tracking of VRAW (a capacitor from G to VRAW of 1 pF, tried outside CI, left the loop without a regulating operating point at tt and fs_cold) and a drive of its own for the load step remain to be designed.
- PGOOD glitches high while VRAW rises (W8), has no upper threshold (W6), and its comparators, at a few nA, answer in microseconds, too late for the 1 us dip of the brownout rows. The window and blanking tried in the second attempt showed that an upper threshold needs hysteresis and a comparator faster than the path that raises PGOOD (cases X1 to X7).
- The pass-gate hold does not hold during a fast ramp (W3).
- The headroom detector's hysteresis is 72 to 87 mV, short of the some 120 mV the architecture asks for (W1).
- Stronger droop and over-voltage drives (up to some hundred times their comparator currents) made the loop ring in a limit cycle of about 50 us, so they are drawn at three times (droop) and thirty times (sink).
- The crossings outside CI have not been run.
