# Primitive library

The primitives are the matched structures that every AKIS block is built from. Each one is drawn by `akis.primitives` on our own device generators (`akis.devices`) and written together with its SPICE netlist, so LVS compares the layout with the netlist that the same code wrote. All devices are the SG13G2 3.3 V ones: sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim.

## Cells

| cell | contents | ports |
|---|---|---|
| prim_mirror | hv nmos 1:4 mirror, W/L = 8/8 um per finger, row D B B A B B D, ptap ring | IIN, IOUT, VSS |
| prim_pair | hv nmos pair, W/L = 10/4 um per finger, ABBA over BAAB, four fingers a side, ptap ring | DA, DB, GA, GB, S, VSS |
| prim_rarray | two rppd resistors of 8 units (w = 1 um, l = 10 um), ABBAABBA twice, one dummy unit at each end, ptap ring | A1, A2, B1, B2, VSS |
| prim_carray | two cap_cmim of 4 units (10 x 10 um), ABBA over BAAB, in a ring of 16 dummy units, ptap ring | TA, TB, BOT, VSS |
| prim_guard | hv nmos (2/1 um, 2 fingers) in a ptap ring beside an hv pmos (2/1 um, 2 fingers) in an ntap ring | ND, NG, NS, VSS, PD, PG, PS, VDD |

Every port is a Metal1 pin with its label in the top cell. VSS is the ptap ring and the substrate, and VDD in prim_guard is the ntap ring and its NWell.

## Drawing

A MOS row is a set of diffusion islands with gate fingers between the strips. Gates are joined on Metal2 buses above the row and sources and drains on buses below it, with one bus per net, so no two nets cross on one layer. A net that appears above and below is joined by a Metal1 column at the right end. ThickGateOx covers the whole row, gate contacts sit on poly outside the active area, and the tap rings are kept outside the oxide.

- prim_mirror has the reference finger A in the middle of four output fingers. An odd count cannot share every diffusion, so the row is split into two islands left of A. The dummies sit between VSS strips with their gates at VSS, so they are fully shorted.
- prim_pair shares the common source between A and B fingers. Each end dummy shares its drain strip with the end finger, and its gate is at VSS, so it is off and its source and drain are the same net.
- prim_rarray units are straight vertical strips, never bent, joined in series through their heads. Each resistor alternates its joins between the top and the bottom. The joins run on Metal2 tracks, one track for each resistor on each side, so the A and B wires have nearly equal length. The dummy units have both heads tied to the ring.
- prim_carray shares one bottom plate (BOT) across all 24 units. The top plates are routed in TopMetal1, with two Metal5 risers between the middle columns for the crossings. The whole routing is symmetric under a half turn about the array centre, which swaps A and B. This gives both capacitors the same wiring capacitance to the bottom plate. Each dummy's top plate is shorted to the bottom plate by a TopVia1 on its outer side.

Generator sizes are checked before anything is drawn. A width, length or count under a rule's minimum, a size off the 5 nm grid, a cap_cmim unit under 1.3 um2 (MIM.f), zero fingers or an unknown device kind raises `RuleError`, and the message names the parameter and the rule.

Every coordinate is on the 5 nm grid, centres included. The centre of a span that is an odd multiple of 5 nm is taken half a step down, and a box with any edge off the grid stops the build with `GridError`, so a cut is always drawn at exactly its rule size. A cap_cmim top plate narrower than TM1.a gets a TopMetal1 of at least 1.64 um, grown evenly on both sides, and the array's leads, track and lane then take the plate's width. At their own sizes the five library cells come out as before the grid fix (a layer by layer XOR against commit 00f3c41 is empty, and the netlists are equal).

## Size variants

signoff/primitives.toml also lists each primitive at fixed sizes, as the size_* cells of `akis.primitives.SIZES`. They are the seven sizes of review case P1, which failed the kit's DRC before the grid fix, each parameter at its minimum and near its maximum, and odd multiples of the grid. They go through DRC, LVS and extraction with the library cells, and `make structure` checks each one against its primitive's expectations. No bench reads them, so their extraction keeps capacitance only, because wire resistance of the 100 um wide rppd array took Magic over 3 minutes. The test `tests/test_sizes.py` builds every cell and fails on any point off the grid or any cut (Cont, Via1 to Via4, TopVia1, Vmim) that is not a square of its rule size, ahead of the kit's DRC.

prim_guard has no upper bound on its finger count, so 32 fingers stand in for its maximum. At w = 1.14 um a cap_cmim unit needs l of at least 1.145 um to meet MIM.f.

Results of `signoff run signoff/primitives.toml` in `.ci/run` on a clean clone of commit eb7119c (SIGNOFF PASS):

| cell | primitive | w (um) | l (um) | fingers | DRC | LVS | area (um2) |
|---|---|---|---|---|---|---|---|
| size_mirror_w9400_l7085 | prim_mirror | 9.4 | 7.085 | | clean | 7 devices, 3 ports match | 966 |
| size_mirror_w300_l450 | prim_mirror | 0.3 | 0.45 | | clean | 7 devices, 3 ports match | 91 |
| size_mirror_w9995_l9995 | prim_mirror | 9.995 | 9.995 | | clean | 7 devices, 3 ports match | 1,348 |
| size_mirror_w1005_l455 | prim_mirror | 1.005 | 0.455 | | clean | 7 devices, 3 ports match | 100 |
| size_pair_w3395_l5815 | prim_pair | 3.395 | 5.815 | | clean | 12 devices, 6 ports match | 939 |
| size_pair_w300_l450 | prim_pair | 0.3 | 0.45 | | clean | 12 devices, 6 ports match | 197 |
| size_pair_w9995_l9995 | prim_pair | 9.995 | 9.995 | | clean | 12 devices, 6 ports match | 2,390 |
| size_pair_w4445_l1235 | prim_pair | 4.445 | 1.235 | | clean | 12 devices, 6 ports match | 418 |
| size_rarray_w1015_l29045 | prim_rarray | 1.015 | 29.045 | | clean | 18 devices, 5 ports match | 1,126 |
| size_rarray_w500_l500 | prim_rarray | 0.5 | 0.5 | | clean | 18 devices, 5 ports match | 161 |
| size_rarray_w99995_l500 | prim_rarray | 99.995 | 0.5 | | clean | 18 devices, 5 ports match | 13,199 |
| size_rarray_w500_l999995 | prim_rarray | 0.5 | 999.995 | | clean | 18 devices, 5 ports match | 22,310 |
| size_rarray_w2505_l10005 | prim_rarray | 2.505 | 10.005 | | clean | 18 devices, 5 ports match | 978 |
| size_carray_w11125_l13560 | prim_carray | 11.125 | 13.56 | | clean | 24 devices, 4 ports match | 8,563 |
| size_carray_w9175_l5325 | prim_carray | 9.175 | 5.325 | | clean | 24 devices, 4 ports match | 4,677 |
| size_carray_w16765_l22655 | prim_carray | 16.765 | 22.655 | | clean | 24 devices, 4 ports match | 16,323 |
| size_carray_w1140_l1145 | prim_carray | 1.14 | 1.145 | | clean | 24 devices, 4 ports match | 1,498 |
| size_carray_w1140_l74995 | prim_carray | 1.14 | 74.995 | | clean | 24 devices, 4 ports match | 12,972 |
| size_carray_w74995_l74995 | prim_carray | 74.995 | 74.995 | | clean | 24 devices, 4 ports match | 160,215 |
| size_carray_w1645_l2005 | prim_carray | 1.645 | 2.005 | | clean | 24 devices, 4 ports match | 1,696 |
| size_guard_w1235_l9665_f5 | prim_guard | 1.235 | 9.665 | 5 | clean | 10 devices, 8 ports match | 797 |
| size_guard_w300_l450_f1 | prim_guard | 0.3 | 0.45 | 1 | clean | 2 devices, 8 ports match | 74 |
| size_guard_w9995_l9995_f32 | prim_guard | 9.995 | 9.995 | 32 | clean | 64 devices, 8 ports match | 10,875 |
| size_guard_w2005_l455_f3 | prim_guard | 2.005 | 0.455 | 3 | clean | 6 devices, 8 ports match | 126 |

Once outside CI, at the same commit, 100 more sizes drawn at random within the accepted ranges (60 over the whole ranges and 40 with small capacitor and resistor units, Python's `random` with seeds 20261222 and 7) went through the kit's DRC and signoff's LVS, and all were clean. The script that drew them was a one-off and is not kept, so that probe is not repeated in CI.

## Structure check

LVS drops shorted dummies and treats tap rings as wires, so it cannot see a missing dummy or ring. `python3 -m akis.checks.structure GDS ...` reads the GDS and fails when a required ptap or ntap ring is missing or open, when a ring lacks a closed Metal1 cover, when the largest contact-free stretch along a ring exceeds 1.0 um, or when a MOS or rppd row has no dummy at either end. A dummy is an end finger or strip whose gate or heads trace to the ring net. The planted faults `guard_ring_deleted` and `dummy_deleted` each patch prim_mirror in a copy, and the check fails on both. `make structure` runs it on the five library cells and on every size_* cell, each held to the expectations of its primitive.

## Benches

| bench | measures | figures printed |
|---|---|---|
| mirror | 1 uA into IIN, IOUT held at V(IIN) by the bench | iout_ua, ratio_error (%) |
| pair | each side diode connected at 1 uA, common source at VSS | vgs_a, offset (mV) |
| rarray | both resistors from VDD to 0 V, body at VSS | ra_kohm, rb_kohm, ratio_error (%) |
| carray | 1 V AC on one top plate, the other top plate at 0 V, current sensed at a grounded BOT | ca_ff, cb_ff, ratio_error (%) |

The benches run on the netlists extracted with wiring resistance and capacitance (`parasitics = "rc"`). The carray bench senses only top-to-bottom capacitance, which the row asks for. Capacitance from a top plate to the substrate does not enter it.

Each bench is also run with ngspice on the schematic netlist at tt in `tests/test_benches.py`, against a hand figure derived from the kit's model equations. Deliberately unequal netlists (3 of 4 output fingers, 4:3 pair fingers, 3 of 4 capacitor units) must give the hand figure of their error. That test run gave:

| figure | hand | simulated |
|---|---|---|
| mirror iout_ua | 4.0 | 4.000 |
| mirror ratio_error, 3 output fingers | 25 % | 25.0 % |
| pair offset, 4:3 fingers (moderate inversion) | 12.9 mV | 13.9 mV |
| rarray ra_kohm | 21.11 | 21.11 |
| carray ca_ff | 606.4 | 606.4 |

## Results

The figures below are from `signoff run signoff/primitives.toml` on a clean clone of commit 19d6dc4 (SIGNOFF PASS). The run on commit eb7119c, with the size variants, gave the same figures, areas and wiring capacitances for the five library cells. The binding rows are the worst over tt, ss_cold and ff_hot on the extracted netlists. The mismatch rows are 3 sigma over 40 fixed-seed samples at tt.

| row | limit | figure | corner |
|---|---|---|---|
| mirror_ratio | 1.0 % | 0.0199 % | ss_cold |
| pair_offset | 0.5 mV | 0.0011 mV | ff_hot |
| rarray_ratio | 0.1 % | 0.0150 % | ff_hot |
| carray_ratio | 0.5 % | 1.8e-8 % | ss_cold |
| mirror_mismatch (stretch) | 4.0 % | 2.65 % | tt |
| pair_mismatch (stretch) | 3.0 mV | 1.84 mV | tt |
| rarray_mismatch (stretch) | 0.5 % | 0.68 %, missed | tt |
| carray_mismatch (stretch) | 0.3 % | 0.21 % | tt |

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
| prim_mirror | 980 | 66.7 |
| prim_pair | 1,182 | 91.4 |
| prim_rarray | 523 | 43.2 |
| prim_carray | 6,666 | 100.0 |
| prim_guard | 127 | 5.7 |

The rarray mismatch stretch row misses. Its spread is set by the rppd model's mismatch on 8 units of 1 x 10 um per resistor, which the architecture fixes. Meeting 0.5 % would take about 1.9 times the body area per resistor. The row gates nothing and stays printed. The carray ratio is zero to rounding because the half-turn symmetry makes both wirings identical.

prim_guard has no bench. It is held by DRC, LVS and the structure check only.

### Crossings

The shortest run of each bench was made once outside CI at crossings of the locked ranges (`make crossings`, configuration `signoff/crossings/primitives.toml`, on commit 19d6dc4). These were ss with res and cap bcs at -30 C, ff with res and cap wcs at 50 C, and ff at 50 C and ss at -30 C with the bench supply at 1.5 V. Every binding row held at all seven corners. The worst rarray_ratio moved to 0.0151 % (ss with bcs passives), and the worst figures of mirror_ratio, pair_offset and carray_ratio stayed at the locked corners given above.
