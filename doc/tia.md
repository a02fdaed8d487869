# tia front end

`tia` is a photodiode preamplifier for a wide range of input currents on ihp-sg13g2. It is the fully differential transimpedance amplifier with output-stage dynamic biasing from the thesis "Wide Dynamic Range, Low Power Dissipation Optical Preamplifier for Wireless Infrared and LAN Communications" (section 5.3), together with the beta-multiplier reference that biases it. Every device is a thick-oxide sg13_hv_nmos or sg13_hv_pmos for the 3.0 to 3.6 V supply. The photodiode sits across the two inputs (thesis section 1.2.1), and each output moves by Rf times the photocurrent for a large loop gain. The specification is kept in `signoff/tia.limits.toml`. This datasheet is in progress. The whole front end is sized and drawn, its schematic is `netlist/tia.spice`, and signoff runs every bench of the specification on the extracted layout: the amplifier's five binding rows, the reference's two start-up rows, the stretch rows noise, area and offset, and our own row of the supply current over mismatch are all met there at the six corners. The findings of the design review and their status are kept in `doc/design_review.rst`.

## The circuit

### The two halves

Each half (`a` and `b`) is a voltage amplifier with a resistor in feedback (thesis sections 2.1 and 2.3). The PMOS input device M1, fed from the shared tail M5, turns the input voltage into a current at the internal node x. M3 sinks half of the tail current at x, so no DC current flows in R1. M7 and R1 form the internal transimpedance stage from x to the output, and the gain of the voltage amplifier is A = g_m1 R1. The feedback resistors Rf are cross-coupled, from each output to the opposite input, to give the inversion. Diode clamps across R1 and Rf limit the swing and speed up recovery after large pulses (thesis section 3.2).

At rest R1 ties the gate and drain of M7 together, so each output sits at V_GS7, and because Rf carries no DC current the inputs sit there as well. An NMOS pair would leave no room below that for its tail, which is why the pair is PMOS. Note that thesis equations 2.1 and 5.16 print the R1² term with the wrong sign. We use the form derived from the two nodal equations of the internal stage, which keeps A below g_m1 R1.

R1 is drawn as a copy of Rf, piece for piece, so that the two track over process and temperature and the loop stays stable as the gain changes (thesis section 2.1). The rppd sheet resistance spreads too far for an untrimmed gain, so a 3-bit trim code shorts segments of Rf and R1 alike. Rf and R1 of both halves and their trim switches form the cell `tia_fb` (see "The feedback network" below).

Any difference δ between the currents of M1 and M3 flows through R1 into the output, where the dynamic biasing multiplies it. M3 therefore takes its gate from a diode fed by a scaled replica of the tail device at the same drain voltage.

### Dynamic biasing

M9 copies the current of M7 at ratio X, and the cascode M11 holds its drain near that of M7. The copy flows through the diode M8, and M10 on the other half returns K times it into that half's output, next to the fixed bias I_B from M6. At rest this gives I_D7 = I_B/(1 - XK) (thesis equations 5.12 and 5.13). For example, the request I_B = 40 uA, X = 0.1 and K = 7 gives I_D7 = 133 uA, of which 93 uA comes from M10.

When a photocurrent pulls current from M7 on one side, M7 on the other side carries more, and its copy raises the current of the M10 that feeds the first side. The signal current in M7 falls by a factor of 1 + XK (thesis equation 5.18), so M7 stays on for photocurrents well past the I_B/2 at which the traditional design cuts off (thesis section 2.4.2).

The loop through M9, M8 and M10 around both halves is positive with a current gain of XK, so XK must stay below 1. What counts are the ratios X' and K' at the real drain voltages, not the drawn widths, so M10 and M6 are cascoded. The sizing reads X', K' and δ from the characterisation tables, solves I_D7 = (I_B + δ)/(1 - X'K'), and refuses a design whose X'K' exceeds 0.8 at any corner.

The boost of the stage's transconductance to G_m = g_m7 + g_m10 g_m9/g_m8 (thesis equation 5.15) holds only below the pole at the gates of M8 and M10. The stability sizing therefore takes G_m = g_m7 for the second pole. The same pole sets how quickly the current loop settles after a pulse, so the sizing places it at 60 MHz or more.

### The reference

`iref` is a beta multiplier with an NMOS pair of area ratio 4, an rppd source resistor R_s and a 1:1 cascoded PMOS mirror. A start-up branch pulls current into the loop while the reference is off and turns itself off once the loop conducts. The NMOS pair runs in weak inversion, where I = n U_T ln 4 / R_s. The current then follows absolute temperature and 1/R_s rather than the mobility, which keeps the spread of the supply current over the corners small, because the whole supply current is a multiple of it. An input pair in weak or moderate inversion then has g_m proportional to 1/R_s, so A = g_m1 R1 tracks the resistor corners. Mirror masters in `iref` give the gate voltages of M5, M6, the tail replica that biases M3, and the cascodes.

## Ports of `tia`

| port | direction | meaning | maximum load |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | |
| vss | ground | 0 V, substrate | |
| inp, inn | input | photodiode across them | |
| outp, outn | output | differential output, at V_GS7 at rest, 0.76 V at tt and 0.73 to 0.82 V over the six corners in the sizing's prediction | 0.5 pF on each output, to vss |
| fbp, fbn | input | output ends of Rf, on `tia_core` only (joined to `outp` and `outn` inside `tia`) | |
| trim0, trim1, trim2 | input | gain trim code, static levels of 0 V and VDD (the NMOS switches need the full supply on their gates; every bench drives them from the supply) | |

## Cells

| cell | contents | status |
|---|---|---|
| `tia_input` | the input pair M1a and M1b as a common-centroid array with dummies, in its n-well with the tie ring, inside the p+ guard ring | drawn, passes DRC and LVS in signoff |
| `iref` | beta multiplier, start-up, mirror masters and cascode bias, with the ports vdd, vss, gp, vcp, gn3 and vb11 | drawn from the design file, passes DRC and LVS in signoff |
| `tia_fb` | Rf and R1 of both halves and their trim switches, with the ports outp, outn, fbp, fbn, xa, xb, inp, inn, trim0 to trim2 and vss | drawn from the design file, passes DRC and LVS in signoff, its pieces counted and measured by `tilesizer check tia` |
| `tia_core` | the amplifier around instances of `tia_input` and `tia_fb`, with the feedback pins `fbp` and `fbn` open | drawn from the design file, passes DRC and LVS in signoff, the phase margin row met on its extracted netlist |
| `tia` | `iref` turned over on top of `tia_core`, with the feedback pins joined to the outputs | drawn from the design file, passes DRC and LVS in signoff, every row but the phase margin held on its extracted netlist, its LEF abstract passes signoff's lef check |

## Measured after extraction

Issue 29 changed the default design (M8 and M10 at g_m/I_D 10, the clamps across R1 at 5 um; "Recovery and bandwidth proven on the benches" below). The figures of the table come from one whole `signoff run signoff/tia.toml` on 8 cores on the present design (signoff 1.6c, commit a7ce806), the run of 2026-12-24 from 07:25Z. signoff ran every bench on the extracted `tia`, with wire resistance and capacitance, and the loop bench on the extracted `tia_core` with the extracted `iref`. The schematic figures of the same design come from `signoff sim signoff/tia.toml ac loop dc tran startup startup_zero noise --schematic --samples 0 -j 8` on the same tree, with its output in a scratch folder. Each row holds at every one of the six corners in both views, and the trim code is the one that each bench's own search chose (the extracted codes from the ac bench of the clean clone's run of commit 7c6c151, which gave the same figures, since the run of 07:25Z was not kept), the codes that the sizing predicts with its wiring allowance. The paragraphs after the table, up to the crossings, are of the design before issue 29 unless they name a run of 2026-12-24 from 07:25Z.

| row | limit | view | tt | ss_hot | ss_cold | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|---|
| transimpedance, each output (kOhm) | 4.5 to 5.5 | extracted | 5.07, 5.08 | 4.94, 4.95 | 5.01, 5.02 | 4.99, 5.00 | 5.05, 5.06 | 5.00, 5.01 |
| | | schematic | 4.99 | 5.07 | 4.94 | 4.89 | 4.93 | 4.93 |
| trim code | | extracted | 3 | 6 | 5 | 1 | 1 | 5 |
| | | schematic | 2 | 4 | 4 | 0 | 0 | 4 |
| bandwidth (MHz) | at least 25 | extracted | 56.3 | 49.1 | 49.9 | 63.8 | 61.5 | 50.4 |
| | | schematic | 57.3 | 50.4 | 50.7 | 64.9 | 62.3 | 51.4 |
| phase margin, 0.5 pF loads (deg) | at least 55 | extracted | 72.4 | 73.8 | 73.6 | 72.1 | 72.1 | 73.5 |
| | | schematic | 72.1 | 72.7 | 73.4 (without KLU) | 71.8 | 72.0 | 73.1 |
| phase margin, no load (deg) | at least 55 | extracted | 74.7 | 76.1 | 75.7 | 74.4 | 74.6 | 75.6 |
| | | schematic | 74.7 | 75.3 | 75.7 (without KLU) | 74.4 | 74.8 | 75.5 |
| supply current (mA) | at most 1.6 | extracted | 0.953 | 0.967 | 0.673 | 0.926 | 1.275 | 0.678 |
| | | schematic | 0.957 | 0.970 | 0.676 | 0.931 | 1.281 | 0.681 |
| recovery after 300 uA, 50 ns (ns) | at most 40 | extracted | 17.7 | 29.0 | 16.8 | 10.1 | 22.1 | 15.1 |
| | | schematic | 14.0 | 26.5 | 14.8 | 9.3 | 18.5 | 13.3 |
| input noise, rms average from 1 to 25 MHz (pA/rtHz, stretch) | at most 5 | extracted | 3.01 | 3.47 | 2.74 | 2.49 | 3.20 | 2.73 |
| | | schematic | 3.19 | 3.68 | 2.88 | 2.64 | 3.42 | 2.87 |

On the schematic the loop bench at ss_cold found no operating point with `.option klu`: at one code of its trim search gmin and source stepping and the transient op all failed. The same deck without KLU gave 73.4 and 75.7 degrees, and the extracted `tia_core` met the row there with KLU. It stands in `signoff/pending` as `tilesizer:miss:loop_klu_schematic`.

In the run of 2026-12-24 from 07:25Z both start-up rows read 1.0000 of the DC value at every corner, the area row gives 30,488 um² for `tia`, the offset lies at -2.22 and +2.47 mV at 3 sigma over the 40 samples at tt, and `supply_mismatch` from 1.197 to 1.379 mA (sample 9 the most) at sf_hot. The extraction costs 1.1 to 3.7 ns of recovery, and its worst corner is ss_hot, 29.0 ns, as on the schematic (26.5 ns). The proof of the sizing, on the schematic with the wiring allowances, gave 26.5 ns there too ("Recovery and bandwidth proven on the benches"), so the allowances of 60 fF on x and the outputs stand for less than the drawn wiring (design review V3 and `tilesizer:miss:wiring_x`). An earlier whole run of the same design (from 06:42Z, before the dc bench's reltol of 1e-4) met every row but `supply_mismatch`, whose sample 38 at sf_hot stopped with a time step too small at 0.60 us of the supply ramp, where the reference turns on; with the tighter reltol all 40 samples end at 1.197 to 1.379 mA (`signoff sim signoff/tia.toml dc --corner sf_hot -j 8`), and the whole run of 07:25Z met the row.

What follows, up to the paragraph on the figure of the outputs, is of the design before issue 29 (commit 090a25b, run of 2026-12-24 from 00:40Z).

Both start-up rows read 1.0000 of the DC value in both views at every corner, after each of the four ramps and from the zero-current state. On the extracted `tia` they lie between 0.9999990 (ff_cold) and 1.0000011 (tt), and at each corner the four ramps and the zero state end at the same reading to eleven digits, because every run settles into the same operating point by the time it is read. The start-up benches' numerical options, which were chosen on the schematic, ran every one of the 30 extracted runs to its end. From the zero-current state the current at t = 0 is at most 2.8e-5 of its DC value (sf_hot), so every zero-state run starts from the zero state. The area row gives 30,764 um² for `tia` against 50,000 um².

The extraction costs 3 to 7% of recovery (1.0 to 1.3 ns) and about 1% of bandwidth, and the worst corners stay those of the schematic: ss_hot for the recovery (20.8 ns), the bandwidth (47.9 MHz) and the noise (3.47 pA/rtHz), ff_cold for the phase margin (72.2 degrees) and sf_hot for the supply current (1.28 mA). The extracted transimpedance lies from 4.94 kOhm (ss_hot) to 5.08 kOhm (tt), within the half step of 2.5% that the trim leaves, and the benches' search chose the code that the sizing predicts with its wiring allowance at every corner, with codes 0 and 7 to spare. The schematic has none of that wiring, so its search ends one or two codes lower, on code 0 at ff_cold and sf_hot ("Wiring in series with the feedback chains" below). The extracted noise is 4 to 6% below the schematic's, and why was not looked into. The extracted supply current is 0.3 to 0.6% below the schematic's, which fits the wiring in series with R_s and the pair that `tests/iref_extracted.rs` finds in `iref` alone ("The reference as drawn").

Two rows draw 40 mismatch samples with fixed seeds. The offset of the stretch row, the differential output with no photocurrent at tt, lies at -2.28 and +1.69 mV at 3 sigma about its mean on the extracted `tia` (-3.03 and +3.49 mV on the schematic), against 15 mV. The supply current at sf_hot, our own row `supply_mismatch` in `signoff/tia.toml` (design review S1), lies from 1.196 to 1.397 mA over the extracted samples (sample 34 the most) against 1.6 mA, with a mean of 1.269 mA and a sigma of 0.048 mA (1.217 to 1.400 mA, mean 1.287 mA, on the schematic). That row is held at sf_hot alone, because sf_hot draws the most supply current of the six corners. The sizing's estimate at 3 sigma is 1.47 mA, and the extracted samples give 1.41 mA at their mean plus 3 sigma.

Since `tilesizer layout tia` moves `tia` so that its box starts at the origin ("Views for a chip" below), Magic lists the devices of the extracted `tia` in another order. A `signoff extract` of `tia` at commit fa799d6 and the one of the run of 2026-12-24 from 04:08Z (`signoff run signoff/tia.toml` on 8 cores, 20 minutes, with the move) hold the same 512 devices, 1,633 capacitors of 1.730 pF in all and 3,494 resistors, and every row without mismatch gave the extracted figures of the table above to the printed digits, but for the bandwidth at tt, 54.7 MHz (54.741) against 54.8. The mismatch samples fall on other devices, though. In that run the offset lay at -2.10 and +2.03 mV at 3 sigma, and `supply_mismatch` from 1.201 to 1.386 mA (sample 18), with a mean of 1.274 mA and 1.41 mA at the mean plus 3 sigma.

The figure shows both outputs at tt on the extracted `tia` of the present design, from the clean clone's run of commit 7c6c151. During the pulse outp sits near 0.10 V, while outn rises to 1.56 V and sags to about 1.36 V by the falling edge. After the edge outn first jumps to 1.66 V, then both outputs come back into the band of 10% around their quiescent 0.739 V at 118.2 ns, 17.7 ns after the edge, and settle without ringing. On the design before issue 29 (run of 2026-12-24 from 00:40Z) the outputs sat at 0.15 and 1.58 V during the pulse and came back in 16.0 ns; that run's waveform was the one that the design review asked for under O5.

![outputs at tt after a 300 uA, 50 ns pulse](img/recovery.png)

*The outputs at tt after the 300 uA, 50 ns pulse on the extracted `tia`, with the 10% band of the recovery row in grey (right). Drawn by `make plots` from the tran bench of the clean clone's sign-off run of commit 7c6c151, 2026-12-24 from 08:24Z (signoff 1.6c, netlist/tia.spice 752ae01a7938).*

### Recovery against pulse height

Recovery grows with the pulse, because a larger pulse drives the stage further into the clamped region and the M10 currents grow further (thesis section 5.3). The specification holds it at 300 uA only. `doc/plots/recovery_sweep.py` (in `make plots`) runs the tran bench on the schematic of the sized design at tt and ss_cold for 21 pulses from 100 uA to 2 mA (a log sweep and 300 uA), once as it is and once with M10a, M10b and their cascodes M12a and M12b taken out of `tia_core`, which turns the dynamic biasing off (K = 0) and leaves each output with I_B alone, the traditional stage of thesis section 2.4.2. It reads each recovery from the saved outputs and holds it to the figure that the bench prints within 1 ns.

![recovery against pulse height](img/recovery_pulse.png)

*Recovery after a 50 ns pulse against its height at tt and ss_cold, with and without dynamic biasing, on the schematic. Drawn by `make plots`, which names the commit on the figure.*

With the dynamic biasing the design recovers within 40 ns up to at least 484 uA and not at 567 uA, at tt and at ss_cold alike, and above about 1 mA recovery levels off near 53 to 61 ns. At 300 uA it takes 14.0 ns at tt and 14.8 ns at ss_cold on the schematic without wiring. With K = 0 no pulse of the sweep recovers within 40 ns: from 117 uA up both outputs are still outside their band at the end of the run, 399.5 ns after the edge, and at 100 uA tt takes 391 ns. The output stage then sources only I_B, 40 uA, and the traditional limit I_B/2 = 20 uA lies below the whole sweep, so the dynamic biasing is what carries the stage through pulses 5 to 25 times I_B/2. These figures come from the run of the script that drew the figure, on the schematic of commit 7c6c151 on 2026-12-24 at 08:25Z (84 runs, two at a time, 209 s while the clean clone's CI ran on the other cores), and an earlier trial run on the same schematic gave the same figures. The script writes the recovery of every run beside the figure as `recovery_pulse.csv`, which is not committed.

The table below is of an older design. From `signoff sim signoff/tia.toml tran --samples 0 --at ipulse=100u,200u,300u,400u,500u,600u` on the schematic of the design before the wiring allowance of the chains (the run of 2026-12-23 named below the table, not repeated on the present design), in ns:

| pulse | tt | ss_hot | ss_cold | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| 100 uA | 7.9 | 8.7 | 8.8 | 7.0 | 7.1 | 8.9 |
| 200 uA | 11.7 | 13.1 | 14.1 | 10.4 | 10.5 | 14.6 |
| 300 uA | 16.1 | 20.9 | 21.2 | 13.7 | 14.4 | 21.9 |
| 400 uA | 23.6 | 31.0 | 29.0 | 19.2 | 23.0 | 30.0 |
| 500 uA | 31.6 | 37.7 | 38.2 | 26.2 | 30.4 | 39.3 |
| 600 uA | 36.9 | 42.9 | 44.4 | 32.6 | 34.8 | 45.4 |

At 600 uA the slow and the fs corners pass 40 ns (42.9 to 45.4 ns), while at 500 uA every corner stays below it, with 39.3 ns at fs_cold, so a link that expects larger pulses than the specification needs more clamp current. The table comes from the run of 2026-12-23 at about 09:53Z, with `--out` in a scratch folder and `-j 8`, which took 26 s.

The six corners of CI do not cover every combination, so the benches of the binding rows were also run once at 72 crossings by `cargo test --release --test crossings -- --ignored`: ff at 85 C and 3.0 V, ss at -40 C and 3.6 V, and each of those and of the six corners with every pair of resistor and capacitor corners (typ, bcs and wcs). These are the ac, loop, dc and tran benches, and the startup bench after each of its four ramps and the startup_zero bench, 648 ngspice runs in all. The run of 2026-12-23 that ended at 09:51Z, on the schematic of the design of that time, took 357 s with four ngspice runs at a time on four cores, while `make test` used the other four. Every crossing meets every binding row. The worst cases are 5.08 kOhm at tt with typ resistors and wcs capacitors, 47.0 MHz at ss_hot with wcs resistors and bcs capacitors, 70.1 degrees at ff_cold with bcs resistors and wcs capacitors, 1.28 mA at sf_hot with bcs resistors, and 22.7 ns at ff, 85 C and 3.0 V with wcs resistors and bcs capacitors. The trim search chose codes 1 to 6 in every crossing, so neither end of the range was used. The 288 ramp runs and 72 zero-state runs read the reference current between 0.9999986 and 1.000001 of its DC value. The resistor corner moves the supply current by about +13% (bcs) and -10% (wcs) from typ at tt, through the reference's R_s, while the capacitor corner moves only the phase margin, by about a degree.

The same 72 crossings were run again on the extracted netlists of commit 090a25b by `CROSSINGS_EXTRACTED=FOLDER cargo test --release --test crossings -- --ignored`, with FOLDER holding `signoff extract signoff/tia.toml tia tia_core iref`: the loop bench on the extracted `tia_core` with `iref`, every other bench on the extracted `tia`, with the start-up benches reading `xiref_rs` as signoff names it on the flat extraction. The run of 2026-12-24 from 00:40Z took 3,819 s with five ngspice runs at a time on cores 2 to 7. Every crossing meets every binding row. The worst cases are 5.085 kOhm at tt with typ resistors and wcs capacitors, 47.1 MHz at ss_hot with wcs resistors and bcs capacitors, 69.8 degrees at ff_cold with bcs resistors and wcs capacitors, 1.275 mA at sf_hot with bcs resistors, and 22.6 ns at ff, 85 C and 3.0 V with wcs resistors and wcs capacitors. The trim search chose codes 1 to 6 in every crossing, so neither end of the range was used, and the 360 start-up runs read the reference current between 0.999999 and 1.000001 of its DC value.

### Start-up of the reference

The startup bench ramps the supply from 0 V to the corner's value in 1 us, 10 us, 100 us or 1 ms, the `at` of the specification, and reads the reference current 20 us after the end of the ramp, as the voltage across R_s at the net `xiref.rs` of the schematic. It divides that by the same voltage from an `.op` at the full supply, which a `.nodeset` on the gate lines steers to the running state rather than the zero-current one. The time step is at most tramp/200 throughout. The startup_zero bench starts with the supply already up and the reference held in its zero-current state by `.ic` on the NMOS gate line (0 V), the PMOS gate line and the cascode gate line (both at the supply), without `uic`, so that the initial point is solved with those nodes held and every other node follows them. It reads the current at 20 us. Both rows hold the current within 0.95 to 1.05 of its DC value. `make plots` draws the figures of this part from the last run in `build/signoff/tia`.

Both benches integrate with gear, with tolerances scaled to nanoampere currents (`reltol=1e-5`, `abstol=1e-14`, `chgtol=1e-16`) and 1 TOhm from every node to ground (`rshunt`). With ngspice's defaults the ramp stopped on a time step too small at node x, just as the reference came on, after some ramps at some corners, and the initial point of the zero state did not converge at fs_cold. The options were chosen by running both benches at the 72 crossings below, and the shunt moves the DC reference current at tt by about 2 parts per million.

![start-up of the reference at tt and ss_cold](img/startup.png)

*Start-up of the reference at tt and ss_cold on the extracted `tia`, after a supply ramp (left) and from the zero-current state (right), with the limit of 0.95 to 1.05 in green. Drawn by `make plots` from the clean clone's `signoff run signoff/tia.toml` of commit 7c6c151, 2026-12-24 from 08:24Z (signoff 1.6c, netlist/tia.spice 752ae01a7938).*

On the extracted `tia`, after the 1 us ramp, the reference passes 95% of its current at 0.95 us at tt and 0.30 us after the end of the ramp at ss_cold, and after the longer ramps it passes 95% while the supply is still rising, at 2.4 V at tt and 2.5 to 2.8 V at ss_cold. The largest overshoot at these two corners is 2.6% (tt, 1 us ramp). These figures come from `make plots` on the run of 2026-12-24 from 00:40Z, and the clean clone's run of commit 7c6c151, on the design that issue 29 chose, gave the same table to the printed digits. On the schematic, in the run of 2026-12-23 from 19:35Z, the reference stayed off, below 5% of its current, until the supply reached 1.4 V (sf_hot, 1 ms ramp) to 2.7 V (ss_cold, 1 us ramp), and the largest overshoot over the six corners was 11.1% at ff_cold after the 1 us ramp, back within 5% 0.05 us later; those figures were not taken again from the extracted runs. The time from the start of the ramp until the current reaches 95% on the extracted `tia` is

| ramp | tt | ss_cold |
|---|---|---|
| 1 us | 0.95 us | 1.30 us |
| 10 us | 7.35 us | 9.20 us |
| 100 us | 73.4 us | 81.8 us |
| 1 ms | 739 us | 821 us |

From the zero-current state the start-up branch drives the current past 95% within 7.1 ns at tt and 21.4 ns at ss_cold on the extracted `tia` of the design before issue 29 (7.3 and 24.2 ns on the present one, clean clone's run of commit 7c6c151), against 0.25 and 0.15 ns on the schematic, whose gate lines carry no wiring capacitance. At t = 0 the current is 1.1e-6 of its DC value at tt, 1.9e-5 at ss_hot, 8.6e-8 at ss_cold, 3.4e-7 at ff_cold, 2.8e-5 at sf_hot and 6.4e-8 at fs_cold, far below the 1% at which the bench would refuse to print, so every run starts from the zero state. The current overshoots to 1.56 times its DC value at tt and 1.05 times at ss_cold (1.76 and 2.28 times on the schematic), and stays within 5% from 201 ns at tt and 161 ns at ss_cold (34 and 287 ns on the schematic).

### Noise

The noise bench runs an ngspice `.noise` from v(outp, outn) back to the photocurrent source, with 241 points from 1 to 25 MHz in steps of 100 kHz, at the trim code of its own search and with the 0.5 pF loads. The row is the rms average of the input-referred current density over the band, the square root of its integral over the 24 MHz, and must be at most 5 pA/rtHz. Without a transimpedance within half of the target, nothing is referred to the photocurrent and the bench prints no figure.

![input-referred noise density at the six corners](img/noise.png)

*Input-referred current noise density of the six corners on the extracted `tia`, with the limit on the average as a dotted line. Drawn by `make plots` from the clean clone's `signoff run signoff/tia.toml` of commit 7c6c151, 2026-12-24 from 08:24Z (signoff 1.6c, netlist/tia.spice 752ae01a7938).*

The density is nearly flat up to 2 MHz and then rises, by a factor of 3.3 to 3.7 up to the top of the band, as the noise voltage of the amplifier sees the photodiode's 5 pF. The worst corner is ss_hot, with an average of 3.47 pA/rtHz on the extracted `tia`.

| pA/rtHz, extracted, clean clone's run of commit 7c6c151 | tt | ss_hot | ss_cold | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| density at 1 MHz | 1.36 | 1.51 | 1.20 | 1.20 | 1.48 | 1.21 |
| density at 25 MHz | 4.76 | 5.53 | 4.36 | 3.91 | 5.04 | 4.34 |
| average, 1 to 25 MHz | 3.01 | 3.47 | 2.74 | 2.49 | 3.20 | 2.73 |

Near the top of the band the density itself passes 5 pA/rtHz at ss_hot and sf_hot on the extracted `tia` (5.53 and 5.04 pA/rtHz at 25 MHz), which the row allows because it limits the average.

`tests/noise.rs` compares the density at 1 MHz and tt with a hand calculation. Each half contributes the thermal noise of its Rf, 4kT/R_f, and of its input device and M3 referred to the input, with γ = 2/3 and the gate capacitance of M1 at that frequency. The photodiode current flows through both halves in series, so the two halves' noise adds in power and the differential density over the differential transimpedance of 2 Z_T gives half the power of one half. The test runs the schematic at its own trim code. With R_f of 5359.2 Ohm at code 2, its pieces that the code leaves in, and g_m1, g_m3 and C_gg1 from the operating point, the hand figure is 1.321 pA/rtHz, against 1.384 pA/rtHz from the bench (4.8% higher, within the 15% that the test allows, while a factor of 2 in the differential definition would be 41% off). Rf alone gives 1.244 pA/rtHz (with `--nocapture` at commit 090a25b). On the design before the feedback network was sized for its layout, with one switch on at code 4, a one-off run of the tt deck of the sign-off run of 09:08:27Z, with ngspice's noise contribution of each device printed at 1 MHz, put 78% of the output noise power in the segments of Rf, 19% in M1 and M3, 2.5% in the trim switch that was on and 0.6% in R1, so Rf sets the floor, as the hand figure says. That split was not run again on the present design, which has two switches on at tt.

## Benches

Each bench is a plain ngspice deck in `benches/`. `tilesizer size tia` writes a copy of each into `build/tia/benches/` with the design's photodiode capacitance, output load and transimpedance target, and with the trim search of `benches/trim_search.ctl` in place of its marker line. The two start-up benches have no search and hold code 4, the code just below the drawn value, with trim2 on the supply, because the reference does not depend on the code, and signoff sets tramp of the startup bench from the `at` of its row. signoff adds the models, the temperature and the supply `{vdd}` of each corner, as it does for every deck. Every amplifier bench puts the photodiode across the inputs as a current source with C_PD in parallel, with the current leaving `inp` and entering `inn`, and a 0.5 pF load from each output to vss. The trim pins are driven from the supply.

Every bench but noise sets `.option klu`. On the extracted `tia` at tt the dc bench took 36.6 s with KLU against 86.5 s with ngspice's default solver, with the same figures to seven digits (a one-off run of its deck from `signoff sim`). ngspice refuses a `.noise` analysis with KLU, so the noise bench keeps the default solver.

The trim search is the first step of every bench. For each of the eight codes it takes two operating points with 0 and 1 uA of photocurrent, computes Z_T of each output from their difference, and keeps the code whose mean Z_T lies closest to 5 kOhm. Then the bench runs its own analysis at that code. This is what a production test does once for each part.

| bench | holds | measures |
|---|---|---|
| `ac` | `tia` | Z_T of each output at 100 kHz (`zt_kohm`, printed twice) and the -3 dB frequency of v(outp) - v(outn) over i_PD (`bw_mhz`). It saves the differential response as `ac_response` in its run folder. |
| `loop` | `tia_core` and `iref` | the phase margin of the differential loop (`pm_deg`), with the loads and without them. A voltage source in series between each output and its feedback pin and a current source into each output, driven in antiphase in two `.ac` runs, give T_v and T_i, and the loop gain is (T_v T_i - 1)/(T_v + T_i + 2) (Middlebrook's double injection, in the form of Tian's probe). Both margins are judged, and each is also printed under the name of its load. |
| `dc` | `tia` | the supply current from VDD at the end of 5 us after a supply ramp of 1 us (`idd_ma`), averaged over the last microsecond, and the differential output there (`vod_mv`). A design with no finite operating point still converges this way and prints a current. Until commit 090a25b the run lasted 20 us, and at tt, ss_cold, fs_cold and sf_hot both figures read the same from 4 to 5 us as from 19 to 20 us, to seven digits of the supply current. |
| `tran` | `tia` | the time from the 50% point of the falling edge of a 300 uA, 50 ns pulse (1 ns edges) until both outputs stay within 10% of their quiescent voltages, read just before the pulse (`recovery_ns`). An output that is still outside its band when the run ends at 500 ns gives the whole time to the end, so it fails. It saves both outputs as `tran_outputs`. |
| `startup` | `tia`, at trim code 4 | the reference current 20 us after a supply ramp of tramp from 0 V, read as the voltage across R_s, over its value in an `.op` at the full supply (`iref_ratio`). signoff runs it once for each ramp of the specification. It saves the supply and the normalised current as `startup_wave`. |
| `startup_zero` | `tia`, at trim code 4 | the reference current 20 us after a start from the zero-current state with the supply up, over its DC value (`iref_ratio`), and the current at t = 0 (`iref_start`). A run whose current at t = 0 is 1% of its DC value or more did not start from the zero state and prints no `iref_ratio`. It saves `startup_zero_wave`. |
| `noise` | `tia` | the rms average of the input-referred current noise density from 1 to 25 MHz (`in_avg_pa`) and the density at 1 MHz (`in_1mhz_pa`), referred to the photocurrent source. It saves both densities as `noise_density`. |

Two figures were compared once with a second method at tt, each by a test that runs the benches itself. `tests/peaking.rs` converts the closed-loop response of the ac bench into a phase margin by the second-order relation, taking the natural frequency where its phase has turned by 90 degrees and Q from the magnitude there, and correcting the relation for the finite loop gain of about 12. It gives 67.7 degrees against the 71.9 degrees of the loop bench on the schematic, within the 5 degrees allowed (with `--nocapture` at commit 857f500). The difference comes from the closed loop not being second order, since its phase falls far below -180 degrees by 1 GHz. `tests/recovery.rs` finds the last exit of either output from its band in the saved `tran_outputs` and gives 15.027 ns, the same as the bench.

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, followed by the build of its entry (`make size`, or `make layout` where the layout must carry the fault), and the row that it names must go from pass to fail. No patch is ever part of the tree.

`xk_runaway.patch` widens M10a and M10b in the circuit's device list to 26 fingers, 13 times the 2 of M8, after the sizing's guard has passed, so that X'K' is about 1.3 and the current loop has no quiescent point. The netlist writer and the layout of `tia_core` both draw from that list, so both views carry the fault, and `signoff run signoff/tia.toml --only lvs` on a copy with the patch and `make layout` matches all four drawn cells. The currents grow until M10 falls out of saturation under its cascode, at 3 to 7 times its quiescent current, and M10 then gives just I_D7 - I_B in triode. A hand solution of that state from the tables, made for the design of commit 822adba, predicts 2.34 to 2.88 mA of supply current over the corners. On the extracted `tia` of the design before issue 29, in the run of 2026-12-24 from 00:40Z, the dc bench gave 2.29 mA (ss_hot) to 2.78 mA (ff_cold), and on the present design, in the run of 2026-12-24 from 07:25Z, 2.29 to 2.78 mA (ff_cold) again, so the supply row fails at all six corners and the fault is caught. That run reads the supply at 5 us, where the run of 2026-12-23 from 19:06Z, on the schematic at 20 us, gave 2.38 to 2.96 mA.

`clamp_open.patch` leaves the clamp Dfa out of the layout of `tia_core` alone, so the clamp across Rf of half a is open in the layout while the schematic keeps it. Without Dfa the fbp track of `tia_core` lies in the channel above `tia_fb`, and `tia` joins it to outp on Metal4 with one turn. Its entry for LVS is caught in the run of 2026-12-24 from 00:40Z, with 30 NMOS devices in `tia` against 31 in the schematic (parallel ones as one) and inn and outp each short of one clamp terminal. Its entry for the recovery row runs on the extracted `tia` and is not caught, as the schematic runs of design review P1 expected: with Dfa open the outputs recovered in 28.0 to 33.3 ns (fs_cold the slowest) against 13.7 to 20.8 ns healthy on the design before issue 29, and on the present design, in the run of 2026-12-24 from 07:25Z, in 25.9 to 37.2 ns (ss_hot the slowest) against 10.1 to 29.0 ns healthy, below the 40 ns of the row. It stands in `signoff/pending` as a miss with those figures. The patch leaves out the whole stack of Dfa, one device on the present design. Its LVS entry is caught in the same run, with 30 NMOS devices in `tia` against 31 in the schematic.

`r1_half.patch` gives every piece of R1 twice the width of its piece of Rf in the circuit's list of pieces, from which both netlist writers and the layout of `tia_fb` draw, so both views carry the fault and LVS of `tia_fb` still matches (a `signoff run --only lvs` on a copy with the patch and `make layout`). Twice the width halves both the body and the heads of each piece, so R1 is 50.3% of Rf at tt with every trim segment in. Halving the length instead, as the patch did before `tia_fb` was drawn, left the heads whole (53% of Rf) and put the shortest piece at 0.375 um, below the 0.5 um of Rppd.e, which the layout generator refuses. By thesis equations 2.2 and 2.4 the fault lowers the loop's unity-gain frequency and raises the second pole, so the phase margin rises. On the same copy, `signoff sim signoff/tia.toml loop --samples 0` gave 91.7 to 94.2 degrees on the schematic (72.4 to 77.2 degrees healthy), and `signoff sim signoff/tia.toml ac --samples 0` gave 17.9 to 22.3 MHz of bandwidth, so the bandwidth row would catch it, but the fault entry names the row of the plan. On the extracted `tia_core` of the design before issue 29, in the run of 2026-12-24 from 00:40Z, the fault gave 90.5 to 91.9 degrees against 72.2 to 73.9 degrees healthy, with the loop's unity gain at 13.5 to 17.4 MHz against 25.7 to 33.2 MHz, so the entry was not caught. LVS of all five cells still matched on a copy with the patch and `make layout`. Since issue 29 `tilesizer size tia` proves its design on the tran and ac benches of the schematic that the faulty writers write, so the fault no longer reaches a layout: in the run of 2026-12-24 from 07:25Z the build of the entry, `make layout`, stopped in `make size`, whose proof refused all four candidates with bench bandwidths of 17.8 to 22.5 MHz and recoveries up to 71.3 ns at ss_cold. The entry `r1_half` stays in `signoff/pending` with that reason, and the entry `r1_half_proof` applies the same patch and expects `make size` to fail with the proof's refusal.

`startup_removed.patch` leaves the start-up device MS out of the device list of `iref` in the generator, so that the netlist loses it, and so does the layout of `iref`, which is drawn from the same list (both entries build with `make layout`). The nets ns, vcp and gn keep their names, and LVS on a copy with the patch matches 74 devices in `tia` and 15 in `iref`. signoff reads `xiref.rs` and `xiref.gn` on the extraction of that layout as it does on the healthy one, so no label was added to `tia` for them (design review P5). Two entries apply it, one for each start-up row, and both are caught on the extracted `tia` in the run of 2026-12-24 from 00:40Z. From the zero-current state the reference stays off at all six corners, with a reading at 20 us of 1.1e-5 or less of its DC value. After a supply ramp it stays off in 18 of the 24 runs, with readings from 4.6e-6 (ss_cold, 1 ms) to 3.4e-3 (ss_hot, 100 us). In the other six it starts without MS and reads 1.0000: after all four ramps at sf_hot, and after the 1 ms ramp at ss_hot and at tt. On the schematic the same fault started in five runs, all but the tt one. At sf_hot even the 1 us ramp starts it, while the faulty reference held in its zero state at sf_hot stays off, at 7.2e-5 of its DC current after 2 ms in a one-off run of the zero-state deck on the schematic lengthened to 2 ms, so it is the ramp that starts it there, by coupling into the gate lines and the leakage of the devices while the supply rises. Which of the two it is was not simulated further. On the present design, in the clean clone's run of commit 7c6c151, the same six runs start and the other 18 read 5.2e-6 to 4.0e-3, and the zero-state runs at most 1.1e-5. The ramp row is caught by its other runs, so the entry passes, but these six runs of it would not show a missing start-up device, and they stand as a miss of the startup bench in `signoff/pending`. The design is not changed to catch them.

## The input pair

`tia_input` holds M1a and M1b in two rows of fingers. The fingers share their diffusion in pairs with a common drain, each row reads A B B A and so on with the lower row as its complement, and a dummy finger closes each row end. An n+ ring ties the n-well to the tail node, so the pair has no body effect, and a closed p+ guard ring to vss surrounds it. Small n+ islands under the tail straps in the channel between the rows tie the well inside the array too, which keeps every part of a wide finger within the 20 um of rule LU.a from a well tie. Its ports are inp, inn, xa, xb, tail and vss.

By default each device has 24 fingers of 9.44 um by 0.6 um, the pair that the sizing gives the default request. `tilesizer layout tia` draws this into `build/gds/tia.gds` and writes the matching schematic to `build/netlist/tia_input.spice`. The default cell measures 35.16 um by 34.36 um, as `tilesizer layout tia` prints it, and `signoff run signoff/tia.toml` gives an area of 1208.1 um² as its figure `tia_input.area_um2`. The flags `--fingers` (a multiple of 4 from 4 to 64), `--w` and `--l` change the size, for example

```
tilesizer layout tia --fingers 24 --w 4u
```

draws 24 fingers of 4 um by 0.6 um for each device.

![layout of tia_input](img/tia_input_layout.png)

*`tia_input` for the default request, with the two rows of fingers, the channel of tail straps and well ties between them, the n+ tie ring and the p+ guard ring. Drawn by `make pictures` at commit 29d6b25 (`tilesizer layout tia`, rendered by `doc/plots/cell_picture.py` in the kit's layer colours).*

## The feedback network as drawn

`tia_fb` holds R1 and Rf of both halves and their twelve trim switches. `tilesizer layout tia` draws it from `build/tia/design.json` into the same GDS as `tia_input`, from the pieces and switches that the sizing lists, so every length, width and finger count comes from the design file. For the default request the cell measures 104.2 um by 22.5 um, and `signoff run signoff/tia.toml` gives 2338.8 um² as its figure `tia_fb.area_um2` (commit 090a25b).

The pieces stand side by side in one row, every one 1 um wide and 1.1 um from the next. From left to right the row holds

| place | pieces | faces |
|---|---|---|
| left end | a dummy of the fixed part's size | both heads on vss |
| trim pieces of half a | R10a, R11a, R12a, then Rf2a, Rf1a, Rf0a | the channel above |
| fixed parts | R13a, Rf3a, Rf3b, R13b, then the same in reverse, one piece of each chain in each half of the group | above and below by turns |
| trim pieces of half b | Rf0b, Rf1b, Rf2b, then R12b, R11b, R10b | the channel below |
| right end | a dummy | both heads on vss |

The fixed parts are interleaved as A B C D D C B A, so each chain has its centroid in the middle of the group, and R1 and Rf of each half see the same gradient. The trim switches of half a stand to the left of the row, in the order of their trim pieces, and those of half b to the right, turned by half a turn. Each switch is one NMOS row with its gates joined by a poly bar contacted past its end. p+ bars between the switches and the row run from the bottom to the top of the p+ ring around the cell and tie the substrate there, and the dummies' heads reach them on Metal1. Thick oxide covers the whole cell.

![layout of tia_fb](img/tia_fb_layout.png)

*`tia_fb` for the default request, with the switches of half a on the left, the row of pieces in the middle between the Metal3 channels of half a (above) and half b (below), the switches of half b on the right, and the p+ ring with its bars. Drawn by `make pictures` at commit 29d6b25 (`tilesizer layout tia`, rendered by `doc/plots/cell_picture.py` in the kit's layer colours).*

Half a's nets run on Metal3 tracks in a channel above the row and half b's in a channel below it, each net on one track, and nets whose tracks do not overlap share a row of the channel. Every terminal rises or falls to its track on a Metal2 strap. A trim piece sits against its half's channel, and its far head reaches the channel on a strap in the gap to its right. Each piece of a fixed part turns its head towards the channel of the net that its neighbour along the chain already uses, so the joints between the two fixed pieces of half a's chains (r1a_4 and rfa_1) fall in the channel below and those of half b in the one above. The gate nets trim0 to trim2 reach both channels on Metal2 columns at the left edge, which carry their pins. A folded piece, which the sizing draws where a fixed piece would be longer than 20 um, turns both heads to one channel. The ports outp, outn, fbp, fbn, xa, xb, inp and inn are pins on their tracks and vss is a pin on the ring.

Every head reaches its track through a 2 by 2 array of Via1 cuts and two Via2 cuts, and every switch terminal through up to three Via1 cuts and two Via2 cuts. With one cut of each, the wiring of Magic's extraction added 3.3 to 3.4% to each chain, mostly 9 ohm for each Via1 and Via2 at the ten heads of a chain, against the 2% that the comparison below allows. Two cuts at the heads brought code 0 to +1.47% and code 7 to +2.01%, and two cuts at the switch terminals too brought code 7 to +1.62%.

signoff runs DRC, LVS and extraction with resistance on the cell alone. LVS compares it with `build/netlist/tia_fb.spice`, which `[[rebuilt]]` holds equal to the committed schematic, and drops the two dummies as shorted devices. It adds up the pieces of a fixed part between their joint and cannot see the heads, so `tilesizer check tia` counts the pieces of every chain in the drawn cell against the design file, walking each chain through its pieces from the label of its top net to the label of its far end. On the default design it finds five pieces in each of r1a, r1b, rfa and rfb and two dummies. It also compares the length of every piece with the design file within one 5 nm grid step. The planted cases `piece_fewer` and `piece_more` of `tests/cases` draw r1a with four and with six pieces, and `piece_long` draws one fixed piece of r1a 5% long (8.115 um against 7.73 um at commit 090a25b), and the check fails each. On the design before the wiring allowance of the chains signoff's LVS failed `piece_long` too, since the two fixed pieces of r1a added up to 16.81 um against 16.4 um, more than its 1%, but it named the merged pair rather than the long piece. That LVS run was not repeated on the present pieces.

`tests/fb_extracted.rs` runs `signoff extract` on the cell and an ngspice `.op` of the extraction at tt, with 1 uA pushed through each chain and every port at the output's DC voltage of 0.762 V, and compares the resistance with the sizing's at codes 0 and 7. The kit's rppd takes 4.5 ohm um over the width off each head in an extracted netlist, and the contacts, cuts and metal that the extraction adds make up for it and a little more.

| chain | code | extracted | sizing | difference |
|---|---|---|---|---|
| fbp to inn | 0 | 5948.8 ohm | 5858.3 ohm | +1.55% |
| fbp to inn | 7 | 4442.2 ohm | 4372.7 ohm | +1.59% |
| outp to xa | 0 | 5949.8 ohm | 5858.3 ohm | +1.56% |
| outp to xa | 7 | 4442.7 ohm | 4372.7 ohm | +1.60% |

The figures come from `cargo test --release --test fb_extracted -- --nocapture` on the layout of commit 090a25b, and the test fails outside 2%. The same cell at `--rf 20k`, whose fixed pieces are folded, passed DRC and LVS in a run of a scratch configuration, which is not part of CI.

## The reference as drawn

`iref` is drawn from the devices and R_s in `build/tia/design.json` on our band-and-track scheme (`src/layout/band.rs`). The devices stand in bands of finger rows, and each band faces the channel above or below it, where every terminal reaches a Metal3 track of its net on a Metal2 strap. A net with tracks in more than one channel joins them on a Metal2 column at the left side of the cell. vdd and vss run on Metal4 over the bands, a tie strip runs along the far side of each band, and a p+ ring to vss closes the cell. For the default request the cell measures 138.89 um by 43.13 um, or 5990.3 um², as `tilesizer layout tia` printed it at commit 6da994b, and `signoff run signoff/tia.toml --only drc,lvs -v` gives the same 5990.3 um² as its figure `iref.area_um2`.

From the top down the cell holds

| band | parts, left to right | body | faces |
|---|---|---|---|
| upper | MSP, MP2, MPC2, MP1, MPC1, MPB, M5r, one finger each | n-well on vdd | the middle channel, below it |
| upper | M1r | n-well on tr | the middle channel |
| upper | M3r (2 fingers), M7r, M11r, MS, MSN (32 fingers) | substrate | the middle channel |
| upper row of the pair | MN2 (16 fingers), MN1 (8), MN2 (16), each with a dummy at both ends | substrate | the middle channel, above it |
| lower row of the pair | MN2 (16), MN1 (8), MN2 (16) with their dummies, then R_s (rppd 1 um by 17.75 um, rs on the left) | substrate | the bottom channel |

The two rows of the pair stand back to back and share one tie strip. Each row holds half of MN1 between two quarters of MN2, so both devices have their centroid in the middle of the array. The generator therefore needs MN1 in a multiple of four fingers and MN2 in a multiple of eight and refuses any other count, and the sizing gives MN1 a multiple of four, with MN2 at four times that. The middle channel carries the tracks of the upper band in its upper half and those of the upper row of the pair in its lower half. The inner nets gn and rs carry text labels on their tracks for our own checks. `tilesizer check tia` finds the gates of MN1 and MN2 by their gate net and the nets of the diffusions beside them, since both have their gates on gn, and on the default design both centroids lie at (57.51, -27.51) um, with a dummy at both ends of each of the six segments. It also measures R_s against the design file. The planted case `centroid_mn2_end` takes one MN2 finger out of the middle of a segment and turns that row's end dummy into an MN2 finger, and the check fails it with MN2 297.5 nm left of MN1, while LVS still matches. The generator draws only the devices that the design holds, so under `startup_removed.patch` the upper band is drawn without MS.

| port | comes from | drives |
|---|---|---|
| vdd, vss | | supply and ground, vss on the ring |
| gp | the diode MP2 | the PMOS mirror: M5, M6a and M6b, and M5r, MPB and MP1 in `iref` |
| vcp | the diode MPC2 | the cascodes M6ca, M6cb, M12a and M12b, and MPC1 in `iref` |
| gn3 | the diode M3r, fed through the replica M1r | M3a and M3b |
| vb11 | the stacked diodes M11r and M7r, fed by MPB | the cascodes M11a and M11b, and the start-up pull-up MSP |

In `signoff run signoff/tia.toml --only drc,lvs -v` (signoff 1.6c) on the layout of commit 6da994b, DRC of `iref` finds no violation, and LVS against the built schematic `build/tia.spice` matches 16 devices and 6 ports.

R_s is drawn 1 um by 17.75 um, on the 10 nm grid, and the sizing computes the reference current from that drawn length with its two heads: 4.63 kOhm and 10.0 uA at tt. The `.op` of `tilesizer check op` on the schematic gives 10.12 uA in MN1 at tt.

Magic's extraction of `iref` with wire resistance draws 45.26 uA from vdd at tt, with its bias lines unloaded, against 45.98 uA for the schematic (-1.6%), and gp, vcp, gn3 and vb11 lie within 5.2 mV of the schematic's. With every extracted wire shorted the two agree within 0.2%, so the difference is the wiring in series with R_s and the pair. `cargo test --release --test iref_extracted -- --nocapture` prints these figures and holds the current within 3% and the lines within 2%.

![layout of iref](img/iref_layout.png)

*`iref` for the default request, with the upper band of mirror, replica and start-up devices at the top, the middle channel, the two rows of the pair back to back with R_s at the lower right, and the bottom channel. Drawn by `make pictures` at commit 29d6b25 (`tilesizer layout tia`, rendered by `doc/plots/cell_picture.py` in the kit's layer colours).*

## The amplifier as drawn

`tia_core` is drawn from the design file on the same band-and-track scheme as `iref`, mirrored about the vertical axis with half a on the left. Every band is centred on that axis. From the top down the cell holds

| band | parts, left to right | faces |
|---|---|---|
| PMOS | the row M10b, M8a, M10b; M12a, M6ca and M6a; the tail M5 (60 fingers); M6b, M6cb and M12b; the row M10a, M8b, M10a, all in one n-well on vdd | the channel below |
| middle | C_fa, the instance of `tia_input`, C_fb | the channel below, with the tail leaving upward |
| upper NMOS | Dfa, D1a and M11a; the row M7a, M9a, M7a; the upper row of M3a and M3b; the row M7b, M9b, M7b; M11b, D1b and Dfb | the channel above |
| lower NMOS | the lower row of M3a and M3b | the channel below |
| bottom | the instance of `tia_fb` | the channel above, with half b's nets leaving downward |

The rows of shared diffusion begin and end on the source with a shorted dummy at each end. In the sink rows the pairs of fingers alternate between the halves, A B A B in the upper row and B A B A in the lower one, so M3a and M3b have one centroid, and each row is 97 um long. M9's fingers stand in the middle of M7's (10, 2, 10), and M8's in the middle of M10's. M10 has 14 fingers, which cannot be split into two equal even parts, so each sense row is drawn 6, 2, 8 in both halves alike, and the centroids of M10 and M8 lie 891.4 nm apart (a miss in `signoff/pending`). `tilesizer check tia` holds the sink and drive rows to one grid step, and on the default design both sinks meet at (0.405, -72.04) um and each M9 meets its M7 exactly.

The MIM capacitors come from our own generator (`src/layout/mim.rs`), with the bottom plate on Metal5 0.6 um beyond the Cmim layer, Vmim cuts under a TopMetal1 top plate, and each plate brought down to a Metal2 landing at the capacitor's lower edge. The top plate is on x and the bottom plate on the output, so that the bottom plate's capacitance to the substrate loads the output. `tia_input` and `tia_fb` stand as GDS instances. Their nets leave them on short Metal3 or Metal4 exits drawn in `tia_core`, and their vss rings are tied to the cell's ring with Metal1. A net that the bands on both sides of a channel reach gets one track between the two groups of tracks, and a net with tracks in more than one channel joins them on a Metal2 column, at the left for half a and at the right for half b. The tracks and columns of inp, inn, xa, xb, outp, outn, g8a and g8b keep an empty row or column from their neighbours, and xa and xb never lie in neighbouring rows. fbp and fbn are pins on tracks of their own, and trim0 to trim2 are pinned again on the Metal2 columns of `tia_fb`.

For the default request the cell measures 183.39 um by 120.825 um, as `tilesizer layout tia` printed it, and signoff gives 22,158 um² as its figure `tia_core.area_um2` in the run of 2026-12-24 from 07:25Z, above the 20,000 um² of the budget (185.05 um wide and 22,359 um² before issue 29, whose design has a narrower clamp across R1 and wider M8 and M10). Most of the excess is the middle band, as tall as `tia_input`, which stands empty beside the two capacitors. In `signoff run signoff/tia.toml` of 2026-12-24 from 00:40Z (signoff 1.6c), DRC of `tia_core` finds no violation and LVS against `build/tia.spice` matches 59 devices and 15 ports, with the instances flattened.

The wiring capacitance of each sensitive net, from `signoff extract signoff/tia.toml tia_core` and `tilesizer check wiring`, counts every extracted capacitance from the net to another net or to ground, and a capacitance to the other net of the pair twice, since the two move in antiphase. The instances' own wiring is included: `tia_input` alone carries 37.1 fF on each x and 47.6 fF on each input.

| net | extracted | allowance | to ground | to the other half |
|---|---|---|---|---|
| inp | 98.7 fF | 100 fF | 12.7 fF | 8.9 fF, counted twice |
| inn | 89.3 fF | 100 fF | 9.0 fF | 8.9 fF, counted twice |
| xa | 131.2 fF | 60 fF | 35.9 fF | 16.1 fF, counted twice |
| xb | 142.4 fF | 60 fF | 40.1 fF | 16.1 fF, counted twice |
| outp | 69.3 fF | 60 fF | 22.1 fF | 0 |
| outn | 68.2 fF | 60 fF | 20.7 fF | 0 |
| g8a | 13.0 fF | 20 fF | 4.5 fF | 0 |
| g8b | 12.5 fF | 20 fF | 4.6 fF | 0 |

The figures come from `make test` at commit 090a25b, whose extraction of `tia_core` `tilesizer check wiring` then read for all eight nets. In the extracted `tia` the outputs also carry fbp and fbn and the joins, 92.2 fF on outp and 84.7 fF on outn (`tilesizer check wiring --extraction` on `signoff extract` of `tia`), while the inputs stay at 98.7 and 89.4 fF. The inputs and the gate lines stay within their allowances, and `make test` holds them there. Each x carries more than twice its allowance, and each output about 14% more, which stand in `signoff/pending` as misses. Much of the x wiring lies in tia_input itself and next to the sinks' gates, and part of it lies between x and the output of the same half, where it adds to C_f rather than loading x. The loop bench on the extracted netlists still gives more margin than on the schematic.

| corner | phase margin, extracted | schematic | unity gain, extracted | schematic |
|---|---|---|---|---|
| tt | 72.51 deg | 72.43 deg | 29.04 MHz | 30.21 MHz |
| ss_hot | 73.93 deg | 73.11 deg | 25.65 MHz | 26.57 MHz |
| ss_cold | 73.72 deg | 73.74 deg | 26.15 MHz | 27.12 MHz |
| ff_cold | 72.15 deg | 72.77 deg | 33.18 MHz | 34.19 MHz |
| sf_hot | 72.19 deg | 72.29 deg | 31.51 MHz | 32.84 MHz |
| fs_cold | 73.59 deg | 73.52 deg | 26.50 MHz | 27.55 MHz |

Both columns are with the 0.5 pF loads. The extracted figures come from the whole `signoff run` of 2026-12-24 from 00:40Z, on the extracted `tia_core` with the extracted `iref`, and the schematic ones from `signoff sim signoff/tia.toml loop --schematic` on the same commit. Without the loads the margin is 2.2 to 2.8 degrees higher in both. `tilesizer check stability --extracted` on the two extracted netlists measures 72.5 degrees at tt against the 70.1 degrees that the sizing expects with the wiring allowances (`make test` at commit 090a25b).

![layout of tia_core](img/tia_core_layout.png)

*`tia_core` for the default request: the PMOS band with M5 in the middle at the top, C_fa, `tia_input` and C_fb below it, the two NMOS bands with the sink rows in the middle, and `tia_fb` at the bottom. Drawn by `make pictures` at commit 29d6b25.*

## The front end as drawn

`tia` places `iref` turned over on top of `tia_core`, flush with its right side, so that the PMOS bands of the two cells face each other across a gap of 2.29 um and the reference's pair and R_s sit at the far top, away from the amplifier (`src/layout/tia.rs`). Placing `iref` beside `tia_core` would have given 327.85 um by 122.395 um (40,128 um²), above the budget of 35,000 um², because `iref` is a third as tall as `tia_core`. For the default request the cell measures 183.39 um by 166.245 um, as `tilesizer layout tia` prints it, and signoff gives 30,488 um² as its figure `tia.area_um2` in the run of 2026-12-24 from 07:25Z (30,764 um² before issue 29), within the budget and the stretch limit of 50,000 um².

| cell | size | area in signoff |
|---|---|---|
| `tia_input` | 35.16 um by 34.36 um | 1,208.1 um² |
| `tia_fb` | 104.155 um by 22.455 um | 2,338.8 um² |
| `iref` | 138.89 um by 43.13 um | 5,990.3 um² |
| `tia_core` | 183.39 um by 120.825 um | 22,158 um² |
| `tia` | 183.39 um by 166.245 um | 30,488 um² |

The bias lines gp, vcp, gn3 and vb11 leave their Metal3 tracks in the channel of `iref` and in the channels of `tia_core` through via stacks, and drop on Metal5, which neither cell uses outside the MIM capacitors. gp, vcp and vb11 drop straight down, where the track in `iref` and the one in `tia_core` share an x. gn3 reaches `tia_core` on its track at the left of the channel above the NMOS bands, which shares no x with its track in `iref`, so it drops into the gap, runs along it on Metal3 and drops again left of C_fa. The drops are placed by a search along each track that keeps every new shape the least space from the shapes of both cells and from the other lines, and keeps them off `tia_input`, so that no bias line runs over the input pair. vb11 and gn3 pass the middle band of `tia_core` beside C_fa, where it stands empty. fbp and fbn are joined to outp and outn by Metal4 from their tracks in the channel above the NMOS bands up to the outputs' tracks below the PMOS band, vdd by a Metal4 bar across the gap between the two vdd straps, and vss by two Metal1 bars between the two rings. Every port of the ports table but fbp and fbn is pinned again in `tia` on the metal of `tia_core`.

![layout of tia](img/tia_layout.png)

*`tia` for the default request: `iref` turned over at the top right, with its reference pair and R_s uppermost, and `tia_core` below it. Drawn by `make pictures` at commit 29d6b25.*

In `signoff run signoff/tia.toml` DRC finds no violation in `tia`, and LVS against `build/tia.spice` matches 75 devices and 9 ports, with the instances flattened, so the joins of the feedback pins and the four bias lines are those of the schematic.

### Wiring in series with the feedback chains

In the first whole run on the drawn `tia` (signoff 1.6c, 2026-12-23 from 23:55Z, with the sizing of before), the benches' trim search ended one or two codes higher than the sizing predicted at every corner, and at ss_hot on code 7, the last one, while every row was met. Each chain of R1 and Rf carries about 300 ohm of wiring that the schematic does not have: an `.op` of the extracted `tia_core` of that layout with 1 uA pushed along each chain and every device off gave fbp to inn 286, 273 and 273 ohm above the schematic at codes 0, 3 and 7, and outp to xa 310, 300 and 299 ohm. About 75 to 91 ohm of that lies inside `tia_fb` (its extraction alone, above), and the rest on the way from `tia_fb` to the ports of `tia_core`, mostly in single via cuts of 9 ohm each in the kit's extraction rules. The joins in `tia` add about 30 ohm more to Rf. The wiring moves Z_T by 5.5 to 7.2% at every code.

The sizing therefore carries a wiring allowance of 300 ohm in series with each chain, as it carries capacitance allowances on the nodes. It shortens the pieces so that the mean of codes 3 and 4 with the allowance gives the request at tt (the fixed pieces went from 8.2 to 7.73 um, the trim pieces from 0.75, 1.78 and 3.84 um to 0.7, 1.67 and 3.61 um), and it chooses the trim code, the transimpedance, A and every pole of the targets with it. The schematic has no such wiring, so its own trim search ends one or two codes lower than the extracted block's, and the sizing gives the schematic's code and transimpedance beside the drawn block's. `tests/transimpedance.rs` takes Z_T from two operating points at tt on both views at their own codes: on the schematic 4987.2 and 4986.1 ohm at code 2 against 5014.9 ohm predicted, and on `signoff extract` of `tia` 5070.1 and 5084.9 ohm at code 3 against 5101.5 ohm predicted with the allowance, within the 2% that the test allows (with `--nocapture` at commit 090a25b). The shorter pieces need wider trim switches for 25% of their segments at ss_hot, so `tia_fb` grew from 94.2 to 104.2 um, and R1's switches put 136 to 198 fF on each output over the corners, against 127 to 186 fF before.

## Views for a chip

The optical-link group places `tia` with its LEF abstract in OpenROAD and draws it into schematics with an xschem symbol. Both views follow the port table above. `tilesizer layout tia` moves the top cell so that its box starts at the origin, and `tilesizer lef tia` writes `build/lef/tia.lef` from the top cell of `build/gds/tia.gds`: a MACRO `tia` of CLASS BLOCK with ORIGIN and FOREIGN at 0 0, SIZE 183.39 BY 166.245 and SYMMETRY X Y. Each port is a pin at the place where `tia` labels it, with the pin shape under the label, and every other piece of metal on the six metals that the cell uses (Metal1 to Metal5 and TopMetal1) lies under an obstruction. The obstructions are the union of the metal shapes of each layer with the pins cut out, merged into 1,989 rectangles (759, 792, 388, 33, 11 and 6 from Metal1 up, for the design that issue 29's proof chose; 1,997 before it), so a router may still cross the block where a layer is free. For the default design the pins are, as the committed `lef/tia.lef` of commit a7ce806 gives them,

| pin | direction | use | metal | from (um) | to (um) |
|---|---|---|---|---|---|
| vdd | INOUT | POWER | Metal4 | 16.91, 113.445 | 167.65, 118.805 |
| vss | INOUT | GROUND | Metal1 | 90.695, 0.3 | 92.695, 0.7 |
| inp | INPUT | ANALOG | Metal3 | 77.33, 65.715 | 179.83, 66.005 |
| inn | INPUT | ANALOG | Metal3 | 3.56, 64.635 | 106.6, 64.925 |
| outp | OUTPUT | ANALOG | Metal3 | 2.48, 106.565 | 40.145, 106.855 |
| outn | OUTPUT | ANALOG | Metal3 | 144.415, 102.785 | 180.91, 103.075 |
| trim0 | INPUT | SIGNAL | Metal2 | 41.29, 13.42 | 41.58, 22.515 |
| trim1 | INPUT | SIGNAL | Metal2 | 41.83, 13.42 | 42.12, 22.515 |
| trim2 | INPUT | SIGNAL | Metal2 | 42.37, 13.42 | 42.66, 22.515 |

The pins lie inside the block, on the tracks of `tia_core`, so each is reached by a via from the metal above, and `tests/lef.rs` holds every pin to at least 1 um of its length with no obstruction on that metal. The vss pin is the 2 um piece of the ring that the top cell labels, and a chip will want to strap vss over more of the ring than that. `signoff run signoff/tia.toml --only lef,rebuilt -v` passes the abstract with 9 pins, its size and no piece of metal outside a pin or obstruction, and holds `lef/tia.lef` equal to the built one. `tests/lef.rs` holds the same coverage against the GDS, reads the file back through lef21 and through OpenROAD's `read_lef` after the kit's technology LEF, and stops the command on the bad inputs that the README lists.

`tilesizer size tia` writes the symbol `build/xschem/tia.sym` from the same table, committed as `xschem/tia.sym`. The inputs and trim bits stand on the left, the outputs on the right, vdd on top and vss below. Its pins are listed in the subcircuit's order, its format line is `@name @pinlist tia`, and `spice_sym_def` keeps xschem from looking for a schematic of its own, so that the only subcircuit `tia` is the one in `netlist/tia.spice`. `tests/symbol.rs` netlists a small bench around one instance with xschem and runs it in ngspice at tt with `netlist/tia.spice`. At trim code 5 with 10 uA into `inp`, both the netlisted bench and the same bench written by hand in the port order gave 0.7943 V on outp, 0.7074 V on outn and 0.958 mA from the supply, equal to every printed digit.

## Sizing

`tilesizer size tia` draws every device of `iref`, `tia_input` and `tia_core` from the request and the characterisation tables, and predicts its operating point at the six corners. For the default request (Rf 5 kOhm, C_PD 5 pF, I_B 40 uA, X 0.1, K 7) it writes the schematic that is committed as `netlist/tia.spice`, the design file `build/tia/design.json` and the report `build/tia/report.md`. The report lists every equation with its inputs and its value, every device with its predicted operating point, and the figures of each corner. The request's Rf is the transimpedance that the trim aims at, Rf A/(1 + A), so R1 and Rf are drawn about 8% larger.

### How the circuit is drawn

The reference sets every current. One finger of the PMOS mirror family (L = 1 um at g_m/I_D = 7) carries 10 uA at tt, and the tail M5 (60 fingers), the fixed bias M6 (4 fingers), the replica M5r and the level-shift bias MPB are all fingers of it, on the gate line of the beta multiplier's diode MP2. The cascodes MPC1, MPC2, M6c and M12 share the gate line vcp from the stacked diode MPC2. The NMOS pair MN1 and MN2 has L = 2 um and the ratio 4 in fingers, with MN1 at g_m/I_D = 20 and MN2 at 25, and R_s is the rppd that gives 10 uA at tt from the tt tables (4.63 kOhm).

The start-up branch is the pull-up MSP, whose gate sits on vb11, against the sink MSN on the NMOS gate line. While the reference is off, vb11 is at 0 V, so MSP pulls the node ns up and the start-up device MS injects current from vcp into the NMOS gate line. Once the reference runs, vb11 rises to 1.6 V, MSN holds ns near ground and MS is off. MSP then draws 4.8 uA at tt.

M3 takes its gate from the diode M3r, fed through the replica M1r of the input device by M5r. The replica carries the same current density as the pair, so the replica's tail node sits at the tail's voltage within the difference between V_GS of M3 and M7, and M3 is sized so that this difference is zero at tt. The level-shift bias vb11 is the stack of the diodes M7r and M11r, each at the current density of M7 and M11, so M9's drain sits at M7's drain voltage. M12 is sized so that M10 sees the source-drain voltage of M8.

M7 and M9 share their finger width, with X as the ratio of finger counts (20 and 2), and M8 and M10 likewise with K (2 and 14). Each pair shares one row of diffusion in `tia_core`, which begins and ends on the source, so both counts are even, and M3a and M3b take 40 fingers each for their two rows. A ratio that no even pair of at most 64 fingers meets within 2% is refused with the nearest pair named, and the report states the drawn ratio. R1 and Rf are the same four segments of rppd, the trim segments of 5%, 10% and 20% of the drawn value, each shorted by an NMOS switch on trim0, trim1 or trim2, and the fixed part, drawn as the cell `tia_fb` that the next section describes. The clamps are NMOS diodes across R1 and across Rf, placed for the photocurrent that leaves inp and enters inn, as in thesis section 3.2. Since issue 29 the search sizes the two pairs apart, each a stack of one or two diodes in series ("Recovery and bandwidth proven on the benches" below); the default design takes one diode of 5 um by 0.45 um across R1 and one of 20 um by 0.45 um across Rf. A stack of two stands in `tia_core` as two devices side by side, `D1a` and `D1a_2`, joined by the net `d1a_1`. C_f is a MIM capacitor from x to the output of each half.

### The feedback network

Rf and R1 of both halves and their six pairs of trim switches are the cell `tia_fb`, with the ports outp, outn, fbp, fbn, xa, xb, inp, inn, trim0 to trim2 and vss, and `tia_core` holds it as the instance `Xfb`. `tilesizer size tia` writes it inside `build/tia.spice` and alone in `build/netlist/tia_fb.spice`, which is committed as `netlist/tia_fb.spice` and held equal by signoff, so that the cell can go through LVS alone once it is drawn. It is sized for the way it will be drawn, as one array of rppd pieces of one width:

- **Width.** Every piece has one width. It is the least width on a 0.1 um step from 1 um at which the shortest trim segment, 5% of the drawn value as one straight piece at tt, is at least the 0.5 um of rule Rppd.e on the 10 nm grid of the lengths. At 1 um the two heads alone take 70 ohm, so the width grows once the drawn value falls below about 3.97 kOhm (a shortest step of 198 ohm), up to 4 um at a drawn value of 1 kOhm. A unit test holds this at 201 drawn values from 1 to 30 kOhm, and checks that one step narrower would not do.
- **Pieces.** Each trim segment is one straight piece. The fixed part is cut into two equal pieces, so that the four chains can be interleaved about the middle of the array, and a piece longer than 20 um is folded into equal legs with the bend count of the kit's rppd model (b, with the legs 0.18 um apart) rather than cut further. The sizing computes every piece with its own two heads of 35 ohm um over the width each, which have their own temperature coefficient, and the netlist writes every piece as its own rppd with its own joint net. LVS adds up the lengths of series pieces and cannot see their heads (design review F1), so the piece count is the sizing's and will be checked in the drawn cell by our own check. R1 is a copy of Rf, piece for piece.
- **Order.** R1 runs from the output through the trim segments, bit 0 first, and the fixed part to x, so that no switch sits on x. Rf runs from its feedback pin through the fixed part and the trim segments, bit 0 last, to the opposite input, so that its switches sit near the input common mode, which the clamps hold during a pulse while the output end swings to 1.6 V.
- **Trim.** With every switch off the chain is 3.5 steps of 5% above the drawn value, and with every one on 3.5 steps below, so the drawn value lies halfway between codes 3 and 4 and the codes span +17.5% to -17.5%. The sizing sets the drawn value so that the mean of codes 3 and 4 gives the requested transimpedance at tt. The middle of the range was code 4 before, with -15% to +20%, and ss_hot then ended on code 7, the last one (design review F2).
- **Switches.** Each switch is sized at ss_hot, the slowest NMOS with the highest resistance and the lowest supply of 3.0 V, so that on with its gate at that supply and its source and drain at V_GS7 it has 25% of its segment's resistance there. At every other corner it has less. The gates take 0 V or the supply.
- **Output load.** R1's switches hang on the output through its short trim segments, so the sizing counts both junctions of every one of them and, by the code that each corner chooses, the gate overlaps of a switch that is off or the whole gate capacitance of a switch that is on, on the output node together with the 0.5 pF load when it places the second pole (design review F4). Rf's equal switches count on the input. A request whose switches put more than 50% of the load, 250 fF, on an output at any corner's code is refused with that figure.
- **Dummies.** The array will have one dummy piece at each end, of the width and length of the fixed part's pieces, with both heads tied to vss and its body over the same substrate. A dummy then carries no current and is a shorted device, which LVS drops, so the schematic holds no dummy.

For the default request the width is 1 um. The trim segments are single pieces of 0.7, 1.67 and 3.61 um (250, 499 and 997 ohm at tt) and the fixed part two pieces of 7.73 um (4.11 kOhm at tt together), with no fold, so each chain has five pieces and ten heads, and the wiring allowance of 300 ohm comes on top of them ("Wiring in series with the feedback chains"). The switches are 42.15 um in 5 fingers, 20.64 um in 3 and 10.22 um in 2, all at L = 0.45 um. From `make size` at commit 090a25b, with the transimpedance of the drawn block:

| corner | code | Z_T | switch share, bit 0, 1 and 2 | R1's switches on each output | output node, load included |
|---|---|---|---|---|---|
| tt | 3 | 5.10 kOhm | 17.1, 17.5 and 17.7% | 198 fF | 807 fF |
| ss_hot | 6 | 4.98 kOhm | 25.1, 25.1 and 25.1% | 136 fF | 746 fF |
| ss_cold | 5 | 5.04 kOhm | 15.6, 15.9 and 16.0% | 174 fF | 784 fF |
| ff_cold | 1 | 5.00 kOhm | 11.9, 12.5 and 12.8% | 167 fF | 777 fF |
| sf_hot | 1 | 5.07 kOhm | 21.7, 22.3 and 22.6% | 158 fF | 768 fF |
| fs_cold | 5 | 5.02 kOhm | 13.0, 13.3 and 13.4% | 182 fF | 792 fF |

The benches' own trim search on the extracted `tia`, in the run of 2026-12-24 from 00:40Z, chose the same code at every corner, so ss_hot ends on code 6 with code 7 still to spare, and ff_cold and sf_hot on code 1 with code 0 to spare.

`tests/fb_network.rs` measures what R1a and its switches put on ground in an ngspice `.ac` of `tia_fb` alone at tt and 10 MHz, with outp and xa driven together at the output's predicted 0.762 V so that no current flows along the chain, and every other port held at that voltage. Against the sizing's switches and rppd bodies it gives 73.9 fF against 83.7 fF predicted at code 0 (+13%) and 216.1 fF against 207.2 fF at code 7 (-4%), within the 20% that the test allows. Before this, the sizing counted only the two least switches, off, at each output, about 27 fF on the design of that time (design review F4).

Below about 3.5 kOhm the switches grow with 1/Rf and pass the limit on the output load, so the sizing refuses these requests for that target rather than for a resistor length shorter than its heads. The wiring allowance of the chains raised that edge from about 3.1 kOhm, because the pieces are now shorter for the same request and their switches wider. At commit 090a25b `--rf 3.4k` is refused with 261 fF at fs_cold and `--rf 3.5k` is sized, and the refused cases of `tests/cases/size` (`--rf 1k`, `--rf 2k` and `--rf 1.1k --cpd 6.54p --ib 76.7u --x 0.075 --k 7.7`) are still refused for the switch load. Before the allowance `--rf 3.1k` was sized, with a width of 1.1 um and 139 to 247 fF of switches on each output, and on that design a `signoff sim signoff/tia.toml loop ac --samples 0` of 2026-12-23 (output in a scratch folder) gave 81.3 to 84.6 degrees of phase margin with the loads at the six corners, against 77.1 to 80.6 degrees predicted, and 29.0 to 37.2 MHz of bandwidth. The transimpedance row of the specification holds at 5 kOhm only, so that run judged nothing else.

### How the sizing solves and searches

At each corner the operating point is solved from that corner's tables. The beta multiplier comes first, then the replica and the level-shift bias, and then the amplifier, whose output voltage is the one unknown of the KCL at both outputs, I_D7 = I_B + δ + I_D10, with X', K' and δ read at the real drain voltages. Every device is looked up at its own V_GS, V_DS and V_SB, and I_D, g_m and g_ds are interpolated in their logarithm along V_GS and V_SB.

The search then tries every combination of the input pair's g_m/I_D (6 to 16), M7's g_m/I_D (6, 9 and 12) and length (0.45, 0.6 and 0.8 um), M8's g_m/I_D (6, 8 and 10) and C_f (0 to 0.5 pF, in steps of 25 fF from 150 to 300 fF), 1944 in all. The tail is fixed at 600 uA at tt, so that the pair can steer the whole 300 uA of the recovery pulse into one side. A candidate must meet, at every corner, a bandwidth of 30 MHz (the specification's 25 MHz with 20% kept for the layout), a second pole at three times the loop's unity-gain frequency or more with Q at most 0.7 (with G_m = g_m7 and 0.5 pF on each output), a phase margin of 55 degrees, the pole at the gates of M8 and M10 at 60 MHz or more, X'K' at most 0.8 and the supply current at most 1.52 mA, both at 3 sigma of mismatch, 50 mV of V_DS above V_dsat for every device in saturation, and at most 250 fF of trim switches on each output at the code of each corner. Until issue 29 the one of those with the widest bandwidth at its worst corner was kept, with clamps of 20 um by 0.45 um. Now the six of widest bandwidth go on to the clamp search, the recovery estimate and the proof on the benches ("Recovery and bandwidth proven on the benches" below).

The second pole is taken from the two nodal equations of the internal stage rather than from equation 2.4, because C_f comes out at about 40% of C_i and C_o, where 2.4 no longer holds. The report gives both. The mismatch guards use the kit's mismatch coefficients for V_th and mobility, so X' and K' at 3 sigma, and the supply current with δ, I_B and the reference at 3 sigma, are linear estimates.

Requests outside the ranges that the sizing covers are refused: Rf from 1 to 20 kOhm, C_PD from 0.5 to 10 pF, I_B from 10 to 100 uA, X and K above zero, X below 1 and XK below 1.

### Recovery and bandwidth proven on the benches

Since issue 29 the search does not stop at the targets. The six cores of the widest bandwidth (every choice but the clamps, each with its best C_f) are tried with every pair of clamps: the clamps across R1 and those across Rf are sized apart, each from 5, 10, 20, 40 or 80 um wide, 0.45 or 1 um long and one or two diodes in series, 400 pairs a core. Both pairs stay in the circuit, and I_B, X and K stay the request's. The pole at the gates of M8 and M10 is the other knob: it follows M8's g_m/I_D (6, 8 or 10 at L = 0.4 um), which the core search already sweeps, so the six cores carry different poles into the ranking, and the estimate's current-loop term weighs them. Those that still meet every target are ranked by a recovery estimate at their worst corner, and a candidate whose estimate lies less than 0.1 ns above that of the last one kept is dropped, so that the tries go to candidates that the estimate tells apart. Where estimates tie, the wider bandwidth ranks first.

The estimate follows the large-signal regions of thesis section 5.3 after the tran bench's pulse of 300 uA, at each corner from that corner's solution:

- **Cut-off.** Past i_PD = I_B (1 + X'K')/(2 (1 - X'K')) (equation 5.18 with the corner's I_B and X'K') M7 of the starved half is off. The starved output then bottoms near M7's V_dsat, and once the pulse ends I_B alone lifts it back, C_out ΔV_out/I_B.
- **Clamps.** With the output at its floor Rf carries ΔV_out/Rf, and the clamp across Rf takes the rest of the pulse. The voltage of the clamp's stack at that current (from the tables, each diode with its source where the one below leaves it) sets how far the input stands from rest, ΔV_in = V_low + V_clamp - V_rest. The clamp across R1 takes the part of half the tail, which the pair steers into x, that R1 cannot carry over the same swing, and its voltage sets ΔV_x in the same way (thesis section 3.2).
- **Charge.** The inputs' charge C_in ΔV_in (C_in with 2 C_PD and the wiring allowance) is carried away at the cut-off current plus ΔV_out/Rf, and x's charge C_x ΔV_x by the sink M3 at half the tail.
- **Settling.** The current loop settles to 10% in ln(10)/(2π f_p (1 - X'K')), with f_p the pole at the gates of M8 and M10, and the closed loop in ln(10)/(2π f_-3dB).

The terms run at once from the end of the pulse, so the estimate is the slowest of the five. The report prints every term at each corner beside the bench's figures (`build/tia/report.md`, "Recovery and bandwidth, estimate and bench"). The estimate only ranks the candidates.

The bench decides. Before anything is written, `tilesizer size tia` proves the first candidate on its own schematic with the sizing's wiring allowances lumped on as capacitors to vss (100 fF on each input, 60 fF on each x and each output, 20 fF on each gate line of M8 and M10): the tran and ac benches run at the six corners, twelve ngspice runs of one thread each, as many at once as `--jobs` allows, in a scratch folder outside `--out`. The candidate passes when at every corner both outputs are back inside 10% of their quiescent voltages within 36 ns of the falling edge, stay inside 8% from 36 ns to the end of the run (design review V3), and the ac bench gives at least 30 MHz (V4). The recovery is read from the saved outputs in the same way as the bench reads it. Otherwise the next candidate is proved, up to four, and then the request is refused with what the closest of them reached, each figure with its row and corner. A tran or ac output that is missing, garbled or holds no pulse stops the sizing with one line and writes nothing, and so does any failed run, except one whose operating point ngspice finds only by its transient op after gmin and source stepping fail: that candidate is refused for it at that corner, and the next is proved. Each proof prints its table on stdout.

The default request is proved at its first candidate. The proof changed the default design: the search now keeps M8 at g_m/I_D 10 (M8 11.48 um and M10 80.36 um, still 2 and 14 fingers), the clamps across R1 at one diode of 5 um by 0.45 um and those across Rf at 20 um by 0.45 um, as before. The core with M8 at g_m/I_D 6 and clamps of 20 um across R1, the design before, is not among the candidates ranked first, since the smaller clamp across R1 takes less capacitance off x and so gives the wider bandwidth where the estimates tie. From `make layout` of 2026-12-24 06:42Z in the working tree of issue 29, on the schematic with the allowances (model and bench bandwidth side by side):

| corner | cut-off | Rf clamp | ΔV_in | starved output | inputs | x | current loop | closed loop | estimate | tran bench | off rest from 36 ns | bandwidth, model | ac bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 115 uA | 191 uA at 0.91 V | 310 mV | 12.0 ns | 14.9 ns | 1.0 ns | 8.8 ns | 5.4 ns | 14.9 ns | 14.0 ns | 0.4% | 68.1 MHz | 59.3 MHz |
| ss_hot | 117 uA | 189 uA at 0.98 V | 375 mV | 10.8 ns | 17.6 ns | 1.1 ns | 9.3 ns | 6.1 ns | 17.6 ns | 26.5 ns | 4.2% | 60.2 MHz | 52.0 MHz |
| ss_cold | 81 uA | 174 uA at 0.97 V | 280 mV | 19.0 ns | 14.5 ns | 0.9 ns | 9.8 ns | 6.0 ns | 19.0 ns | 15.0 ns | 0.8% | 60.7 MHz | 52.3 MHz |
| ff_cold | 109 uA | 190 uA at 0.84 V | 245 mV | 12.2 ns | 12.0 ns | 0.8 ns | 8.5 ns | 4.8 ns | 12.2 ns | 9.0 ns | 2.8% | 76.8 MHz | 67.3 MHz |
| sf_hot | 153 uA | 191 uA at 0.95 V | 356 mV | 8.4 ns | 14.6 ns | 1.0 ns | 8.1 ns | 4.9 ns | 14.6 ns | 18.3 ns | 2.5% | 74.3 MHz | 64.7 MHz |
| fs_cold | 81 uA | 188 uA at 0.87 V | 260 mV | 16.9 ns | 14.5 ns | 0.9 ns | 9.8 ns | 6.0 ns | 16.9 ns | 13.4 ns | 1.3% | 61.5 MHz | 53.0 MHz |

The estimate is compared with the tran bench at one point, the default request at tt and ss_hot, by `tests/proof.rs`, which holds their ratio between 0.5 and 2 so that a factor of 2 fails it. At tt it is 6% above the bench (14.9 against 14.0 ns). At ss_hot it is 34% below (17.6 against 26.5 ns): the bench's slowest corner is ss_hot, where an output sags back 4% off rest after it first returns, which no term of the estimate holds. The estimate also ranks poorly across the cores of one request. For the default request, before the last term (the Rf current in the inputs' term) was added, the three candidates ranked first recovered in 43.5 to 54.6 ns at ss_hot on the bench, all with M7 at g_m/I_D 6 and L = 0.8 um, while their estimates lay within 5 ns of the one that passed. So the estimate orders the tries and the bench decides, and a request whose good candidates the estimate ranks below the fourth is refused that a wider search would size.

The requests of issue 29, and the two of design review V2 and V4, each sized on 8 cores on 2026-12-24 from 08:21Z after commit a7ce806 (the estimate and bench figures of every corner of every candidate tried are in the closing note of issue 29; each command prints them):

| request | outcome | proved or closest candidate |
|---|---|---|
| default, Rf 5 kOhm, C_PD 5 pF | proved at the first candidate | recovery 9.0 to 26.5 ns (ss_hot), 52.0 MHz least bandwidth |
| `--rf 14.44k --cpd 8.16p --ib 99.6u --x 0.162 --k 2.64` | refused after four | recovery 69.9 ns at ff_cold, 39.8 to 43.3 ns at four other corners and 17.3 ns at ss_hot, outputs 12.7 to 15.9% off rest from 36 ns on at those five, bandwidth 29.8 and 29.9 MHz at ss_cold and ss_hot; at ss_cold two of its four candidates find their operating point only by the transient op |
| `--rf 13.50k --cpd 8.13p --ib 59.0u --x 0.094 --k 7.66` | proved at the second candidate | recovery 17.1 to 32.8 ns (ss_cold), bandwidth 30.1 MHz at ss_hot; the clamps across R1 two diodes of 80 um in series, across Rf one of 40 um |
| `--rf 3.53k --cpd 5.33p --ib 93.9u --x 0.086 --k 7.88` | refused after four | recovery 44.3 ns at ss_cold and 40.8 ns at fs_cold, bandwidth 29.0 to 29.3 MHz at the slow corners; the tail falls back to 300 uA for the supply, so the pair cannot steer the pulse at ss_cold |
| `--rf 12k --cpd 3p` (V2) | proved at the first candidate | recovery 10.8 to 20.9 ns, longest at sf_hot |
| `--rf 20k --cpd 10p` (V4) | refused after four | bandwidth 24.1 to 27.3 MHz at tt and the slow corners and 29.96 MHz at sf_hot, recovery 55.2 to 62.9 ns at four corners, 131.8 ns at ss_cold and 171.7 ns at ff_cold |

The datasheet figure of recovery against pulse height is in "Recovery against pulse height" under "Measured after extraction".

### The default design at the six corners

The table comes from `make size` with the tables of `make lut`. Every figure is the sizing's prediction, not a simulation. The trim code is the one whose predicted transimpedance lies closest to 5 kOhm.

| corner | supply | supply at 3σ | X'K' | X'K' at 3σ | trim code | Z_T | phase margin | bandwidth | M8/M10 pole |
|---|---|---|---|---|---|---|---|---|---|
| tt | 949 uA | 1.14 mA | 0.702 | 0.773 | 3 | 5.10 kOhm | 65.2 deg | 68.1 MHz | 140 MHz |
| ss_hot | 968 uA | 1.13 mA | 0.699 | 0.761 | 6 | 4.98 kOhm | 67.3 deg | 60.2 MHz | 132 MHz |
| ss_cold | 665 uA | 829 uA | 0.701 | 0.790 | 5 | 5.04 kOhm | 66.7 deg | 60.7 MHz | 125 MHz |
| ff_cold | 901 uA | 1.11 mA | 0.706 | 0.790 | 1 | 5.00 kOhm | 64.9 deg | 76.8 MHz | 148 MHz |
| sf_hot | 1.27 mA | 1.47 mA | 0.702 | 0.759 | 1 | 5.07 kOhm | 65.2 deg | 74.3 MHz | 153 MHz |
| fs_cold | 671 uA | 841 uA | 0.703 | 0.794 | 5 | 5.02 kOhm | 66.5 deg | 61.5 MHz | 126 MHz |

The trim code, the transimpedance, the phase margin, the bandwidth and the pole at the gates of M8 and M10 are taken with the wiring allowances of the drawn block: 100 fF on each input, 60 fF on each x, 60 fF on each output, 20 fF on each M8/M10 gate line and 300 ohm in series with each chain of R1 and Rf. The table comes from `make size` at commit a7ce806, the design that issue 29's proof chose. The loop gain A is 10.6 to 13.3, lower than the 16 of the plan, because the search trades it for bandwidth and the second pole. The search keeps input g_m/I_D 8, M7 at g_m/I_D 12 and L = 0.6 um (20 fingers), M8 at g_m/I_D 10 and C_f of 225 fF, with one clamp of 5 um across each R1 and one of 20 um across each Rf. The design before issue 29 had M8 at g_m/I_D 6 (3.24 um, M10 22.68 um) and clamps of 20 um across R1, and its M8/M10 pole lay at 187 to 229 MHz. Now M8 and M10 are wider and the pole lies at 125 to 153 MHz, still more than twice the 60 MHz of the target. X'K' at 3 sigma comes to 0.794 at fs_cold, close to its guard of 0.8. The trim codes run from 1 to 6, so each end of the range has a code to spare.

### How the prediction is checked

The figures of this section come from runs at commit 090a25b, on the design before issue 29 (M8 at g_m/I_D 6, clamps of 20 um across R1), and were not taken again on the present design; `make test` runs the same checks on it, and they pass.

`tilesizer check op` runs an ngspice `.op` of `tia` at tt with the trim code of tt and compares every device in saturation and every diode with `design.json`. In `make test` on the default design all 34 lie within 15% in I_D and g_m, and the largest error is +13.3% in I_D of the start-up pull-up MSP (+8.1% in its g_m). X' is 0.1005 against 0.1003 predicted, K' 7.0040 against 6.9987, and δ -0.35 uA against +0.01 uA (`make test` at commit 090a25b). The clamps and the start-up device must carry less than 100 nA, and the trim switches and the start-up sink, which sit in deep triode below the tables' least V_DS of 50 mV, are not compared. `tests/gain.rs` runs an `.ac` of `tia_core` with its feedback pins open at tt and the schematic's own code 2, which gives a differential gain of 12.07 against the 11.98 that the model predicts without the wiring of the chains. `tests/transimpedance.rs` takes the transimpedance at tt from two operating points 1 uA apart, on the schematic and on the extracted `tia` ("Wiring in series with the feedback chains"), and `tests/gate_pole.rs` runs an `.ac` of the gate line of M8a and M10b alone, whose pole lies at 363 MHz against the 313 MHz that the sizing predicts for the schematic, without the wiring allowance (these three with `--nocapture` at commit 090a25b). `tests/thesis.rs` builds a fixture of the dynamic-biasing stage alone from the sized devices, with an ideal I_B and no tail, so that δ is zero. Over 13 values of X and K it holds I_D7 to I_B/(1 - X'K') and to I_B/(1 - XK) within the ratio error over 1 - XK plus 1%, and with M10 2% wide the fixture is 7.4% off against 4.1% allowed and fails. It also gives G_m 1.5% below equation 5.15 in differential mode and 8.6% above g_m7 - g_m10 g_m9/g_m8 in common mode, and the cut-off of the starved M7 of the traditional stage at 19.8 uA against I_B/2. That last figure follows from the fixture's KCL, because the fixture copies i_PD into i_o with an ideal source, so it shows which currents M7b carries rather than how closely i_o follows i_PD. The settling of the current loop and the guards at 3 sigma have no simulation to meet yet, and stand in `signoff/pending`.

Two more checks hold the sizing to the benches on the schematic, and both run in `make test`. `tilesizer check stability` runs the loop bench at tt and compares its margin with the loaded outputs with the sizing's. The sizing gives two margins. The one of its targets takes G_m = g_m7 for the second pole, as a bound, while the expected one solves the two nodal equations of the stage with G_m = g_m7 + g_m10 g_m9/g_m8 rolling off at the gate pole of M8 and M10. The bench must lie within 5 degrees of the expected margin and not below the bound. The first version of the check compared the bench with the bound alone, 71.4 against 66.2 degrees, and failed by 0.2 degrees. With the expected margin it gives 72.4 against 71.2 degrees at tt on the present design, both at the schematic's own trim code (`make test` at commit 090a25b). The design did not change for the check, because the targets still use the bound. `tilesizer check supply` runs the dc bench at the six corners and holds each supply current within 10% of the prediction. The largest difference is +3.4% at ff_cold (0.931 mA against 0.900 mA), and tt gives 0.957 mA against 0.949 mA.

## Design rules for the sizing and the benches

Two rules come from the second review of the design, and every part follows them once it is built. The sizing follows both already.

The dynamic biasing multiplies a ratio error by 1/(1 - X'K') in both halves alike, so a mismatch sample can pass the supply limit while the offset row, the only row with mismatch samples, stays clean. The sizing therefore applies its X'K' guard of 0.8 and its supply guard of 1.52 mA at 3-sigma values of X', K' and δ, not at their nominal values. A project check runs the supply current over mismatch samples at sf_hot and holds it to 1.6 mA.

The output capacitance sets the second pole of the internal stage (thesis section 2.1, equation 2.4), so a design sized for unloaded outputs loses much of its phase margin once the block drives a load. The sizing places the second pole with the maximum load of the ports table on both outputs, and every amplifier bench (ac, loop, dc, tran and noise) connects that load. The loop bench also measures the phase margin without load.
