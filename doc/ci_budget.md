# CI budget

CI must end within 60 minutes on a machine of 2 to 8 cores. `.ci/run` installs the Python packages, builds every layout, netlists the xschem schematics, runs pytest and the structure check, then runs `signoff run` on each configuration in `signoff/` one after another.

The primitive library and the tag regulator's schematic exist at this commit. The regulator is measured on its schematic, since its layout is not drawn yet: its configuration runs the dc, line and loop benches and the transient benches (startup, brownout, load, psrr, ripple) at every locked corner and in the 40 mismatch samples of vout_mismatch, besides the reference's benches. The 8-core figures are from `.ci/run` on a clean clone of commit 37be91f with an empty HOME; the 2-core figures are from `.ci/run` on a clean clone of commit 01fad60, pinned to two cores by `taskset -c 0,1`, which has the same circuit and benches. The check times are those that signoff printed.

| configuration | wall time, 8 cores | wall time, 2 cores | CPU time | rows that miss |
|---|---|---|---|---|
| whole `.ci/run` | 7 min 36 s | 24 min 10 s | 2,653 s (8 cores), 2,754 s (2 cores) | none binding outside the pending list |
| tag_regulator (`signoff run`, schematic only), spec check | 310 s | 1,290 s | under 44 CPU-minutes | vout at ss_cold and ff_hot, load_step, every start-up and power-good row (pending); stretch rows psrr_1mhz, vref_mismatch, vref_cold, vref_room, vref_hot and reference_settle |
| primitives (`signoff run`), spec check | 12 s | 43 s | | stretch row rarray_mismatch (0.68 % against 0.5 %) |
| pytest | 120 s | 108 s | | 3 listed misses (xfail) |
| rectifier, otp_read | not built | | | |

The tag_regulator configuration makes about 530 ngspice runs: 252 of the dc bench, 10 of the line bench, 60 of the loop bench and 10 of the psrr and ripple benches (each two runs, a settling transient and a small-signal analysis), 40 of the startup bench, 10 of the brownout bench, 20 of the load bench and 75 of the reference's benches. The current buffer's trim made the benches that need the settled block read it 1.5 ms after the ramp in place of 0.5 ms (Tag regulator sizing, section Transient rows), which took the whole `.ci/run` from 1,148 s of CPU on the Miller design (commit 94970d0) to 2,653 s; the configuration's share is under 44 CPU-minutes, inside its 45 in the architecture's budget (design review, case T5). The second methods of the regulator's bench figures add some 40 s to pytest. On two cores the whole CI takes 24 minutes, which leaves some 36 of its 60 for the rectifier and OTP read configurations.

A first 2-core run of this configuration did not finish in 20 minutes: every dc run took 40 s in place of 1.5 s. ngspice's own default starts a second thread that spins while it waits, which the environment's OMP_NUM_THREADS does not stop, and two runs on two cores then starve each other. The init file that `akis.benchsim` writes for the command benches sets `num_threads=1`, as signoff does for its own decks (commit 1e867f6).

The size variants of the primitives are extracted with capacitance only. With wire resistance, Magic took 191 s on the 100 um wide rppd array and 50 s on the 1 mm long one, which put the configuration over 5 CPU-minutes (343 s of CPU in one run).

## With the start-up sequence (commits 58564b3 and 13cb817)

`signoff run signoff/tag_regulator.toml` on the tree of commit 58564b3, on 8 cores, took 18 min 30 s of wall time and 143 CPU-minutes (user time of the command, outside CI), against under 44 CPU-minutes before. The configuration is now over its 45 CPU-minutes, and on two cores it alone would take some 72 minutes, over CI's 60: this is open. Three things add to it: the startup and ref benches run at two maximum steps, the ref bench in the 40 mismatch samples, and 221 of some 600 ngspice runs aborted at the start-up's release and ran again under another setting (Tag regulator sizing, section Transient rows); the runs with the sequence also take more time steps around its edges, which was not measured apart. The whole `.ci/run` on a clean clone of commit 13cb817 on 8 cores was started at the end of the session; its time is not recorded here.

## With the keeper of DL and the shorter benches (commits 421ce4b and a265336)

The benches that need the settled block now read it 600 us after the ramp (the keeper of DL ends the late kick that set 1.5 ms; Tag regulator sizing, section Transient rows), the startup bench runs for 450 us, the load step and the brownout run their event from the settled state, and the runs whose only product is a DC state start with 30 fF on every node, which aborts less often.

| run | wall time | CPU time (user) | what it ran |
|---|---|---|---|
| `.ci/run` on a clean clone of commit a265336, empty HOME, pinned to 6 cores (`taskset -c 2-7`) | 24 min 58 s | 120 min | all of CI: pytest 290 s (296 passed, 3 listed misses), primitives SIGNOFF PASS, tag_regulator SIGNOFF OPEN with only pending rows failing; the tag_regulator spec check took 1,163 s |
| `signoff run signoff/tag_regulator.toml` on the tree of commit 421ce4b, pinned to 2 cores (`taskset -c 0,1`), while the 6-core run above and a 4-minute `.ci/run` of commit 421ce4b (which failed in pytest, see `tests/test_sizing.py`) used the other six | 51 min 9 s | 100 min | the tag_regulator configuration alone |
| `signoff run signoff/tag_regulator.toml` before the 30 fF start (DL's keeper in, 8 cores, outside CI) | 18 min 19 s | 142 min | the same configuration |

Most of the time is still the aborts at the start-up's release: an aborted attempt costs more than a whole 600 us run (5.8 s against some 2.7 s for one deck alone; Tag regulator sizing, Open points). In the 6-core run above 122 of some 600 bench runs ran under a retry setting; the dc bench aborted 96 times in 252 runs, against 260 with 1 fF first.

On two cores the tag_regulator configuration alone took 51 min 9 s in that run, but the machine's other six cores were busy with the two other runs of the table; the run on an otherwise quiet machine, below, took 31 minutes.

## Two cores on a quiet machine (commit d500e89)

`.ci/run` on a clean clone of commit d500e89 (the circuit and benches of commit a265336, with the five supply-step rows of the lock pending), with an empty HOME, pinned to two cores (`taskset -c 0,1`). The other six cores ran at most two ngspice runs of the abort study at a time (Tag regulator sizing, Open points); nothing else ran.

| stage | wall time, 2 cores | what it gave |
|---|---|---|
| whole `.ci/run` | 34 min 50 s (2,090 s), 64.5 CPU-minutes (user) | exit 0 |
| pytest | 167 s | 296 passed, 3 listed misses |
| primitives (`signoff run`): drc, pex, lvs, spec | 25, 26, 26 and 42 s | SIGNOFF PASS |
| tag_regulator (`signoff run`), spec check | 1,863 s | SIGNOFF OPEN, only pending rows failing |

The regulator's figures in `build/signoff/tag_regulator/spec/values.csv` are the same, value for value, as those of a run of the same tree on eight cores (617 s for the spec check and 65 CPU-minutes, with four runs of the abort study beside it for its first five minutes), and both runs aborted and retried the same runs: 208 aborts in 122 bench runs (dc 96 aborts in 41 of 252 runs, startup 27 in 21 of 40, ref 28 in 23 of 45, tc 17 in 13 of its 30 runs of 5 points). So the whole CI ends in 35 minutes on two cores, inside its 60; the 51 minutes above were a loaded machine's.

The configuration is still over its own budget: its spec check took 1,863 s on two cores, some 62 CPU-minutes, against 45 in the architecture's budget (design review, case T5), and the four configurations' 100. Summed over the points of the 8-core run, the benches' wall times were dc 22.7 minutes, startup 18.9, ref 10.6, loop 9.1, load 5.5, tc 4.1 and brownout 3.8 (the rest under 1.3 each). The aborts at the start-up's release cost some 10 CPU-minutes of it: an aborted attempt runs through the whole start-up before it stops (4.6 s to the abort against 5.1 s for a whole run to 200 us, in the study's 252 runs of the dc deck, four at a time). Cheaper settling runs by time step did not help: in the dc bench's 252 decks under the first setting (SETTLING, runs outside CI on commit d500e89, two at a time on a machine running six), a maximum step of 5 us aborted 85 times, 1 us 41 times (as in CI) and 0.5 us 24 times, but the 0.5 us runs that ran took 6.0 s against 4.7 s, so the retries saved do not pay for them; the DC figures of every run that ran agreed within 0.04 mV. The layout's wiring capacitance, or a circuit change at the release that the study has not found, is what is left to cut; the supply-step benches (design review, the supply-step change) and the layout's extraction will add to the configuration, so its CPU time is an open point of the layout's issue.

## With power-good's upper comparator (commit f5322b6)

`signoff run signoff/tag_regulator.toml` on the tree of commit f5322b6, on 8 cores of an otherwise quiet machine (outside CI): 9 min 31 s of wall time (570 s for the spec check) and 72.5 CPU-minutes, against 65 for commit d500e89 in the same setting. The runs aborted 238 times in 140 bench runs, against 208 in 122; the comparator itself adds a few devices to each run. On two cores that is some 35 minutes for this configuration and some 38 for the whole `.ci/run` (the 2-core run above scaled by the CPU time), inside CI's 60 but further over the configuration's 45 CPU-minutes.

The crossings configuration (`make crossings`, outside CI), in its first form with the benches of the binding rows only, took 10 min 46 s and 81 CPU-minutes on 8 cores for the tree of commit 54d55a1 (Tag regulator sizing, section Crossings). It now includes the whole regulator configuration, stretch benches too, and its time in that form has not been measured.

## With power-good's timer and the trim hold (commits a574b54 and 69a5c4c)

`signoff run signoff/tag_regulator.toml` on 8 cores (outside CI; the note says where other runs shared the machine):

| tree | wall time | CPU time (user) | aborts | note |
|---|---|---|---|---|
| commit 69a5c4c | 12 min 12 s | 92.3 CPU-minutes | 341 | the ref bench now runs to 300 us |
| commit a574b54 | 11 min 28 s | 67.7 CPU-minutes | 182 | a review's ngspice runs used three other cores |
| a574b54 with the boost ended at RUN (not committed) | 9 min 30 s | 71.3 CPU-minutes | 224 | |

The rise to 92 CPU-minutes is mostly the dc bench's aborts (166 against 68), not the longer ref bench (its runs' wall times summed to 15.5 minutes against 17.4). In the dc bench's deck at fs_cold, -30 C, 1.5 V every setting but the last aborted within 0.45 us of the ramp's start on the netlist of commit 69a5c4c, so four points (dc at fs_cold, -30 C, 1.5 V with both loads, load at fs_cold, 1.5 V, and tc at fs_cold) ran under the last setting, 100 fF on every node; their figures are within 0.1 mV and 0.01 mV of those of commit a574b54, whose runs needed no last setting. On 32 of the dc bench's decks (every fifth, first setting, outside CI) 10 aborted on the netlist of commit 69a5c4c and 7 on that of commit a574b54; BSTB's gate buffered from GDB by two inverters gave 8, and a third input PN on BSTB's NAND moved the deck above's abort from 0.32 to 121 us. No change to the circuit was kept for it.

Measured on two cores: `.ci/run` on a clean clone of commit 35272da (the circuit and benches of commit 69a5c4c), empty HOME, pinned to two cores (`taskset -c 0,1`), took 54 min 7 s and 100.5 CPU-minutes (user), and passed: pytest 297 passed and 4 listed misses in 300 s, primitives SIGNOFF PASS, tag_regulator SIGNOFF OPEN with only pending rows failing, its spec check 2,898 s with 341 aborts. For its first 20 minutes a review's ngspice runs used two other cores, and for its last 14 minutes a `signoff run` of the next commit used the other six. That leaves some 6 minutes of CI's 60 on two cores; the configuration is at twice its 45 CPU-minutes (design review, case T5), and the aborts are what to cut first.

With the boost's fading end and the latch's capacitors (commit a08187c), `signoff run signoff/tag_regulator.toml` pinned to six cores (`taskset -c 2-7`) while the 2-core `.ci/run` above used the other two took 17 min 20 s and 100.6 CPU-minutes, with 318 aborts.

`.ci/run` on clean clones with an empty HOME, on the circuit of commit a08187c:

| clone | cores | wall time | CPU time (user) | what ran beside it | result |
|---|---|---|---|---|---|
| commit 9a5bd2d | two (`taskset -c 0,1`) | 58 min 55 s | 110.4 CPU-minutes | for some 47 of its minutes, the two 6-core runs of this table on the other six cores | green; tag_regulator spec check 3,193 s |
| commit 9a5bd2d | six (`taskset -c 2-7`) | 23 min 45 s | 113.6 CPU-minutes | the 2-core run | green; pytest 298 passed, 3 listed misses; tag_regulator spec check 1,106 s, 318 aborts |
| commit fc5069a | six (`taskset -c 2-7`) | 23 min 29 s | 110.5 CPU-minutes | the 2-core run, for its first 34 minutes | green; values.csv the same as that of the run of a08187c |

So on two cores CI now ends just inside its 60 minutes on a loaded machine (54 min 7 s for commit 35272da with less beside it). This is open: the next change that adds runs or aborts takes the 2-core CI past 60 minutes, and the aborts (some 320 per run, each costing nearly a whole run) are the first thing to cut, before the supply-step benches and the layout's extraction come in.

## With the supply-step path and the linestep bench (commit 9efa22e)

The linestep bench adds 20 runs (a 600 us settle and an 862 us event at the 0.1 us step) and the brownout bench a second dip from the same settled state at its 10 points; pytest adds the linestep's second reader and two charge checks on a copy of the netlist without the supply-step path (some 2 minutes).

| run | cores | wall time | CPU time (user) | what ran beside it | result |
|---|---|---|---|---|---|
| `signoff run signoff/tag_regulator.toml` on the tree of 9efa22e (before the commit, outside CI) | eight | 18 min 57 s | 109.4 CPU-minutes | a few scratch runs and a review's runs on two cores | the figures of Tag regulator sizing, section Measured rows |
| `.ci/run` on a clean clone of commit 9efa22e, empty HOME | six (`taskset -c 2-7`) | 26 min 0 s | | the 2-core run below | failed: pytest 310 passed and 3 listed misses, primitives SIGNOFF PASS, tag_regulator spec check 1,168 s with 343 aborts (13 in the linestep and brownout benches), but the commit's `signoff/pending` did not yet carry the supply-step rows' schematic misses, so the configuration ended in FAIL; its values.csv is the same as that of the run above |

| `.ci/run` on a clean clone of commit 9efa22e, empty HOME | two (`taskset -c 0,1`) | 69 min 45 s | | the 6-core runs of this table on the other six cores for all of its time | failed as the 6-core run of 9efa22e, for the same reason; pytest 310 passed in 367 s, tag_regulator spec check 3,753 s; values.csv the same as the 6-core runs' |
| `.ci/run` on a clean clone of commit 456739b (9efa22e with the pending rows and the notes), empty HOME | six (`taskset -c 2-7`) | 30 min 16 s | | the 2-core run above | green: pytest 310 passed and 3 listed misses, primitives SIGNOFF PASS, tag_regulator SIGNOFF OPEN with only pending rows failing, spec check 1,379 s; values.csv the same as that of the tree run above |

The configuration's CPU time rose from some 101 to 109 CPU-minutes, over twice its 45 CPU-minutes (design review, case T5). On two cores the whole CI took 69 min 45 s with the other six cores busy for all of it, over CI's 60 minutes; the same CI took 54 to 59 minutes before this change in similar company. This is open and is the first thing for the next change: the aborts (343 in this run, each costing nearly a whole run) and the linestep bench's 400 us holds (20 runs of some 25 s each) are where the time is. A quiet 2-core run of this commit was not made.

## The warm start of the settled benches (commit 2ea23e7)

The benches that need only the settled block (dc, line, loop, psrr, ripple, load, brownout, linestep and tc; 412 of the configuration's settling runs) now start from an operating point with the logic held at its levels in regulation and run 100 us from there, in place of a 600 us run through the start-up (Tag regulator sizing, section The warm start). It is a cheaper bench for the same rows at the same points, as the design review asks of a configuration over its budget (case T5). None of those runs aborted; the start-up's release aborts now only in the benches that run the start-up (startup, ref, lowrail, slowramp, dip) and in 4 event runs.

| run | cores | wall time | CPU time (user) | aborts | what ran beside it | result |
|---|---|---|---|---|---|---|
| `signoff run signoff/tag_regulator.toml` on the tree of commit 963364c (outside CI) | eight | 17 min 30 s | 129.4 CPU-minutes | 343 | scratch runs of the change, one to four at a time | the figures before the warm start |
| `signoff run signoff/tag_regulator.toml` on the tree of commit 2ea23e7 with the warm start's raw file written as text (outside CI) | eight | 14 min 30 s | 110.3 CPU-minutes | 99 | nothing heavy | values.csv the same, value for value, as that of the clean clone below |
| `.ci/run` on a clean clone of commit 2ea23e7, empty HOME, pinned to two cores (`taskset -c 0,1`) | two | 55 min 28 s | 102.9 CPU-minutes for all of CI | 99 | nothing heavy on the other six cores | green: pytest 331 passed and 3 listed misses in 325 s, primitives SIGNOFF PASS, tag_regulator SIGNOFF OPEN with only pending rows failing, its spec check 2,947 s |

Summed over the points of the 8-core run on the tree of commit 2ea23e7, the benches' wall times were dc 32.4 minutes, startup 19.5, ref 17.2, linestep 10.8, loop 10.0, load 6.5, brownout 6.2 and tc 2.6 (the rest under 2 each), against dc 43.7, startup 20.1, ref 17.5, loop 14.8, linestep 12.8, load 7.6, brownout 6.3 and tc 6.2 before (times from each point's files; the runs before and after the change shared the machine differently, so the two sums, 112 and 137 minutes, compare only roughly). The warm start's operating point takes most of its run: some 700 to 1,700 Newton iterations under gmin stepping, against some 200 for the 100 us that follow. Writing its raw file took 1.5 s of a 5.2 s run as text and 0.7 s as binary, which the bench now writes (a dc deck at tt, 1.5 V, run alone).

So CI ends in 55 min 28 s on two cores, inside its 60 but with little to spare, against 69 min 45 s for commit 9efa22e beside the 6-core runs and 54 to 59 minutes before the supply-step change in similar company. The configuration still takes some 94 CPU-minutes (CI's user time less pytest's and the primitives' runs), twice its 45 (design review, case T5). pytest ran on one core while the other stood idle for its 5.4 minutes, so commit 19175a1 ran the tests and the structure check beside the signoff runs (`make -j2`); its 2-core time is in the table below.

| run | cores | wall time | CPU time (user) | what ran beside it | result |
|---|---|---|---|---|---|
| `.ci/run` on a clean clone of commit 19175a1 (the benches of commit 2ea23e7, `make test` with the tests beside the signoff runs), empty HOME, pinned to two cores (`taskset -c 0,1`) | two | 56 min 20 s | 110.1 CPU-minutes for all of CI | nothing heavy on the other six cores | green: pytest 331 passed and 3 listed misses in 425 s, beside the signoff runs; primitives SIGNOFF PASS; tag_regulator SIGNOFF OPEN with only pending rows failing, its spec check 3,299 s, 99 aborts; values.csv the same, value for value, as that of commit 2ea23e7's run |

The tests beside the signoff runs did not shorten this run: it took 52 s longer than the run of commit 2ea23e7 and 7 CPU-minutes more, within the spread between runs here: the dc bench's runs, the same code in two 8-core runs of the change outside CI, summed to 26.9 minutes in one and 32.4 in the other. The change gave no time that could be told from that spread, and it printed each job's output only at its end, so `make test` runs its steps one after another again (commit following 50431eb). On two cores CI thus ends in 55 to 57 minutes, inside its 60 with 3 to 5 minutes to spare. That spare is too little for the layout's extraction, so issue 18 must cut the configuration's time further (section above: the start-up benches' aborts, the warm start's operating point, the linestep's holds at the 0.1 us step).

The same commit has the line bench take its run from `transient`, the function the dc bench's start-up run uses, as it did before the warm start: that run starts under SETTLING again (30 fF on every node, the setting of every run whose only product is a DC state), where the warm start's first form had started it under GEAR (1 fF).

## The dip-return bench (commit 287aed9)

The dipreturn bench (row dip_peak and the stretch row reference_restart) adds 10 runs, each a warm start and a 380 us event run at the 0.1 us step, and the dip bench's 5 runs (a start-up and a dip over 712 us at the 0.5 us step, under 2 minutes summed in the run of commit 2ea23e7) are gone. pytest gains one such run, a second reader of the bench on the netlist without the latch's set devices.

| run | cores | wall time | CPU time (user) | what ran beside it | result |
|---|---|---|---|---|---|
| `signoff run signoff/tag_regulator.toml` on the tree of commit 287aed9 (outside CI) | eight | 19 min 50 s | 109.1 CPU-minutes | scratch runs of the dip study, four at a time | FAIL only on row dip_peak, whose pending row was not yet written; every other row as pending |

Summed over that run's points, the benches' wall times were dc 38.2 minutes, startup 30.8, ref 25.5, linestep 16.0, loop 12.2, brownout 10.1, load 6.9, dipreturn 6.1 and tc 3.9 (the rest under 2.5 each), with the machine shared, so they compare with the table above only roughly.

| run | cores | wall time | what ran beside it | result |
|---|---|---|---|---|
| `.ci/run` on a clean clone of commit d10a508 (287aed9 with the pending rows and notes), empty HOME, pinned to two cores (`taskset -c 0,1`) | two | 58 min 18 s | nothing heavy on the other six cores | green: pytest 342 passed and 3 listed misses in 357 s, primitives SIGNOFF PASS, tag_regulator SIGNOFF OPEN with only pending rows failing, its spec check 3,081 s; values.csv the same, value for value, as that of the signoff run on 287aed9 |

On two cores CI now ends in 58 min 18 s, 2 min 50 s more than for commit 2ea23e7, with under 2 minutes left of its 60. The next change must cut the configuration's time before it adds any run (the start-up benches' aborts, the warm start's operating point, the linestep's holds at the 0.1 us step).
