# AKIS

AKIS is a set of analog layout primitives and tag-supply blocks for the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim). It serves a passive UHF RFID tag that wakes from a rectified field, regulates its rail and reads its ID from OTP within one power-up window. The blocks follow "Regulated Voltage Supply for Passive RFID Tag" and are held to our own specification tables in `signoff/`.

Every cell is drawn by our own Python generators (package `akis`, on `klayout.db`). Each generator writes the layout and its own SPICE netlist, and LVS compares the two. The blocks' circuits are written as SPICE subcircuits in `xschem/source/`; `python3 -m akis.schematic xschem` draws them as xschem schematics and symbols (committed, and a test fails if they differ from their sources), and the build netlists the schematics with xschem.

## Set-up

Two commands do everything, from the repository root:

| command | what it does |
|---|---|
| `make` | builds every layout (build/gds) and netlist (build/spice) from source, the xschem schematics included |
| `make test` | installs the Python packages, builds, runs the tests and the layout structure check, then every `signoff run` |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. |
| KLayout 0.30 (Python module `klayout`) | drawing the layouts |
| xschem 3.4 | the blocks' schematics and their netlists (`xschem/xschemrc` points at the kit's symbols) |
| ngspice 45 with the kit's OSDI models | benches and characterisation |
| Magic and Netgen | called by `signoff` for extraction and LVS |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | rules, models and decks |
| Python 3.11 with numpy, scipy, scikit-rf and pytest | generators, checks and tests (`requirements.txt`) |
| GNU make | the two commands above |

Every package of this stack is served by PyPI or Debian, so nothing is replaced by a nearer one.

## Layout

| folder | contents |
|---|---|
| `akis/` | generators (`tech`, `draw`, `devices`, `primitives`, with the size variants of each primitive), the layout structure check (`akis.checks.structure`), the grid and cut size check (`akis.checks.grid`), the paper's equations (`akis.theory`), the reference's device data (`akis.devicedata`, writing `akis/data/`) and sizing (`akis.sizing`), the regulator's current budget (`akis.budget`), the loop probe's arithmetic (`akis.loopgain`), the transient benches' waveform figures (`akis.waveform`) and the reader of ngspice wrdata files both use (`akis.wrdata`), the schematic writer (`akis.schematic`) and the check of xschem netlists (`akis.netlist`) |
| `xschem/` | the blocks' SPICE sources (`xschem/source/`) and the schematics and symbols written from them |
| `benches/` | ngspice decks named after the benches of the specification rows, and `regulator.py`, the regulator's dc, line, loop, startup, brownout, linestep, dipreturn, load, psrr and ripple benches and the reference's ref, tc, lowrail and slowramp benches, which signoff runs as commands |
| `signoff/` | configurations, the locked `*.limits.toml` and `pending` |
| `doc/` | design notes (the primitives, the tag regulator's sizing), the design review, the CI budget |
| `tests/` | pytest; `tests/cases` holds inputs written here, `tests/faults` the planted faults |

`signoff/pending` lists every item that is not built or not met yet, one row each, with its reason.
