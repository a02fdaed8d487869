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

## Sign-off run

A whole `signoff run signoff/tia.toml` now runs the ac, loop, dc and tran benches on the schematic at the six corners, the 40 mismatch samples of the dc bench for the offset row, and the two planted faults, each of which simulates its row again at the six corners in a copy of the project after `make size`. The start-up and noise benches are not built yet, so this is not yet the time of a run with every bench. Both runs were made on the same 8-core AMD EPYC, on a clean clone after `make test`.

| run | spec | faults | whole run |
|---|---|---|---|
| `.ci/run`, all 8 cores | 25 s | 17 s | 1 min 53 s for the whole of `.ci/run`, build and tests included |
| `taskset -c 0,1 signoff run signoff/tia.toml -j 2` | 93 s | 124 s | 3 min 38 s |

On two cores the whole run takes about 4 minutes against the budget of 60, so the benches of the amplifier leave most of the budget to the start-up benches and to extraction.
