# Characterisation tables

The sizing reads every device from tables that `tilesizer charac` sweeps in ngspice with the kit's own PSP models, one table a device and corner. The default run sweeps both hv devices at the six corners of the specification:

```
tilesizer charac --pdk ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos
```

It writes `build/lut/DEVICE.CORNER.csv` for each of the twelve pairs and `build/lut/manifest.json`, which records the grid, the corners, the command, the kit and the ngspice version. `make lut` runs this command when one of the sources that shape the tables has changed, and `make test` then compares the tables with ngspice (see below).

## The sweep

Each device has a fixed width of 10 um and one finger. The grid is the same at every corner.

| axis | values |
|---|---|
| L | the device's shortest (0.45 um for the NMOS, 0.40 um for the PMOS), then 0.6, 0.8, 1, 1.5, 2, 3 and 5 um |
| V_SB | 0, 0.3, 0.6 and 1.2 V |
| V_DS | 0.05 to 3.55 V in 0.1 V steps (36 points) |
| V_GS | 0 to 3.6 V in 25 mV steps (145 points) |

V_DS ends at 3.55 V rather than 3.6 V, because 3.6 V does not lie on a 0.1 V grid that starts at 0.05 V and a point past the supply would be of no use. A lookup above 3.55 V is refused.

One ngspice run covers one device, corner, length and V_SB, with a nested `dc` sweep of V_GS inside V_DS, so the default request is 384 runs of 5,220 points. The runs are shared among `--jobs` workers (the number of cores by default), each ngspice with one thread, and a progress bar counts them as they finish. A corner is the MOS section of `cornerMOShv.lib` (`mos_tt`, `mos_ss`, `mos_ff`, `mos_sf` or `mos_fs`) at the corner's temperature in `.temp`. Every run has its own folder under `build/lut/runs` with its deck, a copy of the kit's `.spiceinit` and the ngspice log. The folder is removed after a good run and kept after a failed one, so that the deck and the log can be read. The kit's `.spiceinit` loads the OSDI models, and HOME points at the run folder so that no `.spiceinit` of the user's can change a run.

The PMOS deck turns the three sources round, so that the PMOS sweeps V_SG, V_SD and V_BS. Its table is written in the same positive magnitudes as the NMOS table (I_D, V_GS, V_DS, V_SB, V_th and V_dsat are all positive), which is also how the PSP model reports them.

A table is written to a `.partial` name and renamed once it is complete, and the manifest is written last in the same way. A new run removes the old manifest first, so after an interrupted or failed run no manifest vouches for tables that may be stale, and every lookup refuses the folder.

Reduced grids for tests are made with `--l`, `--vsb`, `--vgs-step` and `--vds-step`, and the manifest then says `"reduced": true`. The fixture in `tests/cases/lut` was written this way.

## The table format

Each CSV file has one header line and then one row a grid point, ordered by L, V_SB, V_DS and V_GS, with V_GS the fastest. The manifest lists the same columns and units.

| column | unit | contents |
|---|---|---|
| `l` | m | channel length |
| `vsb`, `vds`, `vgs` | V | the bias, as magnitudes for the PMOS |
| `id` | A | drain current |
| `gm` | S | gate transconductance |
| `gds` | S | output conductance |
| `cgg` | F | whole gate capacitance, the model's `cgg` plus the gate-source, gate-drain and gate-bulk overlaps |
| `cgd` | F | gate-drain capacitance, the model's `cgd` plus the gate-drain overlap |
| `vth` | V | threshold voltage |
| `vdsat` | V | saturation voltage |

The PSP model reports the overlap capacitances apart from its intrinsic `cgg` and `cgd`. We add them because the sizing needs what an AC analysis sees at the gate. `lut_reference` below compares both sums with the imaginary part of an AC gate current.

## Lookup

`Table::at` interpolates between the neighbouring grid points on all four axes. Along V_GS, I_D, g_m and g_ds are interpolated in their logarithm when both neighbours are positive, because they grow exponentially in weak inversion and a straight line between points 25 mV apart would put I_D up to about 6% high half way. Every other quantity, and every quantity along L, V_SB and V_DS, is interpolated linearly. A point outside the grid on any axis is an error that names the axis and the range of the table, never an extrapolation.

The inverse lookup `Table::at_gm_id` takes g_m/I_D, L, V_DS and V_SB and returns the whole point, from which the sizing reads the current density I_D/W and g_m/C_gg. It searches down from the top of V_GS, where g_m/I_D is least, to the first crossing, so it always answers on the strong-inversion side of the peak of g_m/I_D. Inside the step that brackets the target it finds V_GS by bisection on the same interpolation that `at` uses, so the point returned has the asked g_m/I_D. A target below the least g_m/I_D or above the peak is an error that gives the table's own limit.

## Checks

`tilesizer check lut` (part of `make test`) compares the tables with ngspice at one bias point, L = 1 um, V_GS = 1.0 V, V_DS = 1.5 V and V_SB = 0, for both hv devices at tt and at sf_hot. Note that V_DS = 1.5 V lies half way between two grid points, so the check also covers interpolation along V_DS.

| check | compares | limit |
|---|---|---|
| `lut_reference` | I_D from a separate `op`, and g_m, g_ds, C_gg and C_gd from an AC analysis at 1 MHz of two copies of the device (one driven at the gate, one at the drain), against the table | 2% each |
| `lut_derivative` | g_m of the table against the central difference of I_D over one V_GS step | 2% |
| `lut_weak_inversion` | g_m/I_D at 0.3 V below the table's V_th, as n = 1/(U_T g_m/I_D) with U_T at the corner's temperature | n from 1.1 to 1.8 |
| `lut_threshold` | V_th of the table against the threshold extrapolated from the peak of g_m at V_DS = 0.05 V, V_GS - I_D/g_m - V_DS/2, both at the V_GS of that peak | 0.15 V |
| `lut_saturation` | V_dsat of the table against its square-law value 2 I_D/g_m | a ratio of 0.5 to 1.05 |

The reference reads terminal currents, not the model's own operating-point values, so a wrong sum of capacitances, a swapped sign or a swapped axis shows. The last two checks are hand calculations from the table's own currents. They are loose, because mobility degradation moves the extrapolated threshold and velocity saturation lowers V_dsat below the square law, but a factor of 2 or a wrong sign fails them.

`make lut` and then `tilesizer check lut`, run on 2026-12-23 on the default grid, passed all twenty outcomes. The reference deviations were at most +0.14% (g_ds of the PMOS at sf_hot) and the derivative agreed within 0.01%. The slope factor n was 1.359 and 1.396 for the NMOS and 1.548 and 1.580 for the PMOS, at tt and sf_hot. V_th lay 0.087 V (NMOS, tt) or less from the extrapolated threshold, and V_dsat was 0.67 to 0.81 of 2 I_D/g_m.

Interpolation between V_GS, L and V_SB grid points is not compared with ngspice. The tests hold it exact on synthetic tables that are exponential along V_GS and linear along the other axes.

A sweep stops with one line on stderr, and exits non-zero, when the kit or a device or corner is unknown, PDK_ROOT does not hold the kit, ngspice cannot be started, ngspice reports an error in its log (it exits 0 after many errors, so the log is read too), or a `wrdata` file has the wrong header, a short row, a value that is not a number, or the wrong number of points. The message names the deck and the line. `NGSPICE` chooses another ngspice program, which the tests use to plant a garbled `wrdata` file.
