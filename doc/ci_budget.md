# CI budget

CI must end within 60 minutes on a machine of 2 to 8 cores. `.ci/run` installs the Python packages, builds every layout, runs pytest and the structure check, then runs `signoff run` on each configuration in `signoff/` one after another.

The primitive library and the tag regulator's reference exist at this commit. The reference is measured on its schematic, since its layout is not drawn yet. `.ci/run` now also netlists the xschem schematics and runs the tests of `akis.theory`, the device data, the sizing (one of them a 200 us ngspice transient) and the netlist check. The figures below are from `.ci/run` on a clean clone of commit c50355f with an empty HOME, once on a machine with 8 cores and once pinned to two of its cores by `taskset -c 0,1`.

| configuration | wall time, 8 cores | wall time, 2 cores | CPU time | rows that miss |
|---|---|---|---|---|
| whole `.ci/run` | 29 s | 68 s | 107 s (8 cores), 114 s (2 cores) | none binding outside the pending list |
| primitives (`signoff run`) | 14 s | 44 s | 85 s (8 cores), 82 s (2 cores) | stretch row rarray_mismatch (0.68 % against 0.5 %) |
| tag_regulator (`signoff run`, schematic only) | 5 s | 15 s | 32 s (8 cores), 28 s (2 cores) | stretch rows vref_mismatch, vref_cold, vref_room, vref_hot, reference_settle, reference_slow_start and reference_restart; every binding row but reference_low_rail/schematic is pending |
| rectifier, otp_read | not built | | | |

The tag_regulator run was timed alone in the working tree at commit d430d9e, which added the slowramp and dip benches, on 8 cores and pinned to two. It makes 30 transients of the tc bench, 45 of the ref bench (40 of them mismatch samples) and 5 each of the lowrail, slowramp and dip benches, each of 200 us to 2 ms on a netlist of 20 devices. The regulator's budget is 45 CPU-minutes, so this leaves nearly all of it for the amplifier, loop and transient benches.

The primitives row keeps its figures from commit eb7119c, where its signoff run was timed alone in the working tree on 8 cores and in the 2-core clone after its CI run. The primitives have not changed since, and they stay well inside their budget of 5 CPU-minutes.

The size variants are extracted with capacitance only. With wire resistance, Magic took 191 s on the 100 um wide rppd array and 50 s on the 1 mm long one, which put the configuration over 5 CPU-minutes (343 s of CPU in one run).
