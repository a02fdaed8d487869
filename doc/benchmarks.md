# Benchmarks

These are measurements of the tool's own runs on one machine, not timed tests. Nothing in CI depends on them.

## Characterisation sweep

The default sweep (`tilesizer charac --pdk ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos`, 384 ngspice runs of 5,220 points each) was run twice in one sitting by `sh bench/charac.sh`, first with all cores and then with one. The run started at 2026-12-23T05:03:19Z on an 8-core AMD EPYC (x86_64) with 23 GiB of memory and no other run of ours on it, using the release build.

| figure | 8 jobs | 1 job |
|---|---|---|
| wall time | 9.3 s | 67.2 s |
| user time | 59.8 s | 61.5 s |
| peak resident memory of tilesizer and its ngspice runs together | 166 MiB | 55 MiB |
| largest single process | 55 MiB | 40 MiB |
| size of the output folder (`du -sk`) | 201 MiB | 201 MiB |

The speed-up on 8 cores is 7.2 times. Each run costs about 0.16 s of one core, so the sweep is bound by the number of runs and scales with the cores until the number of jobs nears 384.

The script prints every figure of the table. Wall time comes from `date` around each run, user time and the largest single process (the maximum resident set of tilesizer or any one of its children) from `/usr/bin/time -v`, the peak of the whole tree from the resident sets of tilesizer and its children summed every 0.1 s by `ps`, and the folder size from `du -sk`. A sample every 0.1 s can miss a short peak, so the tree figure is a lower bound. The twelve tables hold 167,040 rows each, about 16.8 MiB of CSV a table.

## Sizing with the proof

Since issue 29 `tilesizer size tia` proves its design on the tran and ac benches of the schematic at the six corners before it writes anything, twelve ngspice runs a candidate, `--jobs` of them at once. It was timed with `date` around each run on 2026-12-24 from 08:21Z, on the 8-core AMD EPYC with nothing else of ours running, the tables loaded from `build/lut` and the release build of the tree after commit a7ce806:

| request | jobs | candidates proved | outcome | wall time |
|---|---|---|---|---|
| default (Rf 5 kOhm, C_PD 5 pF) | 8 | 1 | sized | 6.6 s |
| default | 2 | 1 | sized | 19.6 s |
| default | 1 | 1 | sized | 38.2 s |
| `--rf 12k --cpd 3p` | 8 | 1 | sized | 7.5 s |
| `--rf 13.50k --cpd 8.13p --ib 59.0u --x 0.094 --k 7.66` | 8 | 2 | sized | 13.2 s |
| `--rf 3.53k --cpd 5.33p --ib 93.9u --x 0.086 --k 7.88` | 8 | 4 | refused | 19.5 s |
| `--rf 20k --cpd 10p` | 8 | 4 | refused | 20.8 s |
| `--rf 14.44k --cpd 8.16p --ib 99.6u --x 0.162 --k 2.64` | 8 | 4 | refused | 23.3 s |

The search itself, tables included, takes about 1 to 2 s of that. One proof costs about 38 s of one core (the default at one job), mostly the six tran runs, whose trim search and 500 ns transient take about 4 s each, so on two cores a request refused after four candidates takes about 80 s. Before the proof a run took 0.6 to 1.0 s. The test suite sizes many requests, and `cargo test --release` took 15 min 36 s on the 8 cores in this issue's first full run (the layout tests then sized their requests with one job; with four jobs each the two slowest test files fell from 238 and 212 s to 64 and 57 s).

## Sign-off run

A whole `signoff run signoff/tia.toml` runs every bench of the specification at the six corners: ac, loop, dc and tran, the startup bench after each of its four supply ramps (1 us to 1 ms, with a time step of at most tramp/200), startup_zero and noise, the 40 mismatch samples of the dc bench at tt for the offset row and the 40 at sf_hot for our own row `supply_mismatch`. Since commit 090a25b every bench runs on extracted netlists: the loop bench on `tia_core` and `iref`, the others on `tia`, and every bench but noise with KLU. It also runs the six planted fault entries, each of which simulates its row again at the six corners in a copy of the project after its build, or runs LVS there. DRC, LVS and extraction run on the drawn cells.

| run | spec | faults | whole run |
|---|---|---|---|
| `taskset -c 0,1 signoff run signoff/tia.toml -j 2`, with `tia` drawn and every bench extracted, 2026-12-24 from 00:40Z (commit 090a25b) | 1902 s | 1004 s | 48 min 26 s |
| `taskset -c 0,1 signoff run signoff/tia.toml -j 2`, with `tia_core` drawn as well and the loop bench extracted, 2026-12-23 from 19:35Z | 411 s | 554 s | 16 min 7 s |
| the same, with `tia_input`, `tia_fb` and `iref` drawn, 2026-12-23 from 17:03:33Z | 211 s | 145 s | 5 min 57 s |
| the same, with `tia_input` alone drawn, 2026-12-23 from 09:08:27Z | 170 s | 92 s | 4 min 22 s |
| the same, before the start-up and noise benches and the supply samples, with two faults | 93 s | 124 s | 3 min 38 s |

In the newest run DRC took 12 s, LVS 14 s and extraction 25 s for the five drawn cells, and the spec check, 140 extracted runs of the benches with the mismatch samples, took 32 minutes on the two cores. Before it, with four cells drawn, DRC took 26 s, LVS 12 s and extraction 20 s. A `signoff sim` of the loop bench on the extracted netlists took 75 s at tt on one core, with its trim search, and the faults took longer mostly because the entry r1_half now runs it at all six corners, one after the other, where it did not run before. The clean clone's `.ci/run` of the same commit, with six cores while the two-core run held the other two, took 14 min 43 s from the clone to its end, `make test` included.

The run of 2026-12-24 ran in the working tree on cores 0 and 1 while the crossings of `tests/crossings.rs` on the extracted netlists used five of the other six (`taskset -c 2-7`). `make test` then took 5 min 36 s on cores 0 and 1 with the build, the tables and the sized design in place, and a build of the crate and its tests from nothing took 2 min 13 s more on the same two cores, so a CI run on two cores comes to about 57 minutes against the budget of 60, with the sweep of the tables (about half a minute on two cores) on top. The dc bench, which runs 80 mismatch samples and the six corners of the supply fault besides its own six, is the largest share, since each of its runs holds a trim search of sixteen operating points. Its transient was cut from 20 to 5 us for this run, with the same figures, and KLU ran it 2.4 times faster on the extracted `tia` at tt.

All runs were made on the same 8-core AMD EPYC with the release build. The run of 2026-12-23 from 19:35Z ran in the working tree on cores 0 and 1 while the clean clone's `.ci/run` used the other six, the next two in the working tree after `make test` or `make layout` with nothing else of ours running, and the oldest on a clean clone after `make test`. Wall time is from the shell's `time`, and the check times are those that signoff prints. On two cores the whole run took 16 minutes with one bench extracted, and takes 48 minutes with every bench extracted. With the step limited to tramp/200, the startup bench stores 582 time points after its 1 ms ramp at tt and 4,674 after its 1 us ramp, where the reference's turn-on forces smaller steps. signoff does not print the time of each bench, so the share of each is not measured.
