# tilesizer

tilesizer sizes, draws and checks a wide-dynamic-range photodiode preamplifier on IHP SG13G2. Its first design is `tia`, the fully differential transimpedance amplifier with output-stage dynamic biasing from the thesis "Wide Dynamic Range, Low Power Dissipation Optical Preamplifier for Wireless Infrared and LAN Communications" (section 5.3), with a beta-multiplier current reference beside it. Every device is drawn by our own generators, and no kit cell or PCell output is copied.

So far one cell exists, the input pair `tia_input`. It holds M1a and M1b as a common-centroid array of two rows (drain-sharing finger pairs in the order A B B A over B A A B) with a dummy finger at each row end, in an n-well tied to the tail node by an n+ ring, inside a closed p+ guard ring tied to `vss`. The rest of the front end is listed in `signoff/pending`.

## Set-up

You need a Rust toolchain (cargo), `PDK_ROOT` pointing at a folder that holds `ihp-sg13g2`, KLayout (the tests use `$PYTHON_EXE` with its `klayout` module where that is set, and `klayout -b` otherwise), Python 3 with docutils, Magic, netgen, ngspice, and the sign-off command `signoff`, which runs the kit's DRC, LVS, extraction and our benches against the specification. Then, from the top of the repository:

```
make signoff    # builds tilesizer, draws the default design and runs signoff on it
make test       # builds tilesizer, sweeps the tables, runs the tests, our layout and table checks, and reads doc/design_review.rst
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and that is where the project stands until every cell and bench is built.

## Commands

| command | writes |
|---|---|
| `tilesizer layout tia` | `build/gds/tia.gds` with the cell `tia_input`, and its schematic `build/netlist/tia_input.spice` from the same sizes |
| `tilesizer check tia` | nothing; prints the guard-ring and common-centroid verdicts of `build/gds/tia.gds` and exits non-zero on a failure |
| `tilesizer charac --pdk ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos` | the gm/ID tables `build/lut/DEVICE.CORNER.csv` of both hv devices at the six corners, and `build/lut/manifest.json` |
| `tilesizer check lut` | nothing; compares one point of the tables in `build/lut` with ngspice and with hand values, prints the verdicts and exits non-zero on a failure |

`tilesizer layout tia` takes the size of the pair from flags until the sizing exists. The default is 16 fingers of 5 um by 0.5 um for each device (`--fingers 16 --w 5u --l 0.5u`). The number of fingers must be a multiple of 4, because each row holds drain-sharing pairs of both devices. Values are read as in SPICE (`0.5u`, `500n`), only the unit `m` may follow the scale, and a bad value stops the command with one line on stderr before anything is written.

`tilesizer charac` runs one ngspice a job, with one thread each, on as many jobs as there are cores (`--jobs N` for fewer), and shows a progress bar. `--corners` takes a list of corners instead of all six, and `--l`, `--vsb`, `--vgs-step` and `--vds-step` make a reduced grid for tests. ngspice is the one on PATH unless `NGSPICE` names another. `make lut` runs the default sweep when it is out of date, and `make test` runs it before `tilesizer check lut`. The sweep, the table format, the lookup and the checks are described in `doc/characterisation.md`, and the sweep's time and memory in `doc/benchmarks.md`.

The schematic at `netlist/tia_input.spice` is committed, and signoff holds it equal to the one that `tilesizer layout tia` writes. Nothing under `build/` is committed.

## Layout of the repository

| path | contents |
|---|---|
| `src/` | the crate: `units`, `pdk` (kit, devices and corners), `geom`, `layout` (device generators, rings, cells, GDS output), `netlist`, `check`, `spice` (ngspice in batch mode and `wrdata` files) and `lut` (the characterisation sweep, tables, lookup and their checks) |
| `bench/` | `charac.sh`, the benchmark of the default sweep |
| `netlist/` | committed schematic views |
| `signoff/` | `tia.toml`, the locked specification `tia.limits.toml`, and `pending` |
| `tests/` | command and check tests, and in `tests/cases/` the patches that plant one layout fault each into a copy of the drawn cell when the tests run (no GDS is committed), a reduced table fixture and a stand-in for ngspice |
| `doc/` | the design description `tia.md`, `characterisation.md`, `benchmarks.md`, and `design_review.rst`, the table of the design review's findings with the status of each |
