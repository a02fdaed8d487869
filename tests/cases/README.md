# Planted layout cases

Each GDS here is the default `tia_input` cell of `tilesizer layout tia` with exactly one fault planted by `make_cases.py`, and `tests/check_cases.rs` runs `tilesizer check tia` on every one of them. A case must fail its own check and pass the other one, so that we know each check sees its fault and nothing else. The library name of every file names the generator (`tests/cases/make_cases.py from tilesizer layout tia`).

| file | what it holds | check that must fail |
|---|---|---|
| `ring_gap.gds` | the p+ guard ring (Activ and pSD) cut by a gap of one 5 nm grid step, between two contacts half way up its left side | ring, with a leak through an opening 5 nm high |
| `no_ring.gds` | the p+ guard ring removed, with its Activ, pSD, Cont and Metal1 | ring, with no p+ substrate ring |
| `centroid_a_left.gds` | every gate finger of device A (`inp`) moved 10 nm left, one grid step past the 5 nm tolerance | centroid, with A 10 nm left of B |
| `centroid_b_left.gds` | the same for device B (`inn`) | centroid, with B 10 nm left of A |
| `no_dummy.gds` | the left dummy gate of the upper row removed | centroid, with the upper row beginning on a gate of A |
| `garbled.gds` | the first 4096 bytes of the cell's GDS, cut inside a record | neither can run, and the command stops with one line naming the file |

The generator finds the gates of A and B by the labels of their nets (KLayout's netlist extraction), not by the finger pattern, so it does not share a mistake with the layout code.

## Drawing the cases again

The cases are committed and are only drawn again when the cell changes. From the top of the repository, draw the default cell and run the generator in KLayout:

```
cargo run -- layout tia
klayout -b -r tests/cases/make_cases.py -rd src=build/gds/tia.gds -rd out=tests/cases
```

A Python that has the `klayout` module runs the same script with the same arguments, for example `$PYTHON_EXE tests/cases/make_cases.py src=build/gds/tia.gds out=tests/cases`. Both write byte-identical files, because the timestamps are left at zero. The generator stops with an error when a fault cannot be planted as described (for instance when the p+ ring is not closed to begin with), so a case is never written half done.
