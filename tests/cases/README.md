# Planted layout cases

Each planted case is the default GDS of `tilesizer layout tia`, with its cells `tia_input`, `tia_fb`, `iref` and `tia_core` drawn from `build/tia/design.json`, and exactly one fault in one of them. `tilesizer check tia` runs eight checks on that file, each named by its cell:

| check | what it judges |
|---|---|
| `ring` | the p+ guard ring closes around the input pair of `tia_input` |
| `centroid tia_input` | the common centroid of the input pair, A on `inp` between `xa` and `tail`, B on `inn` between `xb` and `tail`, dummies shorted to `tail` |
| `pieces tia_fb` | the piece count of each chain of the feedback network, and the length of every piece, against the design file |
| `centroid iref` | the common centroid of the reference pair, MN1 (A) on `gn` between `gn` and `vss`, MN2 (B) on `gn` between `vcp` and `rs`, dummies shorted to `vss` or `rs` |
| `pieces iref` | R_s as a chain of one piece from `rs` to `vss`, with its length |
| `centroid tia_core sinks` | the common centroid of the sinks over their two rows, M3a (A) on `gn3` between `xa` and `vss`, M3b (B) on `gn3` between `xb` and `vss`, dummies shorted to `vss` |
| `centroid tia_core drive a` | the drive-and-copy row of half a, M7a (A) on `xa` between `outp` and `vss`, M9a (B) on `xa` between `d9a` and `vss`, dummies shorted to `vss` |
| `centroid tia_core drive b` | the same row of half b, M7b on `xb` between `outn` and `vss`, M9b on `xb` between `d9b` and `vss` |

A gate belongs to a device by the net of its gate and the nets of the two diffusions beside it, reached through their contacts, so MN1 and MN2 are told apart although they share `gn`. Only the rows (pieces of Activ) that hold a gate of the pair are judged, so the other devices of `iref` are left alone. The instances of `tia_input` and `tia_fb` inside `tia_core` are flattened with it, and their gates classify as neither device of a pair of `tia_core`, so none of their rows is judged there. A case must fail its own check and pass the other seven, so that we know each check sees its fault and nothing else. No case is committed as GDS. `tests/check_cases.rs` draws the default file into its scratch folder under `target/` and plants every case into a copy of it each time the tests run.

Every patch is a Python file here whose first line says that it is a deliberate test bug, what it changes and which check must then fail. It has one function, `plant(layout, cell)`, that edits the cell in KLayout's database. The cell is `tia_input` unless the patch names another in its `CELL`, as the patches of `tia_fb` and `iref` do.

| patch | what it changes | check that must fail |
|---|---|---|
| `ring_gap.py` | cuts the p+ guard ring (Activ and pSD) by a gap of one 5 nm grid step, between two contacts half way up its left side | ring, with a leak through an opening 5 nm high |
| `no_ring.py` | removes the p+ guard ring with its Activ, pSD, Cont and Metal1 | ring, with no p+ substrate ring |
| `centroid_a_left.py` | moves every gate finger of device A (`inp`) 10 nm left, one grid step past the 5 nm tolerance | centroid tia_input, with A 10 nm left of B |
| `centroid_b_left.py` | the same for device B (`inn`) | centroid tia_input, with B 10 nm left of A |
| `no_dummy.py` | removes the left dummy gate of the upper row | centroid tia_input, with the upper row beginning on a gate of A |
| `centroid_mn2_end.py` | moves one finger of MN2 in the upper row of `iref` to the row's left end (see below) | centroid iref, with B 297.5 nm left of A and the row beginning on MN2 |
| `piece_fewer.py` | turns the rppd piece of `tia_fb` whose head reaches `xa` into salicided GatPoly and removes its SalBlock, so that chain `r1a` reaches `xa` through a wire | pieces tia_fb, with 4 pieces of `r1a` drawn against 5 designed |
| `piece_more.py` | cuts the same piece in two with a 1 um band of GatPoly across the middle of its body, with the SalBlock cut away over the band | pieces tia_fb, with 6 pieces of `r1a` drawn against 5 designed |
| `centroid_tia_core_sink_swap.py` | swaps the first pair of fingers of M3a at the left end of the upper sink row of `tia_core` with the pair of M3b beside it, by landing each drain strap on the other half's track | centroid tia_core sinks, with B 476 nm left of A on the default design of 40 fingers each |
| `centroid_tia_core_no_dummy.py` | removes the dummy at the left end of the drive-and-copy row of half a, with its head and the head's contacts | centroid tia_core drive a, with the row beginning on a gate of M7a |
| `piece_long.py` | stretches the same piece by 5% of its length (0.385 um, on the 5 nm grid) at its head on `xa`, with its SalBlock, pSD and EXTBlock, and moves that head with its contacts and pad out by as much, with Metal1 from the pad back to its vias | pieces tia_fb, with the last piece of `r1a` (R13a_2) drawn 8.115 um long against 7.73 um designed |

`make_cases.py` runs every patch on a fresh copy of the file and writes `NAME.gds` into its output folder. `gds_edit.py` holds what the patches share. The patches find the gates of A and B, the fingers of MN2 and the piece on `xa` by the labels of their nets (KLayout's netlist extraction, with the diffusion beside each gate where a finger is told by its source and drain), not by the finger pattern or the order of the pieces, so they do not share a mistake with the layout code. A patch that cannot plant its fault as described (for instance because the p+ ring is not closed to begin with) raises an error and nothing is written for it, and the test fails.

The 5 pieces of `r1a` are those of the default design (three trim segments of one piece each and a fixed part of two). The pieces check walks `r1a` from `outp`, so the long piece is the fifth and is named after its resistor in the design file. LVS adds up the lengths of series pieces, and it saw this case only as a longer fixed part: when we ran signoff's LVS once on `piece_long.gds` of the design before the wiring allowance of the chains (fixed pieces of 8.2 um), it failed `tia_fb` with `XR13a_1 is rppd W=1 L=16.4 in the schematic and W=1 L=16.81 in the layout`.

`centroid_mn2_end.py` keeps every net whole, as a real misplaced finger would. Taking a gate out of a row would join its source and drain through the diffusion, so the finger of MN2 nearest the middle of the upper row's left segment is taken out with the Activ under it, which leaves two pieces of Activ that each end on MN2 at the cut. The dummy at the left end of that row then becomes a finger of MN2: its gate is tied to the GatPoly bar on `gn` and its head contacts are removed, and the strap of its outer diffusion lands on the `vcp` track instead of the `rs` track. MN2 keeps its 64 fingers and its gate area, its centroid moves 297.5 nm to the left, and the check reports three row ends on MN2 as well. When we ran signoff's LVS once on `centroid_mn2_end.gds`, it passed all three drawn cells, so this fault is one that only our own check sees.

`centroid_tia_core_sink_swap.py` also keeps every net whole. The fingers of M3a and M3b share `gn3` and `vss`, so a pair belongs to a half only by its drain, and the patch moves the Via2 of each of the two drain straps onto the other half's track. The `xb` track lies further out in the channel than the `xa` track and starts further right, so the `xa` strap is stretched on Metal2 and the `xb` track on Metal3 until they meet, and the patch raises an error if either would come within 210 nm of other metal. One pair of M3a of the 20 moves right by two finger pitches (2.38 um each) and one of M3b left by as much, which puts A 476 nm right of B.

The two sense-and-return rows of `tia_core` (M8a in the middle of M10b on `g8a`, and M8b in the middle of M10a on `g8b`) have checks of their own, `centroid tia_core sense a` and `sense b`, which `tilesizer check tia` does not run. An M10 of 14 fingers cannot be split into two equal even parts, so the layout draws 6 and 8, and on the default design M10 lies 891.4 nm right of M8 in both rows (8/7 of the 0.78 um finger pitch). `sense_rows_report_their_offsets` in `tests/check_cases.rs` prints both lines.

The test runs the generator with `$PYTHON_EXE`, which must have the `klayout` module, or with `klayout -b` where `PYTHON_EXE` is not set. If neither can be started, the test fails with one line that says so. It then checks that the generator wrote exactly the cases of its table, so a case that is not drawn, or a patch without a row in the table, fails the test.

The garbled cases are made by the test itself. It cuts the drawn file at byte 4096, and once more half way through the records of `iref` and of `tia_core`, checks that each cut falls inside a record, and expects every check to stop with one line naming the file. In the same way a file without `tia_fb`, `iref` or `tia_core`, or with an empty `tia_core`, and a design file that is missing, cut short or without its `resistors` list, must stop `tilesizer check tia` with one line that names the file, before any verdict is printed.

To look at the cases in KLayout, `make cases` draws them into `build/cases`.

# Characterisation cases

`lut/` is a small table fixture, written by `tilesizer charac` on a reduced grid (both hv devices at tt, L of 1 and 2 um, V_SB of 0 and 0.6 V, V_GS in 0.1 V steps and V_DS in 0.5 V steps), so that lookups can be tested without a full sweep. Its manifest says `"reduced": true` and holds the command that wrote it:

```
tilesizer charac --pdk ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --corners tt --l 1u,2u --vsb 0,0.6 --vgs-step 0.1 --vds-step 0.5 --out tests/cases/lut
```

`tests/charac.rs` runs that command again in its scratch folder and fails if any of the three files differs by a byte, so a change to the sweep or the format must rewrite the fixture with this command. The same tests load copies of the fixture with a garbled row, a cut table, a missing table and a missing manifest, and expect each to fail.

`ngspice/garbled_wrdata.sh` is a deliberate test stand-in for ngspice, chosen with `NGSPICE`. It answers `-v` as ngspice does and, for a deck, writes a `wrdata` file with the right header and a first row holding `4.3e-14x`. `tilesizer charac` must then stop with one line that names the deck, the file and the line, and leave no table and no manifest.

# Sizing cases

Every file in `size/` is one request that `tilesizer size tia` must refuse. After any `#` comment lines, a case holds the arguments on one line and, on the next, a phrase that the error must contain. `tests/size.rs` runs every `.case` file from the top of the repository with a fresh `--out` folder and expects a non-zero exit, exactly one line on stderr that holds the phrase, and an empty `--out` folder. A new file is a new case, and the test fails if the folder holds none. In both lines `{empty}` stands for an empty folder that the test makes, so that a missing table folder can be written as a case.

| case | request | what the error must say |
|---|---|---|
| `rf_mega.case` | `--rf 5M` | that M is ambiguous between mega and milli |
| `cpd_unit.case` | `--cpd 5kohm` | that a resistance is not a capacitance |
| `ratios_negative.case` | `--x -0.1 --k -7` | that X must be positive, although XK is 0.7 |
| `xk_one.case` | `--x 0.1 --k 10` | that XK of exactly 1 must stay below 1 |
| `x_above_one.case` | `--x 1.2 --k 0.5` | that X must stay below 1 |
| `x_zero.case` | `--x 0 --k 7` | that X must be positive |
| `rf_range.case` | `--rf 50k` | the range of Rf, 1 to 20 kohm |
| `cpd_range.case` | `--cpd 20p` | the range of C_PD, 500 fF to 10 pF |
| `ib_range.case` | `--ib 1m` | the range of I_B, 10 to 100 uA |
| `x_garbled.case` | `--x 0.1x` | that `0.1x` is not a ratio |
| `tables_missing.case` | `--lut {empty}` | the folder, and the `tilesizer charac` command that writes the tables |
| `tables_reduced.case` | `--lut tests/cases/lut` | that the tables were swept on a reduced grid |
| `ib_high.case` | `--ib 100u` | that no design meets the targets, naming each target, corner and value that the closest candidate misses |
| `rf_low_thesis.case` | `--rf 1.1k --cpd 6.54p --ib 76.7u --x 0.075 --k 7.7` | the trim switches' capacitance on each output above 250 fF, half of the 500 fF load |
| `rf_1k.case` | `--rf 1k` | the same target |
| `rf_2k.case` | `--rf 2k` | the same target |

The three low-Rf cases were refused for a resistor length before the feedback network chose its own rppd width (issue 15); every refusal must now name a target of the sizing, and no case may print a negative length or an unrounded number.

The same test file sizes the default request (Rf 5 kohm, C_PD 5 pF, I_B 40 uA, X 0.1, K 7) on the full tables in `build/lut`, so it must run after `make lut`. It expects exactly `tia.spice`, `netlist/tia_fb.spice`, `tia/design.json`, `tia/report.md` and the benches, a row of figures for each of the six corners, and a netlist of kit devices only (`sg13_hv_nmos`, `sg13_hv_pmos`, `rppd` and `cap_cmim`, with `m=1`) inside `iref`, `tia_input`, `tia_fb`, `tia_core` and `tia`. `tilesizer check op` must pass on that design. We then raise the tt I_D of the drive transistor `M7a` in a copy of `design.json`, and the check must fail on that device alone at +20% and pass at +10%. Two runs of the same request must write the same netlist and design file to the byte.

# Bench fixtures

The netlists in `bench/` stand in for `tia`, `tia_core` and `iref` with ideal elements (E, G, H and B sources, resistors and capacitors), so that every figure that `benches/*.sp` prints can be worked out by hand. `tests/bench_fixtures.rs` renders each bench with the default design values, writes a netlist that sets the fixture's parameters and includes it, runs the bench at tt in a folder of the case's own under `target/`, and compares the printed figures with the hand values that it computes from the same parameters. `stop.spice` sits next to a fixture, outside it, and makes a transient run abort at `t_stop`, which is how the tests see what a bench prints after a run that stopped early.

## The xschem bench of the symbol

`proof/fake_ngspice.sh` is a second test stand-in for ngspice, for the proof of `tilesizer size tia`. For a tran deck it copies the file named by `FAKE_TRAN` to `tran_outputs` (none when `FAKE_TRAN` is empty), and for an ac deck it prints `FAKE_AC`. `tests/proof.rs` writes the outputs that it wants into its scratch folder: none, a garbled line, outputs that hold no pulse, and outputs that come back within 20 ns and then rest 8.05% or 7.95% off quiescent, and an ac log with no `bw_mhz` or with 29.9 MHz. The sizing must stop with one line and write nothing for the first four, refuse 8.05% and 29.9 MHz naming the figure and corner, and write the design at 7.95%.

`xschem/tia_instance.sch` is a small bench around one instance of `tia.sym`: the supply, the three trim bits (code 5), 10 uA into `inp` and 0.5 pF on each output, with `vss` on ground. `xschem/xschemrc` gives xschem a library path of its own folder and xschem's devices. `tests/symbol.rs` copies both beside the symbol that tilesizer writes, netlists the bench with xschem, and runs it in ngspice at tt with `netlist/tia.spice`, against the same bench written by hand in the subcircuit's port order.
