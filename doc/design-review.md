# Design review

The design review of the `tia` front end changed the design in fourteen places, in three groups: ordinary operation, budgets, and limits, errors and mode changes. A fix counts only once the test or run named in its row has passed. So far only the input pair `tia_input` is drawn, and it passes DRC and LVS in signoff, but none of the fixes below rests on it, so every row is still open.

## Ordinary operation

| finding | fix | shown by | exists |
|---|---|---|---|
| O1 loop probe with no place in the extracted cell | Rf ends brought out as `fbp` and `fbn` on `tia_core` and joined to the outputs in `tia`, Tian probes at both pins in antiphase | the `loop` bench on the extracted `tia_core` at the six corners in `signoff run`, and LVS of `tia` for the joins | not yet, needs `tia_core`, `tia` and the loop bench |
| O2 second pole too close to the crossover | ω_o at least three times ω_t with Q at most 0.7 at every corner, sized with G_m = g_m7 | the `stability model` check at tt against the loop bench on the schematic (within 5 degrees), then the phase_margin row at the six corners | not yet, needs the sizing and the loop bench |
| O3 reference spread sets the supply spread | reference pair in weak inversion, supply current printed for each corner by the sizing, recovery run at tt and ss_cold before layout | the `supply budget` check at the six corners, the supply_current and recovery rows, and the schematic recovery runs at tt and ss_cold recorded with the sizing of the amplifier | not yet, needs `iref` and the dc and tran benches |
| O4 ratio errors multiplied by 1/(1 - XK) | M10 and M6 cascoded, X' and K' read at the real drain voltages, X'K' above 0.8 refused | the thesis-equation test (measured X' and K' within 5% of the predicted ones) and the operating-point check (15%) | not yet, needs the tables and the sizing |
| O5 common-mode margin row without a crossing | row dropped from the specification, current-loop ringing shown by the tran bench, gain peak in the sizing report | the tran waveform at tt in the datasheet and the gain peak in the sizing report | not yet, needs the tran bench and the sizing report |

## Budgets

| finding | fix | shown by | exists |
|---|---|---|---|
| B1 supply current at sf_hot at the limit | as O3, tt budget of at most 1.15 mA, mirror devices long or cascoded | the `supply budget` check and the supply_current row at sf_hot | not yet, needs the dc bench |
| B2 tail and M3 currents apart by δ | M3 biased from a scaled tail replica at the same drain voltage, δ in the sizing's quiescent KCL | the thesis-equation test (measured δ within 2% of I_TAIL/2) and the operating-point check | not yet, needs the sizing and `tia_core` |
| B3 wrong sign of R1² in thesis equations 2.1 and 5.16 | the `model` module codes the derived form with +R1² | a unit test against equation 2.3 at its own numbers, and one ngspice `.ac` run of the internal stage agreeing within 5% | not yet, needs the `model` module |
| B4 CI may run out of time | start-up step at most tramp/200 during the ramp, budget of 60 minutes on 2 cores | the time of a whole `signoff run`, recorded with the first whole run and with every run that adds a bench | not yet, needs the benches |

## Limits, errors and mode changes

| finding | fix | shown by | exists |
|---|---|---|---|
| L1 zero-state start-up passes without the start-up device | fault planted in the generator, `.ic` on both gate lines without `uic`, current read across R_s, DC value from an `.op` with `.nodeset` | the start-up fault entry printing `startup_zero.iref_ratio` below 0.95, and a healthy zero-state run whose current at t = 0+ is below 1% of its final value | not yet, needs `iref` and the start-up benches |
| L2 recovery limited by the current loop | pole at the gates of M8 and M10 at 60 MHz or more, X'K' at most 0.8, tran at the six corners on the schematic before layout | the schematic tran runs at the six corners, then the recovery row after extraction | not yet, needs the sizing and the tran bench |
| L3 XK fault that can go uncaught | netlist and layout writers patched after the guard for X'K' near 1.3, runaway current predicted by hand, supply read at the end of a short `.tran` | the M10 fault entry with `dc.idd_ma` printed at the six corners and above 1.6 mA where the hand prediction says, any other corner listed as a miss | not yet, needs the writers of `tia_core` and the dc bench |
| L4 I_D7 check that cannot fail, or fails a healthy design | measured X', K' and δ compared with the sizing's predictions, the request's form tested on a fixture with an ideal I_B and δ forced to zero | a healthy tt run passes, and the fixture with M10 2% wide fails | not yet, needs the sizing and the fixture |
| L5 bad requests accepted | only the quantity's own unit after the scale, bare `M` refused, X or K at or below zero and X of 1 or more refused, Rf, C_PD and I_B checked against ranges | cases in tests/cases for `--rf 5M`, `--cpd 5kohm`, `--x -0.1 --k -7` and `--x 0.1 --k 10`, each exiting non-zero with a clear message | not yet, needs the `size` command (the `units` unit tests already refuse `5M` and `5kohm` as a capacitance) |

## Second review

A second review of the design raised two more cases. Neither part that they concern is built yet, so each case stands as a rule that the part must follow once it is built, with its own key for `signoff/pending`. The table at the end of this section gives both rules.

### Mismatch in the current loop and the supply limit

The specification asks for its rows over corners and mismatch, but only the offset row draws mismatch samples, and the sizing works with nominal X', K' and δ. Because M5 is one device for both halves and the loop error is alike in both, a mismatch sample can raise I_D7 in both halves together. Both outputs then move by the same amount, so the offset does not show it, while the supply current can pass 1.6 mA.

The hand check below uses the sizing's KCL, I_D7 = (I_B + δ)/(1 - X'K'), at sf_hot for a design that the sizing accepts at 1.52 mA, with I_B = 52 uA and I_TAIL/2 = 390 uA. In the sample, M5 is 3% above its replica (δ = 0.03 × 390 uA = 11.7 uA) and X'K' is 5% high. The 5% was put into X' (0.100 to 0.105, with K' = 7).

| quantity, per half | nominal | sample |
|---|---|---|
| I_B + δ | 52 uA | 63.7 uA |
| X'K' | 0.700 | 0.735 |
| I_D7 | 173 uA | 240 uA |
| M10 current (X'K' I_D7) | 121 uA | 177 uA |
| M8 current (X' I_D7) | 17 uA | 25 uA |
| extra over nominal from M5, M10 and M8 | | 12 + 55 + 8 = 75 uA |

With δ rounded to 12 uA as in the case, I_D7 = 64/0.265 = 242 uA. Both halves add about 150 uA, so the supply current goes from 1.52 mA to 1.67 mA against the limit of 1.6 mA. With the 5% in K' instead, M8 adds 7 uA rather than 8 uA. At the largest X'K' that the sizing accepts, 0.8, an error of 25% gives 0.8 × 1.25 = 1.0, and there is no finite operating point. The case's numbers reproduce, and the case held for the design as planned, since neither the specification nor the project's checks run the supply current over mismatch samples.

### Output load and phase margin

Several chips will reuse the block, but neither the ports nor the benches give a load on `outp` and `outn`, so the phase margin would be signed off on unloaded outputs. The output capacitance sets the second pole of the internal stage.

The hand check uses equation 2.4 of "Wide Dynamic Range, Low Power Dissipation Optical Preamplifier for Wireless Infrared and LAN Communications" (section 2.1, Stability), with M7 as the drive transistor, which gives ω_o = sqrt(g_m7/(C_x C_out R1)) and Q = (1/C_f) sqrt(C_x C_out/(g_m7 R1)), the same as Q = 1/(ω_o R1 C_f). It takes g_m7 = 1.5 mS, R1 = 5.3 kOhm, C_x = 1.25 pF and C_out = 0.36 pF from the case, and sets C_f to 0.34 pF so that Q is 0.7 without load. C_x and C_f are held fixed as load is added. For the margin the loop was taken as A/(1 + s/ω_d) times the second-order term, with A = 16 and a crossover near 45 MHz from the budgets (ω_d = 2π × 2.8 MHz). The right-half-plane zero of equation 2.3, at (g_m7 - 1/R1)/C_f or about 614 MHz, is left out, and it would cost about 4 degrees more.

| load per output | C_out | f_o | Q | phase margin |
|---|---|---|---|---|
| none | 0.36 pF | 126 MHz | 0.70 | 64 degrees |
| 0.5 pF, sizing unchanged | 0.86 pF | 82 MHz | 1.08 | 45 degrees |
| 1 pF | 1.36 pF | 65 MHz | 1.36 | 8 degrees |

The case's own figures do not all reproduce. Its capacitances give 126 MHz, not 135 MHz, and 135 MHz would need C_x C_out = 0.39 pF² rather than 0.45 pF². With 1 pF added, the pole falls by sqrt(0.36/1.36) = 0.51, to 65 MHz here or to 70 MHz from the case's 135 MHz, which agrees. With C_f fixed, Q rises by the inverse factor to 1.36, not to about 1. The same loop gives 66 degrees at 135 MHz and Q = 0.7, close to the case's 65, and about 35 degrees at the case's 70 MHz and Q = 1. Either way the margin ends far below 50 degrees against the 55 required, so the case held for the design as planned.

Note that C_f for Q = 0.7 comes out close to C_out, while equation 2.4 assumes it much smaller, so these figures are a guide only. The 0.5 pF row also shows that connecting the load in the benches is not enough on its own. The design sized without load would lose about 18 degrees, so the sizing must place the second pole with the load included.

### Rules for the parts

| case | held for the design | status | rule once built | key in `signoff/pending` |
|---|---|---|---|---|
| mismatch in the current loop breaks the supply limit | yes | not built yet | the sizing applies its X'K' and supply guards at 3-sigma values of X', K' and δ rather than nominal ones, and a project check holds the supply current over mismatch samples at sf_hot to 1.6 mA | `tilesizer:review:mismatch_supply` |
| phase margin signed off on unloaded outputs | yes, with other figures for the pole and Q | not built yet | a maximum load of 0.5 pF per output (`outp` and `outn`, each to vss) is stated in the ports table, the sizing uses it, every amplifier bench connects it, and the phase margin is also checked without load | `tilesizer:review:output_load` |
