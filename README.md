# henquad

henquad is a Python library of SG13G2 layout primitives written on klayout.db, using IHP's SG13_dev PCells. Its first product is qmix, the receive mixer of a UHF RFID reader. qmix is a quadrature down-conversion mixer in which one MGTR transconductor feeds two switching quads of npn13G2, so that the I and Q paths share one transconductor current. It powers down to leakage between inventory rounds and wakes within 2 us. The specification is signoff/qmix.limits.toml, a locked copy that the project includes unchanged.

The first cell built is switch_quad, one switching quad of the core. Each of its four switches is four repeated npn13G2 instances of Nx = 2 around a common emitter, and the routing of the four switches is mirrored so that their emitter, base and collector paths are equal. It sits inside an NWell isolation ring tied to VDD and a substrate ring tied to VSS.

The schematics of the whole mixer are in cells/: qmix_core (the transconductor, both quads, the loads, the bias replica on the LO ladder and the drains' power-down clamps), qmix_bias (the constant-gm reference, the VGM and VLOCM servos, the divider that takes VAUX from VGM's level, and power-down) and the top cell qmix, with gilbert_ref beside them as the comparison design. The benches in benches/ are plain ngspice decks that signoff runs at each corner. Their post scripts read the waveforms with henquad.measure and print the figures, and doc/prelayout.rst records what they gave before layout.

The core is sized by the hand analysis in henquad.analysis. It simulates single kit devices in ngspice at the ten corners of the two limits files, fits the nmos law of the mixer paper, solves the constant-gm reference, and picks M1's density and width, the load, the instances a switch and C_WAKE from the gain, supply, headroom, imbalance and wake budgets. M3's width and VAUX, a fixed fraction of VGM, are picked from the transconductor's IIP3 in the running mixer, which studies/mgtr_in_place sweeps. `make analysis` writes the results to doc/analysis.rst and the sizes to cells/qmix_sizes.spice, which the netlists include.

## Commands

| command | does |
|---|---|
| `make` | builds every netlist, layout and view from source into build/ (now build/gds/switch_quad.gds) |
| `make test` | runs the pytest tests and `make gm-check` beside `signoff run signoff/qmix.toml` and fails when any of them fails |
| `make gm-check` | runs the gm_iip3 bench at the CI corners and fails when the transconductor's in-place IIP3 is under +20 dBm at one of them |
| `make analysis` | runs the hand analysis (henquad.analysis) over the ten corners and writes doc/analysis.rst and cells/qmix_sizes.spice |

Each does its own set-up on a fresh machine. `make test` and `make analysis` create a virtual environment in build/venv that sees the system's packages and install henquad with its test extra, which brings scipy, sympy and spicelib from PyPI. `.ci/run` does the same with an empty HOME and prints signoff/pending at the end.

## What the machine must have

| tool | use |
|---|---|
| ngspice 45 | the benches, run by signoff, and the hand analysis and its tests |
| KLayout (`klayout -zz -r`) | the layout scripts, with KLAYOUT_PATH at the kit's klayout folder, which the Makefile sets |
| Magic and Netgen | extraction and LVS, run by signoff |
| the IHP SG13G2 kit | under $PDK_ROOT/ihp-sg13g2 |
| Python 3.11 with the klayout module | the tests and the hand analysis |
| `signoff` | the project's sign-off command |

`signoff run signoff/qmix.toml` judges what `make` has built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and fault that is not met or not built yet.

No package had to be replaced. The hand analysis drives ngspice through spicelib and fits with scipy and sympy.

## Layout

| path | contents |
|---|---|
| henquad/ | kit access, drawing helpers, the primitives (guard rings, HBT quad), the hand analysis (henquad.analysis) and the waveform measures of the benches (henquad.measure) |
| cells/ | SPICE schematics, written apart from the layouts, and qmix_sizes.spice, the sizes written by `make analysis` |
| benches/ | ngspice testbenches and their post scripts, which run in build/venv |
| layout/ | one KLayout script for each cell |
| signoff/ | the configurations (qmix.toml for CI, qmix_crossings.toml for the seven crossings, both including qmix_design.toml), the locked limits copies and the pending list |
| doc/ | the design review table, the hand analysis (analysis.rst, written by `make analysis`), the schematic results before layout (prelayout.rst) and every binding row at the ten corners (crossings.rst) |
| studies/ | ngspice studies behind the design review, the MGTR sizing and the bias loops, and the table writer of doc/crossings.rst, run outside CI |
| tests/ | pytest tests, their input cases (tests/cases) and the patches that plant faults for signoff (tests/faults) |
