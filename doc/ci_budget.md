# CI budget

CI must end within 60 minutes on a machine of 2 to 8 cores. `.ci/run` installs the Python packages, builds every layout, netlists the xschem schematics, runs pytest and the structure check, then runs `signoff run` on each configuration in `signoff/` one after another.

The primitive library and the tag regulator's schematic exist at this commit. The regulator is measured on its schematic, since its layout is not drawn yet: its configuration now runs the dc, line and loop benches at every locked corner and in the 40 mismatch samples of vout_mismatch, besides the reference's benches. The figures below are from `.ci/run` on a clean clone of commit 1e867f6 with an empty HOME, once on a machine with 8 cores and once pinned to two of its cores by `taskset -c 0,1`. The check times are those that signoff printed.

| configuration | wall time, 8 cores | wall time, 2 cores | CPU time | rows that miss |
|---|---|---|---|---|
| whole `.ci/run` | 2 min 32 s | 6 min 36 s | 942 s (8 cores), 740 s (2 cores) | none binding outside the pending list |
| pytest (269 tests, some with ngspice transients) | 19 s | 18 s | | |
| primitives (`signoff run`), spec check | 12 s | 41 s | | stretch row rarray_mismatch (0.68 % against 0.5 %) |
| tag_regulator (`signoff run`, schematic only), spec check | 107 s | 328 s | | vout at ss_cold and ff_hot (pending); stretch rows vref_mismatch, vref_cold, vref_room, vref_hot and reference_settle |
| rectifier, otp_read | not built | | | |

The tag_regulator configuration makes about 420 ngspice runs: 252 of the dc bench (90 for vout, 160 for vout_mismatch, 2 for iq), 10 of the line bench, 60 of the loop bench (each two ngspice runs: a settling transient and the AC probe) and 75 of the reference's benches. A dc run is a 500 us transient of the whole block and takes about 1.5 s on one core; the line run is 1.3 ms. With all runs in one configuration the regulator takes some 5.5 minutes of the 2-core CI, and the whole CI under 7 minutes of its 60.

A first 2-core run of this configuration did not finish in 20 minutes: every dc run took 40 s in place of 1.5 s. ngspice's own default starts a second thread that spins while it waits, which the environment's OMP_NUM_THREADS does not stop, and two runs on two cores then starve each other. The init file that `akis.benchsim` writes for the command benches now sets `num_threads=1`, as signoff does for its own decks; the figures above are after that change (commit 1e867f6).

The size variants of the primitives are extracted with capacitance only. With wire resistance, Magic took 191 s on the 100 um wide rppd array and 50 s on the 1 mm long one, which put the configuration over 5 CPU-minutes (343 s of CPU in one run).
