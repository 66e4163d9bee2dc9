# BUSTLE

BUSTLE is a library of analog layout primitives for the IHP SG13G2 1.2 V CMOS process and of the RF blocks built from them. Each primitive is an Hdl21 generator for its schematic and a KLayout script for its layout, and both read one frozen parameter set in `bustle/params`, so W, L, fingers, trim legs, dummies and ring are written once. The cell name is made from the parameters.

The first cells are the 3-bit trim mirrors (NMOS and PMOS regulated-cascode current sources, each in its own tap ring with dummies at every row end, and a third NMOS one sized for the LNA's 6.6 uA reference), the differential pairs with their tails, the cascode stacks, the rppd reference ladder of the flash ADC, a matched pair of cmim capacitor groups and the standalone guard ring with dummies. The inductorless wideband LNA with a trimmable bias, the RF detector, the 4-bit flash ADC and the self-tuning loop follow. The LNA study compared three forms of the LNA at the schematic level and chose the noise-cancelling form, and the LNA top cell is built from it at the schematic level with its S-parameter, trim, operating-point, noise, two-tone and spread benches; its layout follows. The datasheets and the study are in `doc/`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows over corners and mismatch, and the faults |
| KLayout with the kit's SG13_dev PCells | layout scripts |
| ngspice 45 with the kit's models | benches |
| Magic and Netgen | called by `signoff` |
| Python 3.11 | the virtual environment in `.venv` (hdl21, ihp-hdl21, scikit-rf, numpy, klayout, pytest at pinned versions) |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell and fault of the specification not yet built or met.

## Use

```
make         # builds every netlist and layout from source, then runs signoff run on every configuration
make test    # builds, then runs the tests; this is the command that CI calls
```

Either command first creates `.venv` and installs the project into it (`make setup`).

`make check-rings` runs the ring and dummy check on every built layout. `.ci/run` is the CI script. It installs what it needs, runs the steps above with the time of each, prints `signoff/pending` and fails if any `signoff run` fails.

| path | contents |
|---|---|
| `bustle/params` | parameter sets, cell names, rule values, row placement; `bustle/params/lna.py` holds the LNA's parts and top cell |
| `bustle/schematic` | Hdl21 generators; `python -m bustle.schematic [CELL]` writes `build/netlist/CELL.spice` |
| `bustle/layout` | KLayout scripts; `klayout -zz -r bustle/layout/run.py -rd cell=CELL` writes `build/gds/CELL.gds` |
| `bustle/bench` | post scripts of the benches, the LNA's calibration twin (`calibrate.py`) and spread command (`lna_spread.py`) |
| `bustle/checks` | the ring and dummy check |
| `bustle/analysis` | the kit's device tables (`python -m bustle.analysis.devices` writes `build/analysis`) and the LNA's hand analysis |
| `bustle/lna` | the LNA's generators (the study's three forms on shared parts; the top cell is the noise-cancelling one) and the study driver (`python -m bustle.lna.study MODULE`, or the top cell's name) |
| `benches` | ngspice decks, and `calibrate.inc`, the trim calibration that every LNA deck includes |
| `signoff` | configurations, the locked limits, `pending` |
| `tests` | pytest; `tests/cases` holds inputs written here, `tests/faults` the fault patches |
| `doc` | datasheets and the design review table |

The limits in `signoff/*.limits.toml` are copies of the locked specification. When the lock changes they are copied again by hand and committed, and `signoff lock` (also part of every `signoff run`) compares them with the lock.
