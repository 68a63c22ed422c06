# henquad

henquad is a Python library of SG13G2 layout primitives written on klayout.db, using IHP's SG13_dev PCells. Its first product is qmix, the receive mixer of a UHF RFID reader. qmix is a quadrature down-conversion mixer in which one MGTR transconductor feeds two switching quads of npn13G2, so that the I and Q paths share one transconductor current. It powers down to leakage between inventory rounds and wakes within 2 us. The specification is signoff/qmix.limits.toml, a locked copy that the project includes unchanged.

The first cell built is switch_quad, one switching quad of the core. Each of its four switches is four repeated npn13G2 instances of Nx = 2 around a common emitter, and the routing of the four switches is mirrored so that their emitter, base and collector paths are equal. It sits inside an NWell isolation ring tied to VDD and a substrate ring tied to VSS.

## Commands

| command | does |
|---|---|
| `make` | builds every netlist, layout and view from source into build/ (now build/gds/switch_quad.gds) |
| `make test` | runs the pytest tests, then `signoff run signoff/qmix.toml` |

Both do their own set-up on a fresh machine. `make test` creates a virtual environment in build/venv that sees the system's packages and installs henquad with its test extra. `.ci/run` does the same with an empty HOME and prints signoff/pending at the end.

## What the machine must have

| tool | use |
|---|---|
| ngspice 45 | the benches, run by signoff |
| KLayout (`klayout -zz -r`) | the layout scripts, with KLAYOUT_PATH at the kit's klayout folder, which the Makefile sets |
| Magic and Netgen | extraction and LVS, run by signoff |
| the IHP SG13G2 kit | under $PDK_ROOT/ihp-sg13g2 |
| Python 3.11 with the klayout module | the tests |
| `signoff` | the project's sign-off command |

`signoff run signoff/qmix.toml` judges what `make` has built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and fault that is not met or not built yet.

No package had to be replaced. The analysis extra (numpy, scipy, sympy, spicelib) is declared for the hand analysis and is not installed until that code exists.

## Layout

| path | contents |
|---|---|
| henquad/ | kit access, drawing helpers and the primitives (guard rings, HBT quad) |
| cells/ | SPICE schematics, written apart from the layouts |
| layout/ | one KLayout script for each cell |
| signoff/ | the configuration, the locked limits copies and the pending list |
| doc/ | the design review table |
| studies/ | short ngspice studies behind the design review, run outside CI |
| tests/ | pytest tests |
