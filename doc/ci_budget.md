# CI budget

CI must end within 60 minutes on a machine of 2 to 8 cores. `.ci/run` installs the Python packages, builds every layout, runs pytest and the structure check, then runs `signoff run` on each configuration in `signoff/` one after another.

Only the primitive library exists at this commit. Its configuration now carries the 24 size_* cells beside the five library cells. The figures below are from `.ci/run` on a clean clone of commit eb7119c with an empty HOME, once on a machine with 8 cores and once pinned to two of its cores by `taskset -c 0,1`.

| configuration | wall time, 8 cores | wall time, 2 cores | CPU time | rows that miss |
|---|---|---|---|---|
| whole `.ci/run` | 28 s | 57 s | 98 s (8 cores), 96 s (2 cores) | none binding |
| primitives (`signoff run`) | 14 s | 44 s | 85 s (8 cores), 82 s (2 cores) | stretch row rarray_mismatch (0.68 % against 0.5 %) |
| tag_regulator, rectifier, otp_read | not built | | | |

The primitives signoff run was also timed alone at the same commit, in the working tree on 8 cores and in the 2-core clone after its CI run. The primitives stay well inside their budget of 5 CPU-minutes.

The size variants are extracted with capacitance only. With wire resistance, Magic took 191 s on the 100 um wide rppd array and 50 s on the 1 mm long one, which put the configuration over 5 CPU-minutes (343 s of CPU in one run).
