# Tag regulator sizing

The tag regulator is drawn whole on its schematic, before any layout. This note gives the reference that sets VREF = 0.6 V, the current budget, the loop design with the class-AB current buffer that drives the pass gate, the process spread, the start-up and load-step budgets, and the worst figure of each row measured so far. With the start-up sequence the start-up peak and REFOK's timing are met; startup_settle misses after attempt 3, as does the load step, and the power-good rows miss; the layout follows.

The circuit is written as SPICE subcircuits in `xschem/source/` (reference, tag_amp, tag_buffer, tag_pgood, tag_regulator). `python3 -m akis.schematic xschem` draws each as an xschem schematic, and each block that another uses as a symbol; the build netlists the schematics with xschem, and a test checks that netlist against the sources device by device.

## Block

| part | devices | what it does |
|---|---|---|
| reference | MP1 to MP3, M6, M7, R1, R2A, R2B, R3 (tapped), R3X1, R3X2, amplifier MIA, MIB, MPF, MPG, tails MT and MT2 | VREF = 0.6 V; PG and A bias the other blocks; R3's taps VRT (97.5 %) and VFT (96 %) and the taps VH1 (103.33 %) and VH2 (104.17 %) above VREF set power-good's thresholds |
| reference start-up | CZ, MZD, MSP, MZU, MZ, MZR | pulls PG down while VRAW rises and while I1 is short; off once started |
| soft start | follower MF1, MF2, MFN1, MFN2 with its tail MFT (a copy of PG, 31 nA by W/L), switched at its source by MFE and held off by MFK; RSS (2.0 Mohm), CSS (18 x 18 um, 0.49 pF by area); MRS | after release the follower slews RX, and through RSS REFIN, from VSS up to VREF at some 60 mV/us; once RUN rises MRS ties RX to VREF and the follower is off |
| error amplifier | tail MT (gate PG, 40 nA), pmos pair MI1 (FB), MI2 (REFIN), nmos diodes MN1, MN2, 1:1 mirrors onto the pass gate G | a symmetrical OTA from VRAW that sets G's DC level; the pmos pair keeps the tail in saturation with inputs at 0.6 V. No adaptive bias: its gate was 11 of G's 45 fF |
| over-voltage sink | MP3O, MN2O, MOD, MOV | OV rises when the reference side carries twice the FB side (VOUT some 50 mV high) and MOV sinks from VOUT; off in regulation |
| current buffer | CCN, CCP (0.50 pF each), common-gate MCN (nmos) and MCP (pmos), sink MNS, source MPS | couples VOUT's changes into G through the common-gate devices' sources SN and SP; some 300 nA through the stack |
| buffer bias | MPB, MCNR, MND (nmos line VBN); MNBA to MNBD with MNB2C, MCPR, MPDA to MPDD (pmos line VBP) | one mirror for both sides: 26 units of MND in MNS, 30 units of MPD in MPS |
| trim | MTL, MTR, MTD, CTR (6.35 pF), MPT, MQ1, MQ2, MPX, MPY, switches MSQ1 and MSQ2 on TRN | MTR (some 40 nA, at most some 100 nA through MTL) gives the nmos side the rest of the pmos side's current; TR integrates the OTA's imbalance while TRN is high (trim hold, power-good) |
| pass device | MPASS, hv pmos 10/0.45 um, and RPS (rppd, 1.0 kohm) in its source | |
| output capacitor C_D | CDN1 to CDN6 (hv nmos gates, 450/10 um each) under CDM1 to CDM6 (cap_cmim, 70 x 70 um each) | 158 pF on VOUT: 6 x (18.9 pF of gate, from an AC run at tt, 1.2 V, plus 7.36 pF of MIM) |
| divider | RF0A to RF0D (Rf0), RF1A to RF1D (Rf1), eight rppd units of 825 kohm | VOUT = (1 + Rf0/Rf1) VREF, eq. (5) of "Regulated Voltage Supply for Passive RFID Tag", section 5; 182 nA (200 nA with 750 kohm units up to commit 27c76a4, review case Q6) |
| feed-forward | CFF, 24.8 x 24.8 um (some 0.93 pF by area) across Rf0 | a tenth less area than with the 6 Mohm divider, so Rf0 CFF is unchanged |
| start-up holds | latch MLN1, MLP1, MLN2, MLP2 with CHA (VRAW to HOLD) and CHB (HOLDB to VSS); MREL; MHOLD; MRH | the latch powers up holding: MHOLD holds G at VRAW and MRH holds REFIN at VSS while VRAW rises; REFOK releases it through MREL; a power-on ramp or a dip that takes the reference's current sets it again (section The return from a dip) |
| latch set after a dip | MLD (0.3/20 um, a copy of PG) into LD, MAD (4/10 um, gate A), MKL (2/0.5 um, LD to HOLDB); MKS (8/0.5 um, Z to HOLDB) in the reference; MDLL and MDLZ (2/0.5 um, on LD and Z, DL to VSS) in tag_pgood | LD rises and MKL sets the latch when the core's current leaves M7; MKS sets it when the kick fires on VRAW's return; both restart REFOK's delay |
| trim timer | MFC (a copy of PG, 6.7 nA) into CTD (16 x 16 um, 0.38 pF by area), reset by MFR while held; MTN1 against MTP1, MTN2, MTP2, CTDB, CRUN | RUN rises some 30 us after release: the trim's copies are switched in (MSQ1, MSQ2, through TRN), and PGOOD's timer may start |
| start-up boost | MTB (a copy of PG, 115 nA by W/L), switched at its drain by MTBS (tag_amp) | adds to the OTA's tail from REFOK until the first threshold of PGOOD's timer, 11 to 25 us before PGOOD, and fades over some 10 us as BSTB rises from MBT (a copy of PG) into CBST (cases U3, Q3, R2-4, R3-1) |
| buffer start-up | MPP with MPPS, MRD with MRDS (the trim's preset); MPBB, MCNB, MNDB, MNPB, MNPA, MNPC, MCPB, MPDE, MPDF with their transmission gates (fast bias) | while held, TR is preset to the nominal trim and the bias lines VBN and VBP slew at eight times their current |
| power-good | lower comparator MC1 (FB) against PREF (MSWR and MSWF switch VRT and VFT), upper comparator MU2 (FB) against PHREF (MSWH and MSWL switch VH2 and VH1); pairs 6/4 um, second stages 0.5/0.5 um; W logic | W is low only while both comparators, REFOK and RUN are high; PGOOD at VOUT level = PGEN and not W |
| PGOOD's timer | MGC (a copy of PG, 0.3/5 um, some 27 nA) into CGD (26 x 26 um), reset by MGR while W is high; MGN1 against MGP1 (GDB, first threshold), MGN4 over the diode MGN5 against MGP4 (GDB2, second threshold), keeper MGK, CGDB, CGDB2 | GDB falls some 20 us after W falls and ends the boost; PGEN rises some 45 us after W falls; the keeper takes GD to VRAW then |
| trim hold | latch SEEN (MSS, MSR, MSI1N, MSI1P, MSI2N, MSI2P), gates on SEEN, W and RUN | TRN = RUN and not (SEEN and W): once PGOOD has been high the trim holds while VOUT is out of the window (case Q1) |
| headroom detector | MH0, MH1 (gate VREF), MHD, MHM, MHR, MHX (0.3/40 um), MHS | a replica of the amplifier's tail headroom; HL high when VRAW is too low; MHX adds a quarter of MHM's current while HL is high (an eighth up to commit 27c76a4, case Q5) |
| reference-ready | MDC, CD (30 x 30 um, 1.35 pF by area), MDR, MDT, MDTP, keeper MDK1 and MDK2, CDT, logic with MA5N and MA5P on DL | REFOK at VRAW level, some 80 to 125 us after the ramp, reset while HL is high; CDT and CHL start DT and HL at VRAW, and DL, which starts at VSS on CD, holds REFOK low until the delay is over without any bias current; the keeper takes DL to VRAW once DT falls (Late kicks) |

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

The start-up work (Attempt 3 on the start-up rows, below) kept this kick and drew the sequence around it. A study outside CI, on a copy of the reference of commit ded983c, limited the kick with a resistor in series with MSP, switched a diode across PG in while VRAW rose, added 1.35 pF (by area) from VRAW to PG and made MZ and MZR stronger. VREF then settled in 57 to 157 us with flood peaks of 0.7 to 1.9 V, and the reference's loop had 86 deg of margin at 11 kHz, but the copy did not start after a 1 ms ramp at ss_cold and sf_hot, 1.5 V, nor after the 0.7 V dip at ss_cold, 1.5 V, so it was not drawn. The state with every branch off can be left only by a device that conducts with no current in the core: a pull-up with its gate at VSS drew 35 to 300 nA over the corners in that study, against some 87 nA of room under the 950 nA of the budget. So the start-up re-arms from the near-equilibrium with both diodes off (MZU against MZ and MZR) whenever it is reached, and from the state with no current at all only while VRAW rises (CZ). The startup and ref benches run at maximum time steps of 0.5 and 0.1 us, and a run whose VREF ends under 0.3 V voids its bench.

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

`python3 -m akis.budget` counts every static branch from VRAW at zero load from the drawn sizes: each branch is a copy of the core branch current I1 + I2 (pmos mirrors on PG, against MP1) or of I1 (nmos mirrors on A, against M7), scaled by its W/L, with I1 and I2 from the sizing. The divider draws VOUT / (Rf0 + Rf1). The hold latch's loss-of-current sense MLD (section The return from a dip) draws its copy into MAD all the time and has a row. The start-up's other parts draw no static current once the soft start is over, so none of them has a row: the latch and its inverters are CMOS, the timer's and the delay's copies stop once their capacitors are charged, the follower, the boost, the trim's preset and the fast bias are switched out, and MHOLD and MRH are off. The old hold's row (HB, 3.7 nA) is gone with it. The current buffer's stack carries the pmos line (MNB2's copy of MPB's current) times its mirror; the trim's own current is part of the stack.

| block | branch | current | note |
|---|---|---|---|
| reference | three core branches MP1 to MP3 | 266.6 nA | I1 + I2 each |
| reference | amplifier tail MT (gate A) and MT2 | 6.3 nA | MT2 copies MTP through MTD |
| reference | tail bias MTP | 3.3 nA |  |
| reference | start-up sense MZU | 3.3 nA | into MZ and MZR; MZD and MSP carry nothing |
| error amplifier | tail MT | 40.0 nA |  |
| error amplifier | MP3 and MPO branches | 40.0 nA | each half of the tail, at balance |
| error amplifier | over-voltage comparator OV | 5.0 nA | OV held low: the pull-up MP3O sets it |
| current buffer | bias lines MPB and MNB2 | 16.0 nA | one mirror for both sides; MNB2 is two by two units |
| current buffer | stack MPS, MCP, MCN, MNS with MTR | 239.9 nA | the pmos line times its mirror |
| current buffer | trim copies MQ1, MQ2, MPY and feed MPT | 22.9 nA | three eighths of the OTA's halves |
| divider | Rf0 + Rf1 | 181.8 nA | through the pass device |
| power-good | comparator tail MCT | 6.7 nA | MC3P is off while OKX is high |
| power-good | upper comparator tail MUT | 6.7 nA | MU3P is off while OKHX is high, in band |
| power-good | headroom MH0 and pull-up MHR | 10.0 nA | MHX is cut off by MHS while the headroom is good |
| power-good | delay threshold pull-up MDTP | 3.3 nA | MDC stops once CD is charged |
| start-up | loss-of-current sense MLD | 6.7 nA | into MAD (gate A), which holds LD near VSS |
| all | total at zero load | 858 nA | 14 % under the 1 uA limit |

The dc bench measured iq = 0.9415 uA at tt, 1.5 V and 0.9471 uA at 3.3 V in the run of `signoff run signoff/tag_regulator.toml` in `.ci/run` on a clean clone of commit 37be91f, 8 to 9 % above the count, and under the 950 nA of the architecture's target; `tests/test_regulator.py` holds the two within 10 %. The count runs low mostly on the copies of PG: MPB carries 10.2 nA in a transient against its 8.0 nA by W/L, so the stack carries some 306 nA against 240 nA counted. With power-good's upper comparator (commit f5322b6) the dc bench measured 0.948 uA at 1.5 V and 0.954 uA at 3.3 V, 9 % over the count of 870 nA and, at 3.3 V, over the 950 nA target (review case Q6). The divider of 6.6 Mohm (commit a574b54) takes 18 nA less: the dc bench then measured 0.930 uA at 1.5 V and 0.935 uA at 3.3 V in `signoff run signoff/tag_regulator.toml` on the tree of commit a574b54 (outside CI), 10 % over the count of 852 nA and 15 nA under the target. The load step paid 0.2 to 0.5 mV for it (review case R2-6). The later power-good parts (the timer's second threshold and the trim hold) draw nothing in regulation; CI's figure is in Measured rows.

## Loop design

The Miller capacitor is gone. The OTA's output current and the current buffer's both land on the pass gate G, whose own capacitance C_G is small (28.3 fF at no load and 33.8 fF at 50 uA, from an AC current into G at tt, 1.5 V, by a run outside CI). Two paths close the loop through G:

- the OTA's, gm1 times FB = VOUT / 2 into G, which integrates on C_G; it sets G's DC level, and together with the output node it makes a double integrator at low frequency;
- the buffer's: VOUT's changes couple through CCN and CCP (Cc = 0.50 pF each) into the sources of the common-gate devices MCN and MCP, whose drains carry the current 2 Cc dVOUT/dt into G, so G moves A = 2 Cc / C_G times VOUT's change. This path's zero at gm1 / (4 Cc) against the OTA's turns the double integrator back to a single one.

The trim adds a third, slow path: TR integrates the OTA's DC imbalance on CTR, and MTR turns it into stack current. It carries some 25 times the OTA's DC share (1 + 3/8 of MTR's 40 nA over MTD's 0.63 nA, at tt), with its pole at some 450 Hz and its zero near 11 kHz, above which CTR holds TR.

Hand figures at tt and 27 C (n = 1.35 for the pmos pair and the common-gate devices, VT = 25.7 mV):

| figure | expression | value |
|---|---|---|
| gm1 | (I_T / 2) / (n VT), I_T = 40 nA | 0.58 uS |
| OTA path's zero against the buffer's | gm1 / (8 pi Cc) | 46 kHz |
| buffer gain A | 2 Cc / C_G | 35 at no load, 30 at 50 uA (C_G from the AC run); 21 with C_G by hand (47 fF) |
| common-gate pole | (I_stack / n VT) / (2 pi Cc), I_stack = 300 nA | 2.7 MHz |
| buffer path's crossover at no load | gm_p A / (2 pi C_L), gm_p = 6 uS at 200 nA, C_L = 158 + 10 pF | 199 kHz |

The loop bench breaks the loop at the pass device's drain, where both regulating paths end (the over-voltage sink's path stays closed, and is off in regulation). Measured by `python3 benches/regulator.py loop --both` at tt, 27 C, on the netlist of commit 37be91f (runs outside CI, with the same bench that signoff runs):

| VRAW | load | CL | crossover | phase margin | single current injection |
|---|---|---|---|---|---|
| 1.5 V | none | 10 pF | 57.3 kHz | 93.2 deg | 93.2 deg |
| 1.5 V | none | 50 pF | 42.5 kHz | 84.9 deg | 85.0 deg |
| 1.5 V | 1 uA | 10 pF | 462 kHz | 95.2 deg | 95.1 deg |
| 1.5 V | 1 uA | 50 pF | 357 kHz | 99.0 deg | 98.8 deg |
| 1.5 V | 50 uA | 10 pF | 2.59 MHz | 59.0 deg | 58.1 deg |
| 1.5 V | 50 uA | 50 pF | 2.20 MHz | 63.5 deg | 62.5 deg |
| 3.3 V | none | 10 pF | 65.9 kHz | 97.1 deg | 97.2 deg |
| 3.3 V | none | 50 pF | 48.8 kHz | 91.1 deg | 91.2 deg |
| 3.3 V | 1 uA | 10 pF | 507 kHz | 93.4 deg | 93.3 deg |
| 3.3 V | 1 uA | 50 pF | 395 kHz | 97.0 deg | 96.9 deg |
| 3.3 V | 50 uA | 10 pF | 3.35 MHz | 51.5 deg | 51.4 deg |
| 3.3 V | 50 uA | 50 pF | 2.88 MHz | 55.8 deg | 55.7 deg |

At 1 and 50 uA the crossover lies where the buffer path alone sets it, and at 50 uA it reaches the common-gate pole (2.7 MHz), which takes most of the margin: this is what sets C_D. With four units of C_D (104 pF) in place of six, phase_margin was 43.0 deg at sf_hot, 3.3 V, 50 uA, 10 pF (runs outside CI on the netlist before commit 37be91f). At no load the measured crossover is 57 kHz against the hand figure of 199 kHz: near the crossover |T| stays within 1 dB of unity over some 35 to 80 kHz (at tt, 1.5 V, 50 pF it crosses three times), where the buffer path's gain is flat in frequency. A resistive pole at G would give that shape; it was not measured apart. The bench takes the least margin of all crossings (`akis.loopgain.phase_margin`), and takes the margin into one turn: in earlier sizings of this issue the unwrapped phase gained a whole turn between some 100 and 400 kHz at 50 uA, and the bench printed margins of 409 to 457 deg, which are 49 to 97 deg.

The second method: the single current injection Ti alone. At a break into the drain of a current source, the return side's impedance is far above the forward side's, so Ti comes close to the loop gain; it agrees with the double injection within 1 deg (table). `tests/test_regulator.py` checks the two within 3 deg at tt, 1.5 V, 50 uA, 10 pF. The old check of the crossover against the Miller loop's 5 kHz hand figure stays in `tests/test_regulator.py` as a listed miss (it fails and does not fail CI).

Over all corners in the run on commit 37be91f, phase_margin is 50.2 to 100.3 deg (least at sf_hot, 3.3 V, 50 uA, 10 pF) and phase_margin_no_load 78.9 to 98.3 deg (least at ff_hot, 1.5 V, 50 pF).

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

The capacitors of the reference, soft start, divider and power-good take another 2,348 um2 of cap_cmim. The current buffer adds CCN and CCP (662 um2) and the trim's CTR (4,225 um2), and C_D takes six cap_cmim units of 4,900 um2 over six hv nmos gates of 4,500 um2, 29,400 um2 in all, so cap_cmim comes to some 36,600 um2. This is well over the 50,000 um2 of the stretch area row. The reference's resistors scale as 1 / I1: at I1 = 45 nA they take about 40,000 um2 and the reference about 400 nA, which the budget's 46 % margin can carry. The choice is left for the layout issue, where the area row is measured.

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

The startup, brownout and load benches are transients of the whole block (`benches/regulator.py`, gear integration with a shunt of 1e13 ohm and 1 fF on every node). With the start-up sequence about half the runs with a 1 us step abort with a time step too small, nearly all between 80 and 160 us, where REFOK releases the holds and RUN starts the trim: in 127 runs of the dc bench's deck stopped at 200 us (outside CI, on the netlist of this change), 62 to 67 aborted under gear on three versions of the release's switches, 67 with itl4=100, 73 with the KLU solver, 53 with 100 fF on the logic nodes alone, 13 with 100 fF on the nodes of tag_buffer alone, and 3 with 100 fF on every node. A release throws some twenty switches, each of which joins or parts nodes of a few fF, within one step. The benches therefore run an aborted run again under five other settings in turn (10 fF on every node, looser abstol and vntol, trapezoidal integration, reltol=1e-4, and last 100 fF on every node) and fail only if every one aborts; the log names the setting that ran. Every retry setting but two adds 10 to 100 fF to the pass gate's 45 fF, which lowers the current buffer's gain, so a load step measured under one reads high (by 4.2 mV with 10 fF at sf_hot, 1.5 V, 50 pF, below). A drawn node carries a few fF of wiring; the layout's extraction will show how far it steadies the runs. Every bench that needs the settled block read it 600 us after the 1 us VRAW ramp (the dc and line windows, the loop's and the supply gain's operating points, the settling runs of the load and brownout benches) until the warm start (below) took that run's place; it is still what a bench runs where the warm start does not count. Before the keeper of DL (Late kicks, below) the trim needed up to 1.5 ms: in the 252 runs of the dc bench's deck, run to 1.5 ms outside CI on the netlist before them, VOUT came within 0.1 mV of its value at 1.5 ms only by 771 us at worst (ss_cold, 50 C, 3.3 V), because a late kick at 3.3 V restarted it. With the keeper, the 8 runs that were slowest came within 0.1 mV by 498 us at worst and within 0.5 mV by 424 us (same deck, netlist of this change), and a window pair 40 us apart that differs by more than 0.5 mV still voids a run. The startup bench runs for 450 us (VOUT within 1 mV of its value at 1.5 ms by 342 us at worst in those runs). The load and brownout benches run their step or dip from the node voltages at the end of a 600 us settling run (.ic, which ngspice solves as an operating point with every node held there), so the 0.1 us step covers only the 60 us before the event and the response. At tt, 1.5 V, 10 pF the load step read 30.634 mV both ways, at ff_hot, 3.3 V, 10 pF 28.774 and 28.775 mV, and the brownout at tt, 2.0 V, 10 pF gave the same lowest and highest VOUT while PGOOD is high to 0.01 mV (1.1368 and 1.5515 V) as a run from the ramp; at sf_hot, 1.5 V, 50 pF it read 34.207 mV against 38.359 mV from the ramp, where the ramp's run had aborted and run again with 10 fF on every node (runs outside CI, `benches/regulator.py` functions on the netlist of this change). A load step read under a retry setting thus reads high. In `.ci/run` on a clean clone of commit a265336 (outside the project's CI) none of the 20 load steps' runs and none of the 10 brownout dips aborted; the 6 aborts of those benches were all in settling runs. The runs whose only product is a DC state (the dc and line transients, and every settling run) start with 30 fF on every node (SETTLING in `benches/regulator.py`), which cut the dc bench's aborts from 260 in 252 runs (a run outside CI with 1 fF first) to 96 in the same clone's run. The start-up and brownout benches load VOUT with the logic it feeds: a current that rises with VOUT up to 1 V and is the row's full current above, so that a load does not pull an unpowered VOUT below VSS. The psrr and ripple benches take the small-signal gain from VRAW to VOUT about the block's operating point; the ripple row's 100 mV peak-to-peak at 920 MHz is small against VRAW, so the gain gives the ripple. A figure that cannot be taken (PGOOD or REFOK never rising, VOUT still moving at the end) voids the run.

### The warm start

The benches that need only the settled block (dc, line, loop, psrr, ripple, load, brownout, linestep and tc) no longer run the start-up to reach it. Their settling run is an operating point in which 56 nodes are held at the level they have in regulation, then 100 us of transient in which nothing is held (`benches/regulator.py`, section WARM START). The held nodes are those within 2 mV of VRAW or VSS at the end of the dc bench's 600 us start-up run at tt, 27 C, 1.5 and 3.3 V, with no load and with 50 uA (the start-up latch and its holds, power-good's logic and timers, the trim's hold and the bias switches; SPASS, at VRAW with no load but 50 mV under it at 50 uA, is left free). The reference's node A gets a node set near its value in regulation, so that the operating point is the state with current. A warm start counts only if every held node ends within 0.1 V of its level, VOUT ends within 0.15 V of 1.2 V and its two 20 us windows 40 us apart agree within 0.5 mV; otherwise the bench runs the start-up as before and says so in its log. `tests/test_regulator.py` holds the judgement's bands with a case just past each and a held node missing, compares the warm start with the start-up run at tt, 1.5 V, 50 uA (VOUT within 0.3 mV, VRAW's current within 0.5 %), and runs a deck with VOUT held at VSS, which the judgement refuses (BSTB falls once VOUT is free) and the bench then settles through the start-up.

The operating point costs some 700 to 1,700 Newton iterations under gmin stepping (decks at tt, ss_cold and ff_hot), against some 200 for the 100 us transient; node sets for every node from the tt state did not avoid the stepping at other corners, and `noopiter` saved 100 iterations at tt, 1.5 V but cost 300 more at ss_cold, 1.5 V, 50 uA (runs of the dc bench's deck outside CI). The warm start's own run aborted in none of the 412 settling runs of the configuration (252 of the dc bench, 30 of tc, 130 for the others), so the start-up's release now aborts only in the benches that run it (startup, ref, lowrail, slowramp, dip) and in event runs.

Against the start-up run that it replaces, in `.ci/run` on a clean clone of commit 2ea23e7 against `signoff run signoff/tag_regulator.toml` on the tree of commit 963364c (outside CI, 8 cores): vout and vout_mismatch moved by at most 0.1 mV at any of their 252 points, iq by 0.04 nA, load_step by 0.005 mV, line_regulation by 0.03 mV/V (its worst figure from 1.39 to 1.36 mV/V), the loop's and the supply gain's figures not at all, and the tc bench's VREF by 0.02 mV (reference_tc's worst 27.13 to 27.11 ppm/C). The event benches start from a state closer to DC, and three of their runs changed setting:

- The start-up's ramp couples into the injector's node QI through CQ, and 600 us later QI still sat 17 mV over its DC value (0.408 against 0.390 V at ss_cold, no load, 10 pF). From DC, QI needs more of the rise before MQD conducts, so line_step_peak at that point reads 1.470 V against 1.462 V.
- At fs_cold, no load, 10 pF the linestep's event run aborted under its first setting from the warm state and ran under the retry with 10 fF on every node: line_step_vref read 7.50 % against 5.21 % and line_step_low 1.099 V against 1.139 V. The deck of commit 963364c's state, run under the same retry setting, read 7.497 % and 1.099 V (a run outside CI), so the retry setting moves the figure, not the state. At sf_hot, no load, 10 pF the brownout's dwell run went the other way (from a retry to the first setting): its vpeak read 1.368 V against 1.324 V.
- A shunt of 10 fF on every node thus moves VREF's departure in a 1.5 V step by half: PG follows VRAW through CPG against PG's capacitance to nodes that do not follow it, some 20 fF, and 10 fF more on PG is half as much again. The layout's wiring on PG counts against CPG in the same way (Open points).

### Late kicks: the keeper of DL

Two nodes of the sequence charge from copies of the reference current long after their edges: DL (the REFOK delay, CD) and TD (the trim timer, CTD). A copy's gate charge changes as it leaves saturation, which moves PG. In a run of the dc bench's deck at tt, 50 C, 3.3 V (outside CI, netlist before the keeper) TD reached VRAW at some 300 us and DL at some 550 us, 400 us after REFOK; at DL's arrival VREF fell by 1.1 mV and VOUT by 2.3 mV, and VRAW's current fell by 9 nA, MDC's current into CD. A keeper now takes DL to VRAW at REFOK's edge: MDK1 (gate DT) through MDK2 (gate HL, off while the headroom detector resets DL through MDR). It draws no static current and never fights the reset.

A keeper of the same kind on TD (gate TDB, off while HOLD is high) was tried and taken out: it put MFC's kick onto RUN's edge, where VREF then fell by 2.1 % (0.6004 to 0.5877 V at tt, 3.3 V, no load, 50 pF, in the second-method test's run), and REFIN left its 2 % band after VOUT had settled, which `test_startup_settle_against_its_phases` caught. TD reaches VRAW by some 150 to 300 us after the ramp, where its kick is smaller than DL's was. In the 8 runs of the dc bench's deck that were slowest before the keeper (1.5 ms, outside CI, netlist of this change), VOUT came within 0.1 mV of its value at 1.5 ms by 498 us at worst, within 0.5 mV by 424 us and within 1 mV by 342 us, against 771, 685 and 649 us without the keeper.

### Start-up budget at ss_cold and fs_cold, 3.3 V, no load, 50 pF

Measured phase by phase with the startup bench's deck, with REFIN, REFOK, RUN and PGOOD also written (runs of `benches/regulator.py`'s deck outside CI on the netlist of commit 58564b3, at both maximum steps; the figures at 0.5 us differ from those at 0.1 us by at most 0.4 us, and the table gives 0.1 us). Times are from the start of the 1 us ramp.

| phase | ss_cold | fs_cold | what sets it |
|---|---|---|---|
| VRAW ramp; G held at VRAW, REFIN at VSS | 0 to 1 us | 0 to 1 us | the row; VOUT stays at VSS |
| reference kick: VREF floods | to 3.26 V | to 3.26 V | CZ's charge, some 10 pC at 3.3 V, against 1 pC needed |
| VREF back within 2 % of its final value | 73.7 us | 71.7 us | the reference's amplifier: its tail of some 6 nA into some 1 pF of mirror gates |
| REFOK rises; holds released, boost on | 123.6 us | 104.4 us | CD charged by a copy of the reference current to MDT's threshold; VREF is then 1.3 % off |
| REFIN within 2 % of VREF | 143.4 us | 121.9 us | the follower's 31 nA into CSS (some 60 mV/us), then RSS CSS: 13.2 us by hand at tt |
| VOUT within 2 % of its final value | 149.4 us | 127.9 us | the loop follows REFIN; the boosted OTA lets VOUT rise with it |
| RUN; trim on | 157.6 us | 132.8 us | CTD charged by a copy of the reference current |
| PGOOD | 157.6 us | 137.2 us | RUN and the comparator |
| peak of VOUT | 1.278 V | 1.187 V | VOUT's final value is 1.265 V and 1.166 V: VREF's process spread |

After REFOK, VREF moves between 0.6243 and 0.6395 V at ss_cold (final 0.6307 V) and between 0.5749 and 0.5917 V at fs_cold (final 0.5812 V): the release and RUN edges kick the reference by about 1 % (Open points). The startup bench's settle is the last time VOUT leaves 2 % of its final value; at these points it is the VOUT line above.

For 50 us the delay would have to end by some 25 us with VREF within 2 %, three times faster than the reference comes back from its flood, and the delay is set for the slowest corner: at fs_cold REFOK rises 33 us after VREF is within 2 %, at ss_cold 50 us. A REFOK that sensed VREF's settling directly would save those 30 to 50 us but not the 70 us; see Attempt 3 on the start-up rows.

The budget of the Miller design (commit 94970d0, ss_cold, 1.5 V, no load, 50 pF) settled in 151.6 us, with the hold released at about 4 us, VREF within 2 % at about 100 us and an overshoot to 1.39 V. The issue's old check against the soft start's time constant (ln(50) x RSS CSS of that design, 15.6 us) stays in `tests/test_transient.py` as a listed miss.

### Load-step budget at 10 pF

With the current buffer the loop's crossover is 2.2 to 3.4 MHz at 50 uA, and the buffer answers within the 1 us edge. The droop is then set by how far G must move and how far the buffer moves it for a given change of VOUT:

| figure | value | source |
|---|---|---|
| gate swing for 0.2 to 50.2 uA | 0.554 V | DC sweep of the pass device with RPS, tt, 27 C, VRAW 1.5 V, VOUT 1.2 V (`tests/test_second_methods.py`) |
| A by hand, 2 Cc / C_G | 21 | C_G = 47 fF from the pass gate's area at 4.15 fF/um2, 0.3 fF/um of gate overlap and 15 fF of drains |
| A measured at the edge's end | some 18 | the gate's 0.55 V against VOUT's 30.1 mV at the end of the 1 us edge, tt, 1.5 V, 10 pF |
| droop by hand | 26.1 mV | the hand model of the local loop with the swept pass current and C_D (`hand_droop` in `tests/test_second_methods.py`) |
| load bench, tt, 1.5 V, 10 pF | 38.0 mV | 30.1 mV at the edge's end and 38.0 mV 2 us later; on release +36.0 mV, then -30.1 mV |

The hand model takes the common-gate devices as ideal current buffers. In the block part of each coupling capacitor's current goes into the output conductance of the sink MNS and the source MPS instead: with SN at 0.12 V and MNS at the edge of saturation, a run of an earlier sizing showed MCN's current falling by 1.9 nA while CCN carried 14.2 nA out of SN. Raising SN to 0.17 V and SP to 0.135 V under VRAW (MND, MNS, MPD and MPS at twice their length) took the load step from some 62 to 38 mV at tt, 1.5 V, 10 pF and from 67 to 42 mV at sf_hot (runs outside CI on the intermediate netlists of this issue). The bench stays 1.46 times over the hand model; `tests/test_second_methods.py` holds the ratio between 0.75 and 1.6.

For 30 mV the buffer's gain must rise by some 40 %: more coupling, or less capacitance on G. Either raises the crossover at 50 uA, where the common-gate pole already takes most of the margin (50.2 deg at the worst point with 158 pF of C_D), so it costs more C_D, or more stack current at load. The layout will add capacitance on G, SN and SP: with an estimate of 100 fF on G and 50 fF on SN and SP the review of the current buffer found 93.9 mV (case Y6).

### Attempts on the transient rows

Two attempts on the transient rows were made and measured on the schematic of the Miller design; both were taken back out, and the Miller design of commit 8b1ec0f stood until attempt 3.

The first, outside CI and in several variants, released the pass-gate hold with REFOK, after a REFOK delay long enough for VREF to settle (some 40 to 130 us), made the over-voltage sink ten times stronger with a pull-up of the pass gate from the same comparator, and tried the droop drive at three and at thirty times its comparator current. A soft start from 0 V, holding REFIN at VSS through the soft start's resistor, loaded VREF down to 0.14 V and moved PGOOD's thresholds with it, and was dropped first. The last variant gave, at six corner points at 1.5 and 3.3 V with no load and 50 pF or 50 uA and 10 pF, start-up peaks of 1.25 to 1.45 V (against up to 2.58 V now), refok_vref of 0.7 to 79 %, and settling of 146 to 260 us, with several runs still moving 400 us after the ramp. The dc and loop benches then lost their figures at some points, because VOUT had not settled when they read it.

The second, at commit 1ba5039 and run in CI, kept only power-good changes: an upper comparator (VOUT over 1.26 V, from a new tap of R3 and the divider's tap F5), a blanking delay after REFOK, and capacitors from VRAW that held REFOK and PGOOD low while VRAW rose. In the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 1ba5039, pgood_start missed only at ff_hot (1.1332 V, VREF's own error), against 0.500 V now, but pgood_start_high still reached 1.600 V and pgood_brownout 0.765 V. A review of the change (design review, cases X1 to X7) found that it made pgood_brownout fail at ss_cold, where it had passed (1.104 against 1.162 V), raised PGOOD 45 to 100 us later, and let PGOOD pulse during the start-up overshoot and the brownout's return, which would give the OTP read extra rising edges. Since the rows it aimed at still missed, it was taken out again.

### Attempt 3 on load_step: the current buffer

What changed, after the review of the current-buffer plan (design review, Table 8): CC is gone; the class-AB current buffer (tag_buffer) drives G with 2 x 0.50 pF of coupling and some 300 nA through its stack; C_D of 158 pF (six units of hv nmos gate under cap_cmim) sits on VOUT; RPS (1.0 kohm) is in the pass device's source; the OTA's tail is 40 nA and its adaptive bias and the dynamic gate drive are gone; the over-voltage sink's comparator takes half its current. The loop bench breaks the loop at the pass device's drain. Three parts depart from the plan, each for a measured reason:

- The trim. A plain mirror for both sides (the plan's) left the sides 7.6 nA (sigma) apart in 16 samples at tt with G held at 0.9 V, 2.2 % of 350 nA, some 26 mV at VOUT through the OTA's 0.58 uS; the review of the current buffer found 17 nA sigma on the first trim version (case Y3). Devices large enough to hold 0.5 % would put some 10 pF on the 10 nA bias lines. MTR now takes over the OTA's DC share, and vout_mismatch is met (1.1632 to 1.2427 V).
- A stack copied from the OTA's halves, tried first: the whole stack then follows the OTA at DC, but its lines of 5 nA into some 3 pF took 400 to 600 us to settle after a ramp, with a relaxation oscillation before, and with the adaptive tail the two lines' different speeds gave load steps of 106 to 127 mV. Taken out.
- The adaptive bias. Its gate was 11 of G's 45 fF at 50 uA, which divides the buffer's gain.

Figures of the sizing steps (runs outside CI on the intermediate netlists; the last line is the run on commit 37be91f):

| step | load_step, 20 points | phase_margin at 50 uA, worst |
|---|---|---|
| Cc 0.5 pF, C_D 104 pF, SN at 0.12 V | 43 to 69 mV (19 points) | 49.5 deg |
| Cc 0.75 pF, same | 38 to 51 mV (3 points) | 37.4 deg (3 points) |
| Cc 1 pF, same | 31 to 42 mV (3 points) | 32.0 deg (3 points) |
| Cc 0.5 pF, SN at 0.17 V, C_D 104 pF, trim as drawn | 32 to 43 mV (4 points) | 43.0 deg (3 points) |
| as drawn: the same with C_D 158 pF | 26.6 to 42.8 mV | 50.2 deg |

load_step stays missed at 16 of 20 points, worst 42.8 mV at sf_hot, 1.5 V, 10 pF, and it stands in `signoff/pending` with this record; Load-step budget above gives what limits it.

### Attempt 3 on the start-up rows: the start-up sequence

What changed, after the review of the current-buffer plan (design review, Table 8, cases U2 to U4):

- Holds. A latch (MLN1, MLP1, MLN2, MLP2) powers up holding, because CHA lifts HOLD with VRAW and CHB keeps HOLDB at VSS, so neither state needs a current: MHOLD holds G at VRAW and MRH holds REFIN at VSS while VRAW rises. REFOK releases the latch through MREL, and a dip that only drops REFOK does not re-assert the holds (case U4). A dip that takes the reference's current does (section The return from a dip). The old hold (MHU, MHD) is gone.
- REFOK. CD is 30 x 30 um (1.35 pF by area, from 0.22 pF), so REFOK rises some 80 to 125 us after the ramp, once VREF is back from the kick's flood; CDT and CHL start DT and HL at VRAW, so REFOK cannot pulse while VRAW rises.
- Soft start. After release a follower (MF1, MF2, MFN1, MFN2, on some 31 nA) slews REFIN from VSS up to VREF through RSS into CSS at some 60 mV/us, and MRS ties RX to VREF once RUN rises. Charging CSS from VREF itself pulled VREF down by a third for some 50 us.
- Trim and buffer. A timer (MFC into CTD) raises RUN some 30 us after release; until then the trim's copies are off and TR keeps a preset that MPP and MRD set while held, and the buffer's bias lines get eight times their current while held. With pmos switches alone on the fast bias, VBP stayed 0.15 V high at fs_cold, 1.5 V, MPS carried 3 nA at release, and VOUT rose to VRAW (1.496 V at 50 pF); transmission gates took that peak to 1.171 V (runs outside CI on intermediate netlists of this change).
- Boost. MTB adds some 115 nA (by W/L) to the OTA's tail from REFOK until PGOOD (case U3). With its switch at MTB's source, the source's step coupled through MTB's gate into PG at the REFOK edge: PG rose 4.3 mV and VREF fell 4 % for some 20 us at fs_cold, 3.3 V, 50 pF, against 0.7 mV and about 1 % with the drain switched and MTB at 2 um long (same runs).
- PGOOD also waits for RUN; BSTB ends the boost when PGOOD rises.

Not built: item 1 of the issue, a reference that settles faster than its static current allows. The kick is still a fixed charge (CZ), and the study under Reference circuit, Start-up, did not start at every corner. VREF comes back within 2 % only some 70 us after the ramp at ss_cold and fs_cold, 3.3 V (Start-up budget), so the REFOK delay, fixed by CD and a copy of the reference current, must cover the slowest corner, and startup_settle stays missed. Two runs of the reference alone at ss_cold, -30 C, 3.3 V after a 1 us ramp (outside CI, netlist of commit d500e89, 0.1 us step) show why a faster amplifier alone does not help. As drawn, VREF floods to 3.25 V; the amplifier then pulls PG back past its operating point into the near-equilibrium with both diodes off (VREF 0.29 to 0.35 V from 40 to 100 us, 122 to 145 nA from VRAW), which MZU's 3 nA into Z leaves only slowly, and VREF is within 2 % only at 196 us (without the block's other copies of PG on it). With the amplifier's tail boosted by a pmos copy of PG (1u/5u, some 90 nA by W/L at the operating point) switched in by a source that held it on to 150 us, the boosted amplifier drove PG up to 2.73 V by 2 us and 2.83 V by 10 us, while B was still at 1.83 V (2 us) and above A, and the core stayed at zero current to the end of the run (200 us). The flood is the cause to remove: the kick must end on the core's current, not the amplifier be made faster.

Figures, from the run of `signoff run signoff/tag_regulator.toml` on the tree of commit 58564b3 (outside CI): startup_peak 1.163 to 1.281 V at the 80 runs (met; worst ss_cold, 3.3 V, no load, 10 pF); refok_vref 0.84 to 1.53 % (met; worst ff_hot, 3.3 V); startup_settle 124 to 212 us at every point (missed; worst ff_hot, 3.3 V, no load, 50 pF). What limits startup_settle: at ss_cold, 3.3 V, 50 pF VREF is within 2 % at 73.7 us, REFOK rises at 123.6 us, REFIN is within 2 % at 143.4 us and VOUT at 149.4 us (Start-up budget). With REFOK at VREF's own 2 % point the sum would still be near 100 us; 50 us needs VREF within 2 % by some 25 us, which the study of the plan reached only at twice the reference's current (case U2), and iq is not traded for it. startup_settle stands in `signoff/pending` with these three attempts and its best figure; startup_peak and refok_vref are met on the schematic.

With the keeper of DL (Late kicks), in `.ci/run` on a clean clone of commit a265336 (outside the project's CI, 6 cores, empty HOME): startup_peak 1.162 to 1.280 V (met; worst ss_cold, 3.3 V, no load, 10 pF), refok_vref 0.85 to 1.64 % (met; worst ff_hot, 3.3 V), startup_settle 123 to 206 us (missed at every point; worst ff_hot, 3.3 V, no load, 50 pF). With a keeper on TD as well (taken out, Late kicks) a run outside CI gave 107 to 170 us, but with VREF 2.1 % off after RUN.

### Attempt 3 on the power-good rows

What changed: the window's upper comparator is drawn. A second pmos pair (MU1 on PHREF, MU2 on FB, tail MUT, a copy of the reference current like MCT) with the second stage MU3 and its pull-up MU3P compares FB with two new taps above VREF: MP3 now feeds R3 through R3X2 and R3X1, so VH2 is 104.17 % and VH1 103.33 % of VREF (VOUT 1.25 and 1.24 V), and VREF is still R3 times the branch current. PHREF is VH2 while OKH is high and VH1 while it is low (MSWH, MSWL), and OKH enters PGOOD's NAND (MB7N, MB7P). It adds 6.7 nA to the count and some 9 nA to the measured iq (Current budget). The review of the block as it now stands (design review, Table 10) found six cases, none fixed yet: the trim's wind-up in dropout and the overshoot after it (Q1, Q2), VOUT's rise after PGOOD at sf_hot as the boost ends (Q3), a slow lower comparator (Q4), the headroom detector's rising threshold and hysteresis (Q5) and iq over 950 nA (Q6).

What was measured outside CI:

- The headroom detector's threshold is too low and spreads too far: in a slow VRAW triangle (2.0 V down to 1.0 V in 500 us, 20 us there, and back in 500 us, no load; runs outside CI of the dc bench's decks on the netlist of commit d500e89) HL rose (headroom lost) at VRAW = 1.027 V (ff_hot, 50 C) to 1.302 V (ss_cold, -30 C) and fell again at 1.174 to 1.445 V, with 128 to 166 mV of hysteresis, at tt, ss_cold, ff_hot and sf_hot at their own temperatures and at fs_cold, and at tt, ff and ss at the other end of temperature; the architecture asks about 1.35 V and 1.47 V (at most 1.5 V) at every corner. A faster triangle (to 1.2 V in 400 us) moved the threshold at ss, 50 C from 1.169 to 1.200 V, so the detector also lags a slow ramp. Its threshold is VREF plus a pmos Vsg and a saturation voltage, and the Vsg's spread over process and temperature is larger than the window. So in the brownout bench's dip to 1.3 V REFOK stays high at most corners: at ff_hot, 50 uA, 10 pF (rerun of the CI deck) REFOK and HL did not move, PGOOD stayed high while VOUT fell to 0.817 V, and on the return the reference's kick fired again, VREF rose to 0.753 V and VOUT to 1.533 V some 8 us after the return (1.598 V at most), with PGOOD high, because the window's thresholds are taps of the same VREF (review of the supply-step change, case Z2). A window comparator on R3's taps therefore cannot see that overshoot; the kick must be disarmed first.
- A rate detector was tried on a copy of the netlist (outside CI, brownout decks of the CI run, all ten points): a low-passed copy of VRAW (a long pmos into 0.6 pF) against VRAW through a pmos for falls, and 1 pF into a long nmos to VSS with an nmos on that node for rises, both holding PGOOD low through its NAND. It did not help enough to draw, because VOUT falls first: at tt, 50 uA, 10 pF G rose from 0.95 to 1.50 V within 0.2 us of the fall's start (the buffer's pmos side, review of the supply-step change, case Z3), and VOUT passed 1.14 V with VRAW still at 1.80 V, while the detector fired only with VRAW at 1.39 to 1.30 V, as a detector without static current needs about a threshold voltage. The lowest VOUT with PGOOD high rose only from 0.872 to 0.932 V at that point, and on the return the rise detector released PGOOD 1 us after the edge ended, with VOUT at 1.41 V and VREF kicked.
- With the rate detector and the upper comparator as drawn now together, the eight of the ten brownout points that did not abort (the study's runs have no retry) gave 0.931 to 1.194 V as the lowest VOUT with PGOOD high, against 0.817 to 1.194 V in CI before the change, and 1.272 to 1.623 V as the highest, against 1.272 to 1.903 V: the kicked VREF carries the upper threshold up with VOUT. The rate detector was then left out: pgood_brownout still missed at 6 of those 8 points with it (8 of 10 without it in CI), and a detector of VRAW's rate must also be armed only near dropout (case Z5), which belongs to the supply-step change.

So case U4's premise (VOUT under 1.14 V only at VRAW = 1.42 V) no longer holds with the current buffer: the pass gate held to VRAW on a fall (case Z3) and the kick disarmed (Z2) come before power-good's rows can be met.

#### Attempt 3, second part: PGOOD's timer and the trim hold

What changed (commits a574b54 and 69a5c4c), for the review's cases Q1 to Q6 (design review, Table 10) and then for the cases of the review of the timer (Table 11):

- PGOOD's timer. W is low only while both comparators, REFOK and RUN are high. MGC (a copy of PG, 0.3/5 um, some 27 nA) charges CGD (26 x 26 um) from W's fall, and MGR resets it while W is high. GD's first threshold (MGN1 against MGP1, some 20 us) ends the OTA's boost; its second (MGN4 over the diode MGN5, some 45 us) raises PGEN, and PGOOD = PGEN and not W. So PGOOD falls at once with W but rises only after VOUT has stayed in the window for some 45 us, and the kick that the boost's end gives VREF (some 1 % for some 30 us) is over before PGOOD. The keeper MGK then takes GD to VRAW.
- Trim hold. The latch SEEN is set at PGEN's first rise and cleared only while RUN is low. The trim's copies integrate while TRN = RUN and not (SEEN and W): once PGOOD has been high, the trim holds while VOUT is out of the window or REFOK is low, so it cannot wind up in dropout (case Q1). Before the first PGOOD it runs whenever RUN is high, so an untrimmed VOUT outside the window cannot lock it out.
- REFOK is gated by DL (MA5N, MA5P): DL starts at VSS on CD, so REFOK is low at power-up without any bias current. Under the benches' last retry (100 fF on every node) CDT and CHL no longer carried DT and HL up with the ramp, REFOK pulsed at 0.5 us and released the holds (a rerun of the dc bench's deck at fs_cold, -30 C, 3.3 V, on the netlist as it stood before commit a574b54, outside CI).
- The comparators' pairs are 6/4 um (were 10/4) and their second-stage nmos 0.5/0.5 um (were 1/2). On the lower comparator alone (tail and pull-up from a pmos diode at 6.7 nA, a scratch deck outside CI), 5 mV of overdrive on FB flipped OK 9.1 us after a fall of FB (13.9 us before), and 30 mismatch samples at tt gave 2.35 mV of offset on FB (sigma) against 2.18 mV.
- MHX, the headroom detector's hysteresis device, is 0.3/40 um (was 0.3/80): it adds a quarter of MHM's current while HL is high.
- The divider is 6.6 Mohm (eight units of 825 kohm) and CFF's area a tenth smaller (case Q6, Current budget).
- Tried and not kept: the boost ended at RUN (the no-load start-up overshot by some 30 mV as the trim started and came back on the divider's 182 nA alone: tt, 3.3 V, no load, 50 pF, 232 us to 2 % against 122 us); a transmission gate that took MGC's gate off PG at PGEN's edge (its own charge kicked PG by as much, 0.9 mV); GDB buffered by two inverters before BSTB's gate (8 of 32 dc decks, every fifth of the configuration's, aborted under the first setting, against 10 of 32 without; runs outside CI).

After the review of the trim hold and the two thresholds (design review, Table 12; commit a08187c): BSTB rises at the boost's end through MS2P from MBT, a copy of the reference current (some 6.7 nA), into CBST (13 x 13 um), so the tail fades over some 10 us and VOUT does not overshoot as PGOOD rises (case R3-1: at ff_hot, 1.5 V, no load, 10 pF, VOUT's peak 1.146 V against 1.161 V and settling 110.5 us against 149.8 us at the 0.1 us step, runs of the startup bench on copies of the netlist outside CI); CSEEN and CSNB anchor the latch SEEN, which flipped in ngspice with nothing driving it (case R3-2).

What was measured (`signoff run signoff/tag_regulator.toml` on the tree of commit 69a5c4c, outside CI, 8 cores; the run of commit a08187c, in Measured rows, moved these figures by at most 6 mV and 2 us, except the highest missing pgood_brownout point, 1.133 V against 1.114 V, and reference_low_rail):

- pgood_start misses only at ff_hot (8 of 40 points, 1.127 to 1.133 V), and pgood_start_high only at ss_cold (8 of 40 points, 1.264 to 1.266 V), the two corners where VREF's untrimmed process error takes VOUT itself to 1.138 V and 1.265 V (row vout). At ff_hot, no load, PGOOD also sees VOUT's undershoot after the boost's end: at 1.5 V, 50 pF VOUT peaked at 1.162 V and fell to 1.129 V while PGOOD was high, against 1.139 V settled. Before the change (commit f5322b6) pgood_start missed at 9 points down to 1.107 V, including fs_cold, and pgood_start_high at 12 points up to 1.282 V, including sf_hot (case Q3).
- pgood_brownout misses at 7 of 10 points (0.842 to 1.114 V; 8 of 10 down to 0.813 V before) and pgood_brownout_high at 7 of 10 (1.267 to 1.576 V; 10 of 10 up to 1.625 V before). Both are the supply-step change's cases Z3 (G rises with the buffer's pmos side on a fall) and Z2 (the reference's kick fires again on the return).
- startup_settle is 99.5 to 159.5 us (115 to 200 us before), startup_peak at most 1.268 V, refok_vref at most 1.75 %, iq 0.935 uA at 3.3 V and 0.930 uA at 1.5 V, load_step 22.7 to 34.9 mV (34.4 mV before, case R2-6). The other rows moved by less than 0.5 %, except reference_low_rail (0.68 % at sf_hot, 0.58 % before; met).
- The slow dip of the review (VRAW 2.0 to 1.0 V in 1 ms and back, 50 uA, the review's decks rerun on the netlist of commit 69a5c4c with a 10 fF node shunt, outside CI): at tt PGOOD was high with VOUT from 1.133 to 1.205 V and rose once on the return; at sf_hot from 1.166 to 1.237 V. On commit 10b53e7 the same decks gave three rises and VOUT up to 1.276 V at tt, and 1.314 V at sf_hot (cases Q1, Q2). The lower comparator still lets VOUT reach 1.133 V at tt before PGOOD falls: FB passed VFT at 741.2 us and OK fell at 757.9 us (case Q4).
- The headroom detector in the slow VRAW triangle (2 mV/us; the dc bench's decks at five corners on the netlist of commit a574b54, outside CI): HL rose at VRAW = 1.027 V (ff_hot) to 1.301 V (ss_cold) and fell at 1.196 to 1.464 V, with 154 to 176 mV of hysteresis in that triangle (128 to 166 mV with the eighth). Its falling threshold is unchanged, well under the architecture's 1.35 V (case Q5).
- PGOOD now rises some 45 us after VOUT enters the window, so it comes 19 to 47 us later than before (review case R2-5); the rectifier's cold_start row (100 us to PGOOD, not built yet) was already out of reach with REFOK at 79 to 133 us.

### Attempt 1 on the supply-step rows

The five supply-step rows (line_step_peak, line_step_low, line_step_vref, line_step_pgood and brownout_peak) have two benches. The linestep bench settles the block at VRAW = 1.5 V (600 us after a 1 us ramp), then steps VRAW to 3.0 V in 1 us, holds it 400 us, steps back to 1.5 V in 1 us and holds it 400 us again, with the logic load. It refuses a run in which VOUT still moves by more than 2 mV between two 20 us windows 40 us apart before either edge or at the end, or in which PGOOD is not high before the rise. At no load VOUT needed some 300 us after the rise to settle at sf_hot and fs_cold, so the hold is 400 us (200 us voided 11 of 20 points). The brownout bench now runs its dip twice from one settled state, once coming back as soon as it is down and once after 50 us at 1.3 V, and prints each figure for both runs.

#### Line-step budget

A step of 1.5 V in 1 us, at tt, against the buffer as it stood at commit a08187c:

- SP must follow VRAW, because MCP's gate VBP does (VBP's gates couple it to VRAW). CCP (0.5 pF) needs 0.75 uA for that, MPS gives 0.3 uA, so SP falls behind at 0.9 V/us, and MCP's current falls by e for every 36 mV or so that SP lags. On a fall SP is left above, and MCP passes CCP's charge into G.
- G then loses MCP's 300 nA while MCN still pulls 300 nA from some 45 fF, so on a rise G moves down at some 7 V/us while VRAW moves up at 1.5 V/us, and on a fall MCP's surplus takes G up to SP, above VRAW, and turns the pass device off.
- What gets through: on the rise VOUT went to 1.85 V at 50 uA (the pass device's overdrive charges C_D at some 100 uA for 0.5 us) and to the rail with the reference's kick; on the fall to 0.79 V at 50 uA (the load takes C_D down at 0.3 V/us while the pass device is off).
- The over-voltage sink MOV takes at most some 1.3 uA, 8 mV/us on 168 pF. The peak comes within 0.5 us of the edge, so no sink that the OTA drives can limit it. MOV four times as wide barely shortened the tail at no load (VOUT 1.318 against 1.337 V 20 us after the rise and 1.299 against 1.298 V 40 us after, sf_hot, no load, 50 pF), so MOV is not resized.

#### What changed

- The reference's kick is disarmed by state (review of the supply-step change, case Z2). MZK1, on the hold latch's HOLDB, and MZK2, on the core node A, hold Z at VSS once REFOK has released the latch and while the core carries current. Only a set latch or a core that has lost its current (A at VSS) arms the kick and MZU again. MZK2 is 100/0.5 um since the return from a dip (section The return from a dip); it was 20/0.5 um in this attempt. As drawn before, the rise took Z to 0.79 V, VREF to 2.7 V and VOUT to the rail (tt, 50 uA, 10 pF).
- CPG (20 x 20 um) from VRAW to PG. PG has some 20 fF to nodes that do not follow VRAW against some 0.8 pF of gate that does (AC runs of the reference alone at 1 MHz, with the benches' 10 fF retry shunt on every node: PG followed VRAW to within 2.8 %, and to within 1.3 % with 1 pF more to VRAW), so the mirrors' Vsg came out of a 1.5 V step some 40 mV off and the core took tens of us to recover. 30 x 30 um took REFOK's VREF error at ff_hot, 3.3 V to 3.4 % (row refok_vref), because the reference settles more slowly; 20 x 20 um gave 0.45 % there.
- The supply-step injector in tag_buffer (cases Z1, Z3, Z4). CQ, the size of CCP, carries CQ dVRAW/dt into the node QI. On a fall MQF passes it out of SP; on a rise the diode MQD takes it and MQM, MQP and MQS push some 0.6 times it into SP (the mirror's gain is above 1 at 0.5 um, so MQM is 0.6 of MQD). SP then follows VRAW and MCP keeps its current through the step. QI rests between MQF and MQD with a few nA in each (the path's rest current from VRAW is some 5.5 nA at tt, 3.3 V, case R4-9), and the next edge in either sense drives it through one of them, so it needs no restoring circuit; after a fall QI and PI still take some 10 us to come back to rest (case R4-6). No capacitor couples VRAW into SP or SN (case U1). The path conducts nothing about the operating point: load_step at sf_hot, 1.5 V, 10 pF read 34.94 mV with it and 34.91 mV without (runs of the load bench's deck on copies of the netlist, with CPG at 30 x 30 um). MQG, a share of the fall's current out of G, was drawn at first and took that figure to 36.4 mV through its drain on G, so it is left out.
- MSC, a pmos diode from VRAW to SP. In a dwell in dropout SP fell to 0.12 V, near G, and on VRAW's return MCP stayed off until MPS and the injector had recharged CCP, so G stayed near VSS and VOUT rose to 1.77 V at 50 uA (brownout with the dwell, tt). MSC keeps SP within a threshold of VRAW; it is off in regulation, where SP sits 0.14 V under VRAW.

#### What limits it

QI must move some 0.15 V before MQF or MQD conducts the edge's current, so the first 0.1 us of a 1.5 V/us edge still reaches G, and through the whole ramp SP lags VRAW by that much. On a rise MCP is then nearly off for the ramp, G falls and the pass device overdrives VOUT; on a fall MCP dumps into G for the first 0.1 us. A class-AB bias of QI would shrink that voltage only as the logarithm of its quiescent current (0.18 V at 5 nA, 0.08 V at 100 nA), and iq has some 15 nA left (Current budget). VREF's departure is the core's own: the mirrors' Vsg still moves a few mV through a step, and the core's common-mode current recovers over tens of us. PGOOD falls wherever VOUT leaves the window or VREF moves the window's taps.

Tried on copies of the netlist and not kept (runs of the linestep event outside CI, tt unless named):

- A pull-up and a pull-down of G from VRAW against an RC low-pass of it (1.5 us), current-limited from PG and VBN: the detector fires only once VRAW is a threshold (some 0.5 V) away from its low-passed copy, 0.35 us into the rise, and the fixed current then overdrives. VOUT 1.53 to 1.035 V at 50 uA.
- A capacitor from VBP to VSS, so that MPS and MCP open on a rise: the boost is exponential and lasts the VBP line's settling, some 5 us; VOUT fell to 0 V at 50 uA after the rise.
- Replicas of MCP that hold SP within a floor and a ceiling of MCP's current: the floor's node moved too slowly, and on a fall any ceiling above MCP's bias still lets G rise. VOUT 1.66 to 0.87 V.
- The injector's current also into G, into the OTA's mirror node N3 (a capacitor there), or from two nodes with their own rest currents: each lowered one extreme and raised the other; the injector's tail after a rise (QI's charge returning through MQD) then turns the pass device off.
- A larger injector gain or longer mirrors: the peak rose or the undershoot after the rise grew.

#### What was measured

`signoff run signoff/tag_regulator.toml` on the circuit and benches of commit 9efa22e (outside CI, 8 cores), against the schematic of commit 8bc130d in the review of the plan:

| row | limit | attempt 1, worst | points outside | at 8bc130d |
|---|---|---|---|---|
| line_step_peak | at most 1.32 V | 1.462 V (ss_cold, no load, 10 pF); 1.366 V at tt, 50 uA | 13 of 20 | VOUT to the rail |
| line_step_low | at least 1.14 V | 1.044 V (ff_hot, 50 uA, 10 pF); 1.121 V at tt, 50 uA | 12 of 20 | 0.795 V (tt, 50 uA) |
| line_step_vref | at most 2 % | 5.48 % (ff_hot, no load) | 10 of 10 | VREF to 2.8 V |
| line_step_pgood | 0 falls | 3 falls (ss_cold, no load, 10 pF) | 14 of 20 | |
| brownout_peak | at most 1.32 V | 1.505 V (ss_cold, no load, no dwell); with the dwell 1.465 V | 14 of 20 | 1.27 to 1.90 V |

With the warm start of the settled benches (commit 2ea23e7, section The warm start), `.ci/run` on a clean clone of that commit read: line_step_peak 1.263 to 1.470 V (13 of 20 points over), line_step_low 1.044 to 1.237 V (12 of 20 under), line_step_vref 5.09 to 7.50 % (every point; 7.50 % at fs_cold, no load, under the retry setting with 10 fF on every node), line_step_pgood 0 to 3 falls (14 of 20) and brownout_peak 1.222 to 1.507 V (13 of 20 values over).

Every edge still gives VOUT its largest excursion in the first 0.1 to 0.5 us, the part that QI's dead band lets through; ss_cold and ff_hot start from VOUT's own 1.265 and 1.138 V (row vout). The rows that must not get worse, from the same run against that of commit a08187c: load_step 22.7 to 34.9 mV (the same), phase_margin at least 49.3 deg (49.6), phase_margin_no_load 81.7 deg (81.9), line_regulation 1.39 mV/V (1.60), vout_mismatch 1.1615 to 1.2416 V (1.1606 to 1.2473), startup_peak 1.271 V (the same), refok_vref 1.05 % (1.67 %), iq 0.941 uA at 3.3 V and 0.931 uA at 1.5 V (0.935 and 0.930). The injector's rest current, some 5.5 nA at tt, 3.3 V, is not a branch of the budget, so the 3.3 V figure is 10.4 % over the 852 nA counted (review case R4-9). startup_settle is 95.8 to 170.3 us (99.2 to 158.3 us): CPG slows the reference. The stretch rows psrr_1mhz (5.03 to 5.62 dB) and ripple_920mhz (0.111 to 0.125 mV) were measured with the path in.

The reviewer of the change (design review, Table 13) found that on a rise of 3 V/us at ss_cold MZK1 and MZK2 do not hold Z (it reached 0.87 V, VREF +52 %), because the stack sinks only some 0.2 uA there against CZ's 1 uA (case R4-2). A switch in MSP's source opened by the hold latch disarms the kick fully, but tried on a copy of the netlist it left the reference without current after the dip bench's 10 us dip to 0.7 V at four corners (VREF 0.06 to 0.15 V, the hold latch is not reset by that dip), so the clamp on A stays. The detector of lost core current drawn for the return from a dip (MLD, MAD, MKL) sets the hold latch, but does not switch the kick, and the 3 V/us rise was not run again with MZK2 at 100/0.5 um.

### The return from a dip

A passive tag's VRAW falls whenever the field fades, and its return is a start-up from a 1 us ramp that does not begin at 0 V. Below some 0.9 V the reference loses its current, and on the return its kick floods VREF to some 2.8 V, as at power-on. The holds must then keep the flood from REFIN and G, so a dip that takes the reference's current sets the hold latch again. Row dip_peak (bench dipreturn) holds the highest VOUT after a return to 3.0 V from 10 us at 0.7 V, with 1 us edges, from the settled block, to the start-up's 1.32 V.

Two events set the latch:

- Loss of the core's current. MLD (0.3/20 um on PG, 1/13 of MP1, some 6.7 nA at tt) feeds LD, and MAD (4/10 um on A, the size of M7) takes it away while M7 carries its share of the core current, I1 of I1 + I2 (a third at tt). In a dip to 0.7 V the core's current leaves M7 first. A falls, LD passes half of VRAW 3 to 9 us into the dip, and MKL pulls HOLDB to VSS. At ff_hot, 50 uA HOLDB fell only on the return, where the kick fires too. MHOLD then holds G at VRAW, and HOLD follows once REFOK is low. With MAD at 1.5 um LD rose in the warm start at ss_cold and fs_cold, while 2 um held it low, so 4 um leaves a factor of 2 to 2.7 there.
- The kick. MKS (8/0.5 um on Z) pulls HOLDB to VSS when the kick fires on VRAW's return. It covers the dips too deep for MLD (at 0.4 V, LD reached only 0.24 V) and too short for A to fall (1 and 2 us at 0.7 V). With MZK2 at 20/0.5 um and MLD, MAD and MKL drawn, a return from 0.9 V let Z rise to 0.70 V at tt with no load, a part of a kick that took VREF to 0.96 V and VOUT to 2.19 V without setting the latch. At 100/0.5 um MZK2 holds Z near VSS there, and on the linestep bench's rise Z reached 0.06 V at ss_cold against 0.61 V.

Either event also restarts REFOK's delay: MDLL (on LD) and MDLZ (on Z) discharge DL in tag_pgood. Without them a return over 20 us at tt took VOUT to 2.999 V (design review, case D1). HOLDB fell, but REFOK stayed high through the slow return, MREL kept HOLD low, and the latch went back to released as soon as the core ran again.

A brownout to 1.3 V leaves the core running, so the regulator still rides it in dropout. The line step at the five corners, 50 uA, 10 pF read VOUT's extremes within 1.1 mV of those before, the brownout with the dwell within 0.8 mV except at fs_cold (Measured rows), and the hold latch stayed released in both (runs outside CI). The study below ran the dipreturn bench's deck at the five corners, no load and 50 uA, 10 pF, with VRAW's level, bottom and time at the bottom changed (runs outside CI on the netlist of commit 287aed9):

| VRAW before and after | bottom | time at the bottom | highest VOUT | points over 1.32 V |
|---|---|---|---|---|
| 3.0 V | 0.7 V | 10 us | 1.268 V (ss_cold, 50 uA) | 0 of 10 |
| 3.0 V, back in 20 us | 0.7 V | 10 us | 1.268 V (ss_cold, 50 uA) | 0 of 10 |
| 3.0 V | 0.7 V | 1 us | 1.284 V (fs_cold, no load) | 0 of 10 |
| 3.0 V | 0.7 V | 2 us | 1.268 V (ss_cold, 50 uA) | 0 of 10 |
| 3.0 V | 0.7 V | 5 us | 1.268 V (ss_cold, 50 uA) | 0 of 10 |
| 3.0 V | 0.4 V | 10 us | 1.268 V (ss_cold, 50 uA) | 0 of 10 |
| 3.0 V | 0 V | 10 us | 1.267 V (ss_cold, 50 uA) | 0 of 10 |
| 3.0 V | 0.9 V | 10 us | 1.290 V (sf_hot, 50 uA) | 0 of 10 |
| 3.0 V | 1.0 V | 10 us | 1.350 V (ss_cold, 50 uA) | 4 of 10 |
| 3.0 V | 1.1 V | 10 us | 1.406 V (tt, no load) | 4 of 10 |
| 1.5 V | 0.7 V | 10 us | 1.263 V (ss_cold, no load) | 0 of 10 |
| 1.5 V | 0.4 V | 10 us | 1.263 V (ss_cold, no load) | 0 of 10 |
| 2.0 V | 0.7 V | 10 us | 1.265 V (ss_cold, no load) | 0 of 10 |
| 3.3 V | 0.7 V | 10 us | 1.271 V (ss_cold, 50 uA) | 0 of 10 |
| 3.3 V, falling over 500 us, back in 10 us | 0.7 V | 100 us | 1.270 V (ss_cold, 50 uA) | 0 of 10 |

PGOOD was high at the end of every run, and it came back at most 200 us after the return (ss_cold). The dips to 1.0 and 1.1 V do not take the core's current, so the latch stays released. VREF then rises by up to 10 % on the return of some 2 V, as on the supply-step rows (Attempt 1 on the supply-step rows), and VOUT rises with it. They are listed with those rows under Open points.

## Measured rows

Worst figure of each row measured on the schematic, from `.ci/run` on a clean clone of commit 2ea23e7 (the circuit of commit 9efa22e with the supply-step path, and the warm start of the settled benches, section The warm start; pinned to two cores); doc/ci_budget.md names the clean-clone `.ci/run` of the commit that carries this note. The layout is not drawn, so every binding row also stands in `signoff/pending` for its extracted run.

| row | worst figure | where | limit | on the schematic |
|---|---|---|---|---|
| vout | 1.1379 V; 1.2647 V | ff_hot, 50 C, 3.3 V, 50 uA; ss_cold, -30 C, 3.3 V, no load | 1.14 to 1.26 V | missed at ss_cold and ff_hot, 29 of 90 points (VREF's process spread, design review R2; 22 at a08187c, where five ff_hot points read 1.1400 to 1.1401 V) |
| vout_mismatch | 1.1615 V; 1.2417 V | tt, 1.5 V, 50 uA, sample 6; tt, 3.3 V, no load, sample 4 | 1.14 to 1.26 V | met over 160 runs (1.2416 V from the start-up run before the warm start) |
| iq | 0.941 uA | tt, 3.3 V | at most 1.0 uA | met; 852 nA counted, 10.4 % under the measured figure (the injector's rest, case R4-9) |
| line_regulation | 1.36 mV/V | sf_hot, 50 uA | at most 10 mV/V | met (1.39 mV/V from the start-up run before the warm start) |
| phase_margin | 49.3 deg | sf_hot, 3.3 V, 50 uA, 10 pF | at least 45 deg | met (44.7 deg at a crossing before the change, section Crossings) |
| phase_margin_no_load | 81.7 deg | ff_hot, 1.5 V, 50 pF | at least 45 deg | met |
| load_step | 34.9 mV | sf_hot, 1.5 V, 10 pF | at most 30 mV | missed at 6 of 20 points (attempt 3); 22.7 mV at best |
| startup_settle | 170.3 us | ss_cold, 1.5 V, 50 uA, 10 pF | at most 50 us | missed at every point (attempt 3); 95.8 us at best |
| startup_peak | 1.271 V | ss_cold, 3.3 V, 50 uA, 50 pF | at most 1.32 V | met |
| pgood_start | 1.128 V | ff_hot, 3.3 V, no load, 50 pF | at least 1.14 V | missed at the 8 points of ff_hot only (VREF's process spread) |
| pgood_start_high | 1.271 V | ss_cold, 3.3 V, 50 uA, 50 pF | at most 1.26 V | missed at ss_cold only (VREF's process spread) |
| pgood_brownout | 1.073 V | ff_hot, 10 pF, 50 uA | at least 1.14 V | missed at 12 of 20 values (0.836 V at a08187c) |
| pgood_brownout_high | 1.506 V | ss_cold, 10 pF, no load | at most 1.26 V | missed at 16 of 20 values (1.574 V at a08187c) |
| line_step_peak | 1.470 V | ss_cold, no load, 10 pF | at most 1.32 V | missed at 13 of 20 points (attempt 1; 1.462 V from the start-up run's state, section The warm start) |
| line_step_low | 1.044 V | ff_hot, 50 uA, 10 pF | at least 1.14 V | missed at 12 of 20 points (attempt 1) |
| line_step_vref | 7.50 % | fs_cold, no load | at most 2 % | missed at every point (attempt 1); that run ran under the retry setting with 10 fF on every node, and the other nine read 5.09 to 5.48 % |
| line_step_pgood | 3 falls | ss_cold, no load, 10 pF | 0 | missed at 14 of 20 points (attempt 1) |
| brownout_peak | 1.507 V | ss_cold, no load, 10 pF, no dwell | at most 1.32 V | missed at 13 of 20 values (attempt 1); 1.464 V with the dwell |
| refok_vref | 1.05 % | fs_cold, 3.3 V | at most 2 % | met |
| reference_low_rail | 0.024 % | ff_hot | at most 1 % | met |
| reference_tc (stretch) | 27.1 ppm/C | ff_hot | at most 50 ppm/C | met (VREF read at 480 to 500 us) |
| psrr_1mhz (stretch) | 5.03 dB | sf_hot | at least 20 dB | missed at every corner |
| ripple_920mhz (stretch) | 0.125 mV | ss_cold | at most 2 mV | met |
| reference_current (stretch) | 0.299 uA | ff_hot | at most 0.33 uA | met |
| vref_mismatch (stretch) | 0.5829 V; 0.6221 V | tt, samples 38 and 4 | 0.585 to 0.615 V | missed at 4 of 67 values (VREF read at 280 to 300 us) |
| vref_cold, vref_room, vref_hot (stretch) | 0.5683 V; 0.6307 V | ff_hot; ss_cold | 0.585 to 0.615 V | missed at ss_cold and ff_hot |
| reference_settle (stretch) | 162 us | ss_cold | at most 40 us | missed at every corner (214 us at a08187c) |
| reference_slow_start (stretch) | 0.569 to 0.631 V | ff_hot; ss_cold | 0.5 to 0.7 V | met |
| dip_peak | 1.268 V | ss_cold, 50 uA, 10 pF | at most 1.32 V | met, in `signoff run` on the circuit and benches of commit 287aed9 (2.912 to 2.999 V on the circuit of commit 31cc554) |
| reference_restart (stretch) | 0.569 to 0.630 V | ff_hot; ss_cold | 0.5 to 0.7 V | met, at the end of the dipreturn bench's run, same run |

With the dip-return change, `signoff run signoff/tag_regulator.toml` on the circuit and benches of commit 287aed9 (outside CI, 8 cores) read the same figures as the table to within its last digit, except: vout_mismatch 1.1632 to 1.2497 V (the added devices draw other mismatch samples), iq 0.950 uA at 3.3 V and 0.941 uA at 1.5 V (858 nA counted), line_regulation 1.37 mV/V, startup_settle 96.0 to 175.2 us, pgood_brownout 1.072 V (fs_cold, 50 uA), line_step_low 10 of 20 points under, line_step_vref 4.86 to 6.26 %, line_step_pgood at most 2 falls, brownout_peak 15 of 20 values over, refok_vref 1.02 % and reference_low_rail 0.049 %. brownout_peak at fs_cold, 50 uA read 1.348 and 1.327 V against 1.318 and 1.317 V in `signoff sim` on the circuit of commit 31cc554. In that dip VOUT sits near PGOOD's lower threshold, and whether PGOOD falls there, which moves the trim's hold and the return's peak, turns on the solver's path: runs of the deck at fs_cold, 50 uA (outside CI) gave 1.317 V with the dwell and 1.348 V without on copies of the netlist with MKS, MKL or the wider MZK2 taken out, and 1.327 and 1.318 V on the netlist itself.

The startup and ref benches ran at both maximum steps, and no run ended at zero current. On the tree of commit f5322b6, before the timer and the trim hold, pgood_start read 1.107 V, pgood_start_high 1.282 V, pgood_brownout 0.813 V, pgood_brownout_high 1.625 V, iq 0.954 uA and startup_settle 115 to 200 us. In `.ci/run` on a clean clone of commit a265336, before the upper comparator, pgood_brownout_high read 1.903 V, iq 0.945 uA, reference_low_rail 0.31 %, refok_vref 1.64 % and startup_settle 123 to 206 us; of the other rows line_regulation moved most, from 1.53 to 1.58 mV/V.

## Second methods

Each kind of figure that the command benches print is compared once, at tt and 27 C, with a second method in CI (`tests/test_second_methods.py`, `tests/test_regulator.py`):

| figure | second method | tolerance | at |
|---|---|---|---|
| dc.vout | twice VREF of the tc bench at 27 C | 1 % | 2.0 V, no load |
| dc.vout, dc.iq from the warm start | the start-up run that the warm start replaces, windows 580 to 600 us after the ramp | 0.3 mV; 0.5 % | 1.5 V, 50 uA, 10 pF |
| line.line_reg | two operating points, at 1.5 and 3.0 V, each from its own settled transient | 30 % | 50 uA |
| loop.pm | the single current injection | 3 deg | 1.5 V, 50 uA, 10 pF |
| load.dv | the hand model of the buffer's local loop (Load-step budget) | 0.75 to 1.6 times | 1.5 V, 10 pF |
| psrr.psrr_1mhz | a transient with 10 mV of 1 MHz on VRAW, the sine's part of VOUT fitted | 2 dB | 1.5 V, 50 uA, 10 pF |
| ripple.ripple | a transient with 100 mV peak to peak of 920 MHz on VRAW, fitted the same way | 25 % | 1.5 V, 50 uA, 10 pF |
| startup.settle | the phases of a second run of the same deck that also writes REFIN and REFOK, read by the test's own code: REFOK's rise, REFIN within 2 % of VREF, VOUT within 2 %; REFIN's ramp against the hand figure VREF CSS / I(MFT) + ln(50) RSS CSS (13.2 us at tt with MFT's 31 nA by W/L) | settle within 1 us of the last phase; the ramp within 1.6 times the hand figure | 3.3 V, no load, 50 pF, 0.1 us step |
| startup.vpeak, startup.vref_refok | VOUT's maximum and VREF at REFOK's first high sample, read from the same second run by the test's own code | 1 mV; 0.01 percentage points or 2 % | same |
| brownout.vout_pgood, vout_pgood_high, vpeak | the bench's own two waveform files (no dwell, dwell) read with numpy alone, and each deck's VRAW source checked to dip to 1.3 V for 0 and 50 us | 1 mV | 50 uA, 10 pF |
| linestep.vpeak, vlow, vref_shift, pgood_falls | the bench's own waveform file read with numpy alone: VOUT's extremes, VREF against the plain mean of its samples before the rise, PGOOD's falls from its edges; the deck's VRAW checked to step 1.5 to 3.0 V and back in 1 us | 1 mV; 0.05 points of percent; exact count | 1.5 V start, 50 uA, 10 pF |
| linestep.vpeak, on a copy without the supply-step path | VOUT's rise to its peak against the charge that the pass device gave beyond the load until then (read through a 0 V source in its drain) over C_D and the load by hand | 0.67 to 1.5 times | 50 uA, 10 pF |
| linestep.vlow, on the same copy | VOUT's fall to its lowest against the charge the load took beyond what the pass device gave, over C_D and the load by hand | 0.67 to 1.5 times | same |

The issue asked for hand figures of the gate's coupling at 1 MHz and of the capacitive divider at 920 MHz. Neither hand figure came within a factor of 2 of the bench. At 920 MHz the ripple of 0.08 to 0.10 mV needs some 170 fF from VRAW to VOUT into 168 pF, far more than the pass device's drain junction (some 2 um2 by the model's area formula); CCP, from SP, which follows VRAW in part, may carry the rest, which was not measured apart. At 1 MHz a first hand figure from the pass device's transconductance, C_D and the loop gain gave some 20 dB against the bench's 5.3 dB, and the coupling it leaves out was not found. Both hand checks stay open; the transients above are second simulations of the same figures. The checks of the Miller design (the load droop against the gate swing, the crossover against 5 kHz, the start-up against the soft start's time constant) fail on the current buffer and stay in as listed misses. REFOK's edge kicks VREF by some 3 mV within 3 ns (tt, 3.3 V), so the second reader takes VREF at the same first high sample as the bench; between the samples around the edge it read 0.74 % against the bench's 0.49 %.

At commit 69a5c4c the startup.settle check failed and was listed as a miss: the OTA's boost ended at once at the first threshold of PGOOD's timer, after VOUT was within 2 %, and its end kicked REFIN by 2.2 % (VREF by 0.9 %, VOUT by 0.5 %; tt, 3.3 V, no load, 50 pF, a run of the bench's deck outside CI), so REFIN's last time outside 2 % of VREF (149.5 us) came after VOUT's (122.6 us). With the boost's fading end (commit a08187c) the check passes again in `.ci/run` on a clean clone of commit 749001e, and it is no longer listed. The PGOOD figures' second readers (startup and brownout) pass.

## Crossings

`make crossings` runs `signoff/crossings/tag_regulator.toml` once outside CI: the regulator's configuration at the five locked corners and at four crossings of the locked ranges, passives against transistors (ss with res and cap bcs at -30 C, ff with res and cap wcs at 50 C) and each process at the other end of temperature (ss with wcs passives at 50 C, ff with bcs passives at -30 C). Rows that sweep vdd or temp with `at` take them from the row, so the low-supply crossings of the primitives' study are the rows' own 1.5 V points here. The run on the tree of commit 54d55a1, with a first form of the configuration that held only the benches of the binding rows (dc, line, loop, startup, brownout, load, lowrail; 8 cores, 10 min 46 s, 81 CPU-minutes), gave, at the crossings against the locked corners of the same run (which match CI's):

| row | limit | locked corners | crossings, worst |
|---|---|---|---|
| vout | 1.14 to 1.26 V | 1.1381 to 1.2646 V | 1.1130 V (ff, wcs passives, 50 C, 1.5 V, 50 uA) and 1.2876 V (ss, bcs passives, 27 C, 3.3 V, no load) |
| phase_margin | at least 45 deg | at least 49.6 deg | 44.7 deg (ff, wcs passives, 50 C, 3.3 V, 50 uA, 10 pF): breaks the row; 46.9 deg at ss, 50 C |
| phase_margin_no_load | at least 45 deg | at least 82.6 deg | 78.0 deg (ff, -30 C, 1.5 V, 50 pF) |
| line_regulation | at most 10 mV/V | at most 1.53 mV/V | 2.07 mV/V (ss, 50 C, 50 uA) |
| load_step | at most 30 mV | 22.4 to 34.2 mV | 37.0 mV (ss, 50 C, 1.5 V, 10 pF) |
| startup_settle | at most 50 us | 123 to 206 us | 280 us (ff, wcs passives, 50 C, 3.3 V, no load, 50 pF); best 105 us |
| startup_peak | at most 1.32 V | at most 1.280 V | 1.301 V (ss, bcs passives, 3.3 V, no load, 10 pF), still met |
| pgood_start | at least 1.14 V | 1.105 V | 1.086 V (ff, wcs passives, 1.5 V, 50 uA, 10 pF) |
| pgood_start_high | at most 1.26 V | 1.280 V | 1.301 V (ss, bcs passives, 3.3 V, no load, 10 pF) |
| pgood_brownout | at least 1.14 V | 0.817 V | 0.798 V (ff, wcs passives, 50 uA); one run gave no figure, below |
| pgood_brownout_high | at most 1.26 V | 1.903 V | 1.893 V (ff, wcs passives, 50 uA) |
| refok_vref | at most 2 % | at most 1.64 % | at most 1.35 % |
| reference_low_rail | at most 1 % | at most 0.31 % | at most 0.04 % |

Two cases break what the locked corners pass, and both stay listed here and in Open points; neither is a row of the configuration, whose CPU time is already over its budget (CI budget):

- phase_margin at ff with wcs passives, 50 C, 3.3 V, 50 uA, 10 pF: 44.7 deg against 45. It was not analysed apart; at 50 uA the margin is set where the crossover reaches the buffer's common-gate pole (Loop design).
- The brownout at ff with wcs passives, 50 C, no load, 10 pF gave no figure: PGOOD was not high at the end of the run, 348 us after VRAW came back. In a rerun of the deck the reference's kick fired again on the return (VREF to 0.924 V), VOUT rose to 1.894 V, came down slowly (1.152 V at 300 us) and went on down to 1.079 V by 459 us, under PGOOD's threshold; the trim's state in that run was not looked at. The kick disarmed by state (review of the supply-step change, case Z2) is the fix.

vout, pgood_start and pgood_start_high move by up to some 2 % of VOUT beyond the locked corners at the passive crossings; VREF itself was not read there. The worst startup_settle (280 us) was not analysed apart.

## Open points for the next parts

- load_step misses by up to 43 %: the buffer's gain must rise by some 40 % without losing the margin at 50 uA (Load-step budget). More stack current at load, with the two sides kept equal, would lift the common-gate pole; the layout must keep G, SN and SP small (design review, case Y6).
- startup_settle misses at every point (Attempt 3 on the start-up rows): the reference's own settling after its kick, some 70 us at ss_cold and fs_cold, 3.3 V, sets it; a kick that ends on the core's current, tried in a study, did not start at every corner.
- The release and RUN edges kick the reference: PG moves by some 1 mV and VREF by about 1 % for some 20 us (fs_cold, 3.3 V), through the drains of the switched copies of PG and through CSS when MRS ties RX to VREF.
- The start-up's release still aborts runs with a time step too small (Transient rows): in `.ci/run` on a clean clone of commit 2ea23e7 95 times at 52 of the 100 points of the startup, ref, lowrail, slowramp and dip benches, and 4 times in event runs; the benches run them again under other settings. The settled benches no longer run the start-up (The warm start); before, about half of all transient runs aborted. A user's top-level run with large steps will meet the same. An aborted attempt costs more than a whole 600 us run (5.8 s against some 2.7 s alone; ngspice spent 1,212 iterations on the last time point), so the aborts set much of CI's time. In one aborted run (tt, 3.3 V, mismatch sample 12) the abort fell as DT fell through MA1's threshold, with RB at 0.65 V and REFOK not yet moving. 100 fF on every node of the schematic (not the devices' own nodes) left none of 48 aborting decks aborting; on tag_buffer's or tag_pgood's nodes alone 6 each, on both 2, and on any smaller set tried 15 to 32; gmin=1e-10, itl4=40, trtol=1, maxord=1 and chgtol=1e-16 did not help (runs of the dc bench's deck to 200 us outside CI). No single node was found. In the 252 decks of the dc bench under its first setting, to 200 us (runs outside CI on the netlist of commit d500e89), 41 aborted; with the fast-bias branches of tag_buffer (MPBB, MNDB, MNPC, MPDF, MPP and MRD) also cut at their rail by a switch, so that those branches stop at the release in place of slewing to a rail, 55 aborted (between 87 and 180 us), so those slewing nodes are not the cause. Every abort names node A, which is the first node of ngspice's list. A maximum step of 5 us aborted 85 times in the same 252 decks and 0.5 us 24 times, but the 0.5 us runs cost more than the retries they save (CI budget).
- The supply-step rows miss in attempt 1 (section Attempt 1 on the supply-step rows): the injector's dead band of some 0.15 V lets the first part of each edge reach G, VREF moves some 5 % through a 1.5 V step, the kick is only clamped on A and not held at ss_cold at 3 V/us (case R4-2), the injector's node QI and the mirror PI are left away from rest for some 10 us after a fall (case R4-6), and its rest current is 5.5 nA at tt and some 35 nA at ff_hot, 3.3 V (case R4-9). A direction for attempt 2: MCP's gate held to VSS rather than VRAW through the step (a capacitor to VSS and a slow path to VBP), so that a rise leaves MCP's Vsg alone. The detector of lost core current (MLD, MAD, MKL, section The return from a dip) sets the hold latch but gets no current from MLD below some 0.5 V, so the kick stays clamped on A and is not switched by the latch alone.
- A rise from 1.5 to 3.3 V in 0.1 us at ss_cold fires the kick, and MKS sets the latch, but the flood speeds MDC's charge of CD, so REFOK releases the latch some 7 us later with VREF still near 3 V, and VOUT reaches 3.21 V at 50 uA (runs outside CI on the netlist of commit 287aed9; 3.299 V with no load before and after the change in the reviewer's runs). The rows' edges are 1 us.
- Dips that do not take the core's current: a return to 3.0 V from 10 us at 1.0 V reads up to 1.350 V and from 1.1 V up to 1.406 V, 4 of 10 points over 1.32 V each (section The return from a dip). VREF rises by up to 10 % on a return of some 2 V, as on the supply-step rows, and the hold latch is not set. These edge peaks move by tens of mV with the solver's steps (1.476 V against 1.399 V at ss_cold, no load, from 1.1 V, on netlists that differ only in MDLL and MDLZ, with Z at most 0.29 V there). They are not rows; they close with line_step_peak and line_step_vref.
- 10 fF more on every node moves line_step_vref from 5.2 to 7.5 % and line_step_low from 1.139 to 1.099 V at fs_cold, no load, 10 pF (The warm start). PG follows VRAW through CPG against its capacitance to nodes that do not follow VRAW, so the layout's wiring on PG counts against CPG, and CPG is sized again on the extracted netlist.
- The trim holds while VOUT is out of the window once PGOOD has been high (Attempt 3, second part), so it no longer winds up in a dip after start-up (cases Y2, Q1); a dip before the first PGOOD still lets it run. Power-good (Attempt 3 on the power-good rows): the headroom detector falls at 1.03 to 1.30 V against about 1.35 V; the rate detector is not drawn; the upper comparator cannot see a VOUT that rises with a kicked VREF. The pass gate held to VRAW on a fall (case Z3) and the kick disarmed (Z2) come before the brownout's power-good rows can be met. PGOOD rises some 45 us after VOUT enters the window, which the rectifier's cold_start row (100 us) will pay for.
- The over-voltage sink is not resized for C_D: MOV sinks up to some 1.3 uA (133 times the 10 nA that its comparator can give the diode MOD), some 8 mV/us on 168 pF.
- The supply rejection at 1 MHz is 5.3 dB (stretch row psrr_1mhz).
- Crossings (section Crossings): phase_margin is 44.7 deg at ff with wcs passives, 50 C, 3.3 V, 50 uA, 10 pF, and the brownout at ff with wcs passives, no load, leaves PGOOD low at the end of its run.
