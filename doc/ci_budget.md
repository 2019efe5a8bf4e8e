# CI budget

CI must end within 60 minutes on a machine of 2 to 8 cores. `.ci/run` installs the Python packages, builds every layout, runs pytest and the structure check, then runs `signoff run` on each configuration in `signoff/` one after another.

Only the primitive library exists at this commit. The figures below are from `.ci/run` on a clean clone of commit 19d6dc4, on a machine with 8 cores, with an empty HOME.

| configuration | wall time, 8 cores | wall time, 2 cores | CPU time | rows that miss |
|---|---|---|---|---|
| whole `.ci/run` | 14 s | 30 s | 50 s | none binding |
| primitives (`signoff run`) | 8 s | not timed alone | 44 s | stretch row rarray_mismatch (0.68 % against 0.5 %) |
| tag_regulator, rectifier, otp_read | not built | | | |

The 2-core figure was taken with the whole run pinned to two cores by `taskset -c 0,1`. The primitives signoff run was also timed alone in the working tree at the same commit, where it used 44 s of CPU in 8 s of wall time, so it spread over about 5 to 6 cores.
