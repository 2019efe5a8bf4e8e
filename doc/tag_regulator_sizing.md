# Tag regulator sizing

The tag regulator is being drawn part by part on its schematic before any layout. This note covers the first part, the reference that sets VREF = 0.6 V and so every VOUT row. The amplifier, pass device, divider, power-good and reference-ready parts follow, and their loop and transient design will be added here.

## Reference circuit

The reference is a current-mode reference after "Regulated Voltage Supply for Passive RFID Tag", section 6, in the form of eq. (7). Three equal hv pmos mirrors (MP1, MP2, MP3) share one gate line PG and feed three branches:

| branch | node | load |
|---|---|---|
| A | A | M7, one hv nmos unit of 4/10 um, diode-connected, and R2A to VSS |
| B | B | R1 in series with M6, eight units as one diode, and R2B to VSS |
| output | VREF | R3 to VSS |

A five-transistor amplifier (input pair MIA and MIB, pmos mirror load MPF and MPG, tail MT) drives PG so that A and B are equal. Both diodes then carry I1 with their sources at VSS, so R1 I1 = Vgs7 - Vgs6 = n VT ln k, which is eq. (8) with k = 8. R2A and R2B each carry I2 = VA / R2 = (Vgs6 + R1 I1) / R2, so every branch carries I1 + I2 and eq. (6) gives

VREF = R3 (I1 + I2) = (R3 / R2) [Vgs6 + (1 + R2 / R1) n VT ln k].

This is eq. (7) of the paper with eq. (8) substituted. Eq. (9) as printed has R2/R2 in place of R3/R2 and drops the R1 I1 term. `akis.theory` holds both printed forms and the derived one, and its tests check their difference at one point.

A self-biased MOS reference with a single mirror line and no amplifier was tried first in simulation. With one gate line every branch current is a fixed multiple of the degenerated device's current, so the output is PTAT however R2 is placed, and no zero-TC point exists. A second self-biased loop for I2 was tried too. At nA currents and with the R2 node's own capacitance it oscillated in simulation unless its loop gain was so low that the sensed current became a small difference of two others, and a hand estimate put the compensation it needed otherwise at 20 to 90 pF. The amplifier settles both, and its input pair sits at VA minus a subthreshold Vgs, so no branch stacks a pmos diode on an nmos diode.

Headroom at VRAW = 1.35 V, ss with typical resistors and -30 C, from a transient of the drawn reference alone: A = 0.635 V, PG = 0.431 V (the mirrors' Vsg is 0.92 V), the tail node is at 0.135 V, and the input device on PG has 0.30 V across it.

### Start-up

The reference has a state with no current, and a Banba-style core also has a near-equilibrium at a few nA where both diodes are off and A equals B through R2 alone. MS, a weak pmos, injects current into A until M7 conducts and the amplifier's tail (biased from A) wakes. Z, the gate of MS, is held low by a 25 um2 cap_cmim and a leakage pull-down. MZ, a 0.3/40 um nmos on A, draws a small current through the pmos diode MPZ, and MPZ2 mirrors it twenty times into Z, which turns MS off once A is up. Once started the sense branch draws 0.27 nA at tt, 2.0 V and 27 C and 0.37 nA at ff_hot, from an operating point of a copy of the netlist with ammeters in the branch (the review of the reference, case V7). That is inside the budget's 5 nA but it is not leakage alone, so the start-up misses that aim of its design.

The review of the reference also found that the start-up releases too early on slow VRAW ramps and never re-arms after a partial dip (cases V1 and V2 in the design review). The stretch rows reference_slow_start and reference_restart keep both cases in every run. In the run of `signoff run signoff/tag_regulator.toml` on commit d430d9e the reference was stuck at 0.262 V at sf_hot 1 ms after a 1 ms ramp, and at 0.220 V (tt), 0.013 V (ss_cold) and 0.034 V (sf_hot) 500 us after a 10 us dip to 0.7 V.

The benches therefore power the reference up with a 1 us VRAW ramp and read VREF 180 to 200 us later, not from an operating point, which can land in the zero-current state.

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

The budget is recounted for this topology. The reference line is the `ref` bench's figure at tt from the run of `signoff run signoff/tag_regulator.toml` on commit c50355f. The other lines are the plan's until their parts are drawn.

| branch | current | note |
|---|---|---|
| reference | 272 nA | three branches of I1 + I2 = 89 nA, the amplifier tail (1.8 nA at tt, from the ammeter copy of case V7) and the start-up's sense branch |
| error amplifier at zero load | 200 nA | plan |
| feedback divider | 200 nA | plan, 6 Mohm |
| power-good and detectors | 60 nA | plan |
| start-up branch after start | 0.27 nA | counted in the reference |
| total | 732 nA | 27 % under 1 uA |

Over the five corners the reference drew 0.261 to 0.286 uA in the same run.

## Resistor area

R1, R2A, R2B and R3 come to 27.8 Mohm, more than the plan's 15 Mohm, because the CTAT current runs in both core branches and the 4/10 um unit's steep Vgs needs a larger R2/R1. At 0.5 um wide and the array pitch of 1.1 um:

| resistor | value | body length | squares | area |
|---|---|---|---|---|
| R1 | 2.755 Mohm | 5362 um | 10,596 | 5,898 um2 |
| R2A, R2B | 9.148 Mohm each | 17,803 um each | 35,184 each | 19,584 um2 each |
| R3 | 6.753 Mohm | 13,142 um | 25,971 | 14,456 um2 |
| all four | | | | 59,520 um2 |

This alone is over the 50,000 um2 of the stretch area row, before the divider (about 12,800 um2 for 6 Mohm). The area scales as 1 / I1: at I1 = 45 nA the four resistors take about 40,000 um2 and the reference about 400 nA, which the budget can still carry. The choice is left for the layout issue, where the area row is measured.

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

## Open points for the next parts

- VREF settles to within 1 % only 79 to 111 us after the ramp (the `ref` bench, same run). VOUT must settle within 50 us, so the start-up has to bring PG near its final value instead of leaving the slow amplifier to slew it. The stretch row reference_settle keeps the figure.
- VREF runs toward VRAW at start-up (1.90 V peak at tt after a 1 us ramp) and after any fast rise of VRAW (1.30 V at tt for a 1.5 to 3.0 V step in 1 us), because the amplifier's 1.8 nA tail cannot slew PG (review case V3). VREF also feeds the limiter's comparator.
- The start-up must release only on the core's real current and re-arm when it collapses (review cases V1 and V2).
- The mismatch sigma of 1.6 % leaves no room for the amplifier and divider inside +/-5 % of VOUT.
- The crossings outside CI have not been run for the reference.
