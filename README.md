# tilesizer

tilesizer sizes, draws and checks a wide-dynamic-range photodiode preamplifier on IHP SG13G2. Its first design is `tia`, the fully differential transimpedance amplifier with output-stage dynamic biasing from the thesis "Wide Dynamic Range, Low Power Dissipation Optical Preamplifier for Wireless Infrared and LAN Communications" (section 5.3), with a beta-multiplier current reference beside it. Every device is drawn by our own generators, and no kit cell or PCell output is copied.

The whole front end is sized and drawn. `tilesizer size tia` turns a request and the characterisation tables into every device of the amplifier and its reference, and writes the schematic, a design file and a report. `tilesizer layout tia` then draws five cells from that design file with our own generators. The input pair `tia_input` holds M1a and M1b as a common-centroid array of two rows (drain-sharing finger pairs in the order A B B A over B A A B) with a dummy finger at each row end, in an n-well tied to the tail node by an n+ ring, inside a closed p+ guard ring tied to `vss`. The feedback network `tia_fb` holds R1 and Rf of both halves as one row of rppd pieces with a dummy at each end, the fixed parts interleaved, and the trim switches of each half beside its trim pieces, inside a p+ ring. The reference `iref` and the amplifier `tia_core` stand in bands of finger rows that reach their nets on Metal3 tracks in the channels between them, and `tia_core` holds `tia_input` and `tia_fb` as instances. The front end `tia` places `iref` turned over on top of `tia_core`, joins the feedback pins to the outputs and pins every port. signoff runs DRC and LVS on all five cells, extracts them with wire resistance, and runs every bench (ac, loop, dc, tran, startup, startup_zero and noise) on the extracted `tia`, the loop bench on the extracted `tia_core` with `iref`. Every binding row of the specification, the noise, area and offset stretch rows and our own row of the supply over 40 mismatch samples at sf_hot are met after extraction at the six corners. `tilesizer lef tia` writes the LEF abstract of `tia` for a placer, and `tilesizer size tia` an xschem symbol of it. What is still open, the misses of our own checks and faults among it, is listed in `signoff/pending`.

## Set-up

You need a Rust toolchain (cargo), `PDK_ROOT` pointing at a folder that holds `ihp-sg13g2`, KLayout (the tests use `$PYTHON_EXE` with its `klayout` module where that is set, and `klayout -b` otherwise), Python 3 with docutils, Magic, netgen, ngspice, xschem and OpenROAD (the tests netlist the symbol with xschem and read the LEF with OpenROAD), and the sign-off command `signoff`, which runs the kit's DRC, LVS, extraction and our benches against the specification. Then, from the top of the repository:

```
make signoff    # builds tilesizer, sizes and draws the default design and runs signoff on it
make test       # builds tilesizer, sweeps the tables, sizes the default design, runs the tests and our layout, table, operating-point, stability and supply checks, and reads doc/design_review.rst
```

After a sign-off run, `make plots` draws the datasheet figures in `doc/img` from what signoff saved in `build/signoff/tia`, with matplotlib from the Python package index in a virtual environment of its own (`build/plotenv`), and the recovery against pulse height at tt and ss_cold from 100 uA to 2 mA on the schematic of the sized design, with and without dynamic biasing (`doc/plots/recovery_sweep.py`, 84 tran runs, four at a time). CI does not draw them, but `make test` runs the tests of both scripts, which need no matplotlib (`doc/plots/test_datasheet.py` and `doc/plots/test_recovery_sweep.py`). `make pictures` draws the layout and renders each drawn cell to `doc/img/CELL_layout.png` with KLayout and the kit's layer colours (`doc/plots/cell_picture.py`), and each picture holds the GDS, the cell and the commit that drew it in its PNG text field `Source`.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and that is where the project stands until every cell and bench is built.

## The four commands

A new user builds tilesizer, puts it on the path and types the four commands of the flow from the top of the repository:

```
cargo build --release --locked && export PATH=$PWD/target/release:$PATH
tilesizer charac --pdk ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos
tilesizer size tia --rf 5k --cpd 5p --ib 40u --x 0.1 --k 7
tilesizer layout tia && tilesizer lef tia
make signoff
```

| command | writes |
|---|---|
| `tilesizer charac` | the gm/ID tables of both hv devices at the six corners in `build/lut`, about a minute of one core |
| `tilesizer size tia` | the schematic `build/tia.spice`, the design file `build/tia/design.json`, the report `build/tia/report.md`, the benches in `build/tia/benches`, and the xschem symbol `build/xschem/tia.sym` |
| `tilesizer layout tia` | the five cells in `build/gds/tia.gds`, drawn from the design file |
| `tilesizer lef tia` | the LEF abstract `build/lef/tia.lef` of the top cell `tia`, read from `build/gds/tia.gds` |
| `make signoff` | sizes and draws the default design again, with its abstract, and runs `signoff run signoff/tia.toml`, whose report goes to `build/signoff/tia` and whose last line is the verdict |

To place the front end on a chip, read `lef/tia.lef` after the kit's technology LEF in OpenROAD, and take `build/gds/tia.gds` for the stream. To draw it into a schematic, put `xschem/tia.sym` on xschem's library path and include `netlist/tia.spice` in the simulation deck; the symbol names the subcircuit `tia` and lists its pins in the subcircuit's order.

## Commands

| command | writes |
|---|---|
| `tilesizer layout tia` | `build/gds/tia.gds` with the cells `tia_input`, `tia_fb`, `iref`, `tia_core` and `tia`, and the schematic of `tia_input` in `build/netlist/tia_input.spice` from the same sizes; every cell is drawn from `build/tia/design.json` (`--design`), whose schematic `tilesizer size tia` writes |
| `tilesizer lef tia` | `build/lef/tia.lef` (`--out`) from `build/gds/tia.gds` (`--gds`): a MACRO `tia` of CLASS BLOCK with ORIGIN and FOREIGN at 0 0, its size, one pin a port of the port table on the metal and at the place where the top cell labels it, with its direction and use, and obstructions over all other metal of every metal layer that the cell uses |
| `tilesizer check tia` | nothing; prints the guard-ring and common-centroid verdicts of `tia_input`, the common centroid of the reference pair of `iref` and of the sink and drive-and-copy rows of `tia_core`, and the count and length of every rppd piece of `tia_fb` and of R_s in `iref` against `build/tia/design.json`, from `build/gds/tia.gds`, and exits non-zero on a failure |
| `tilesizer charac --pdk ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos` | the gm/ID tables `build/lut/DEVICE.CORNER.csv` of both hv devices at the six corners, and `build/lut/manifest.json` |
| `tilesizer check lut` | nothing; compares one point of the tables in `build/lut` with ngspice and with hand values, prints the verdicts and exits non-zero on a failure |
| `tilesizer size tia --rf 5k --cpd 5p --ib 40u --x 0.1 --k 7` | `build/tia.spice` (the subcircuits `iref`, `tia_input`, `tia_fb`, `tia_core` and `tia`), the feedback network alone in `build/netlist/tia_fb.spice`, `build/tia/design.json` (every device with its size and predicted operating point at each corner), `build/tia/report.md`, the benches `build/tia/benches/*.sp` rendered from `benches/` with the design's values, and the xschem symbol `build/xschem/tia.sym` from the port table |
| `tilesizer check op` | nothing; runs an ngspice `.op` of `build/tia.spice` at tt, prints every device whose I_D or g_m is more than 15% from `build/tia/design.json`, and the measured X', K' and δ against the predicted ones, and exits non-zero on a failure |
| `tilesizer check stability` | the deck and log in `build/tia/checks/stability`; runs the loop bench of `build/tia/benches` on `build/tia.spice` at tt, prints the phase margin with the loads against the one predicted in `build/tia/design.json`, and exits non-zero when they are more than 5 degrees apart. With `--extracted` and a `--netlist` that holds the extracted `tia_core` and `iref`, the margin is held to the one predicted with the wiring allowances, in `build/tia/checks/stability_extracted` |
| `tilesizer check wiring` | nothing; sums the extracted capacitance of `inp`, `inn`, `xa`, `xb`, `outp`, `outn`, `g8a` and `g8b` in `build/extracted/tia_core.spice` (`--extraction`, written by `signoff extract signoff/tia.toml tia_core`), counting a capacitance to the other net of the pair twice, prints each against its wiring allowance, and exits non-zero when any is over; `--nets` takes fewer |
| `tilesizer check supply` | a deck and log for each corner in `build/tia/checks/supply/CORNER`; runs the dc bench on `build/tia.spice` at the six corners, two at a time, prints the supply current of each against the one predicted in `build/tia/design.json` and names the worst corner, and exits non-zero when any is more than 10% apart |

`tilesizer layout tia` draws every cell from the design file, so `tilesizer size tia` must run first (`make layout` does), and a missing or unreadable design file stops it with one line before anything is written. The pair of `tia_input` is the design's, 24 fingers of 9.44 um by 0.6 um for each device at the default request, and the flags `--fingers`, `--w` and `--l` draw another pair alone. `tia_core` and `tia` are then left out, with a line saying so, because they would not match the design's schematic. The number of fingers must be a multiple of 4, because each row holds drain-sharing pairs of both devices. Values are read as in SPICE (`0.5u`, `500n`), only the unit `m` may follow the scale, and a bad value stops the command with one line on stderr before anything is written.

`tilesizer charac` runs one ngspice a job, with one thread each, on as many jobs as there are cores (`--jobs N` for fewer), and shows a progress bar. `--corners` takes a list of corners instead of all six, and `--l`, `--vsb`, `--vgs-step` and `--vds-step` make a reduced grid for tests. ngspice is the one on PATH unless `NGSPICE` names another. `make lut` runs the default sweep when it is out of date, and `make test` runs it before `tilesizer check lut`. The sweep, the table format, the lookup and the checks are described in `doc/characterisation.md`, and the sweep's time and memory in `doc/benchmarks.md`.

`tilesizer size tia` takes the transimpedance that the trim aims at (`--rf`), the photodiode capacitance (`--cpd`), the fixed bias (`--ib`) and the ratios X and K, all with the thesis's values as defaults. A value outside the range that the sizing covers, an X or K of zero or less, an X of 1 or more and an XK of 1 or more are refused with one line on stderr, and so are tables that are missing or swept on a reduced grid. A request inside the ranges is sized, or refused with the targets that its closest candidate misses, each with its corner and value; below about 3.5 kOhm of Rf that is the capacitance of the trim switches on the outputs (3.4 kOhm is refused and 3.5 kOhm sized, at commit 090a25b). The candidates that meet the sizing's targets are ranked by an estimate of their recovery after the 300 uA pulse, and before anything is written the first of them is proved on its own schematic with the sizing's wiring allowances: the tran and ac benches run at the six corners, one ngspice run a core, and the candidate passes when both outputs are back inside 10% of rest within 36 ns, stay inside 8% from 36 ns on, and the bandwidth is at least 30 MHz at every corner. Otherwise the next is proved, up to four, and then the request is refused with the figures that the closest of them reached on the benches, each with its row and corner. The report puts the estimate and the bench side by side. On the 8 cores of the development machine `tilesizer size tia` takes about 8 s for a request proved at the first candidate and about 35 s for one refused after four (`doc/benchmarks.md`). How the design is made, how the benches measure it and what it gives at the six corners is in `doc/tia.md`.

`tilesizer lef tia` reads the top cell's own labels and pin shapes and holds them against the port table of `tia` (`doc/tia.md`, "Ports of `tia`"). A missing or unreadable GDS, a GDS without the cell `tia`, a port of the table without a pin, a label that the table does not hold, a label with no pin shape under it, a pin shape that reaches past its metal and a cell whose box does not start at the origin each stop it with one line on stderr, and the LEF already at `--out` is left as it was. The abstract is written through the lef21 crate, version 0.2.0. lef21 writes the macro line as `MACRO tia ;`, which OpenROAD's LEF reader refuses (LEFPARS-1 at that line), and its 3.0.0 pre-release writes it the same way. The only other LEF crates on crates.io are `lefdef` 0.1.0, which holds no code, and `libreda-lefdef`, whose AGPL licence an Apache-2.0 tool cannot link. So tilesizer keeps lef21 and writes that one line as `MACRO tia`, which lef21's own reader and OpenROAD both read (`tests/lef.rs`).

The schematics at `netlist/tia_input.spice`, `netlist/tia.spice` and `netlist/tia_fb.spice`, the abstract `lef/tia.lef` and the symbol `xschem/tia.sym` are committed, and signoff holds them equal to the ones that `tilesizer layout tia`, `tilesizer size tia` and `tilesizer lef tia` write. `tia_fb` is the feedback network, Rf and R1 of both halves with their trim switches, sized for the way it will be drawn: one rppd width, every piece with its own heads, and the switches sized at ss_hot and counted on the outputs (`doc/tia.md`, "The feedback network"). Nothing under `build/` is committed.

## Layout of the repository

| path | contents |
|---|---|
| `src/` | the crate: `units` (typed values and SPICE-style parsing), `pdk` (kit, devices, corners, rppd, mismatch and junctions), `geom`, `layout` (device generators, rings, cells, GDS output), `netlist` (with the port table of `tia`), `lef` (the abstract), `symbol` (the xschem symbol), `check` (layout checks and the operating-point check), `spice` (ngspice in batch mode and `wrdata` files), `lut` (the characterisation sweep, tables, lookup and their checks), `model` (the thesis equations) and `size` (the circuit, its operating point from the tables, the search and the report) |
| `bench/` | `charac.sh`, the benchmark of the default sweep |
| `benches/` | the ngspice bench templates `ac.sp`, `loop.sp`, `dc.sp`, `tran.sp`, `startup.sp`, `startup_zero.sp` and `noise.sp`, and the trim search `trim_search.ctl` that `tilesizer size tia` puts into those that trim |
| `netlist/` | committed schematic views |
| `lef/`, `xschem/` | the committed abstract and symbol of `tia` |
| `signoff/` | `tia.toml`, the locked specification `tia.limits.toml`, and `pending` |
| `tests/` | command and check tests, and in `tests/cases/` the patches that plant one layout fault each into a copy of a drawn cell when the tests run (no GDS is committed), a reduced table fixture, two stand-ins for ngspice (one for the characterisation, one for the proof of the sizing), the refused sizing requests and the small xschem bench of the symbol, and in `tests/faults/` the patches of the planted faults that `signoff` applies to a copy of the project |
| `doc/` | the design description `tia.md`, `characterisation.md`, `benchmarks.md`, `design_review.rst`, the table of the design review's findings with the status of each, the datasheet figures and the cell pictures in `img/`, and their generators `plots/datasheet.py` and `plots/recovery_sweep.py` with their tests and `plots/cell_picture.py` |
