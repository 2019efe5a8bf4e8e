# CI budget

CI must end within 60 minutes on a machine of 2 to 8 cores. `.ci/run` installs the Python packages, builds every layout, netlists the xschem schematics, runs pytest and the structure check, then runs `signoff run` on each configuration in `signoff/` one after another.

The primitive library and the tag regulator's schematic exist at this commit. The regulator is measured on its schematic, since its layout is not drawn yet: its configuration runs the dc, line and loop benches and the transient benches (startup, brownout, load, psrr, ripple) at every locked corner and in the 40 mismatch samples of vout_mismatch, besides the reference's benches. The 2-core figures are from `.ci/run` on a clean clone of commit 1ba5039, pinned to two cores by `taskset -c 0,1`, with an empty HOME; that commit has the same benches as this one and a slightly larger power-good block, and the brownout run is now 700 us long in place of 500 us. The 8-core figures are from `.ci/run` on a clean clone of commit 94970d0, which has this commit's circuit and benches. The check times are those that signoff printed.

| configuration | wall time, 8 cores | wall time, 2 cores | CPU time | rows that miss |
|---|---|---|---|---|
| whole `.ci/run` | 3 min 4 s | 12 min 40 s | 1,148 s (8 cores), 1,363 s (2 cores) | none binding outside the pending list |
| tag_regulator (`signoff run`, schematic only), spec check | 135 s | 686 s | | vout at ss_cold and ff_hot, every transient row (pending); stretch rows psrr_1mhz, vref_mismatch, vref_cold, vref_room, vref_hot and reference_settle |
| primitives (`signoff run`), spec check | 9 s | 37 s | | stretch row rarray_mismatch (0.68 % against 0.5 %) |
| rectifier, otp_read | not built | | | |

The tag_regulator configuration makes about 530 ngspice runs: 252 of the dc bench, 10 of the line bench, 60 of the loop bench and 10 of the psrr and ripple benches (each two runs, a settling transient and a small-signal analysis), 40 of the startup bench (400 us each), 10 of the brownout bench, 20 of the load bench (800 us) and 75 of the reference's benches. With the transient rows it takes some 11 of the 2-core CI's 13 minutes, and the whole CI stays well inside its 60.

A first 2-core run of this configuration did not finish in 20 minutes: every dc run took 40 s in place of 1.5 s. ngspice's own default starts a second thread that spins while it waits, which the environment's OMP_NUM_THREADS does not stop, and two runs on two cores then starve each other. The init file that `akis.benchsim` writes for the command benches now sets `num_threads=1`, as signoff does for its own decks; the figures above are after that change (commit 1e867f6).

The size variants of the primitives are extracted with capacitance only. With wire resistance, Magic took 191 s on the 100 um wide rppd array and 50 s on the 1 mm long one, which put the configuration over 5 CPU-minutes (343 s of CPU in one run).
