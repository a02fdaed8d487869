# tia front end

`tia` is a photodiode preamplifier for a wide range of input currents on ihp-sg13g2. It is the fully differential transimpedance amplifier with output-stage dynamic biasing from the thesis "Wide Dynamic Range, Low Power Dissipation Optical Preamplifier for Wireless Infrared and LAN Communications" (section 5.3), together with the beta-multiplier reference that biases it. Every device is a thick-oxide sg13_hv_nmos or sg13_hv_pmos for the 3.0 to 3.6 V supply. The photodiode sits across the two inputs (thesis section 1.2.1), and each output moves by Rf times the photocurrent for a large loop gain. The specification is kept in `signoff/tia.limits.toml`. This datasheet is in progress, and no row of the specification has been measured yet, because no bench exists. The findings of the design review and their status are kept in `doc/design_review.rst`.

## The circuit

### The two halves

Each half (`a` and `b`) is a voltage amplifier with a resistor in feedback (thesis sections 2.1 and 2.3). The PMOS input device M1, fed from the shared tail M5, turns the input voltage into a current at the internal node x. M3 sinks half of the tail current at x, so no DC current flows in R1. M7 and R1 form the internal transimpedance stage from x to the output, and the gain of the voltage amplifier is A = g_m1 R1. The feedback resistors Rf are cross-coupled, from each output to the opposite input, to give the inversion. Diode clamps across R1 and Rf limit the swing and speed up recovery after large pulses (thesis section 3.2).

At rest R1 ties the gate and drain of M7 together, so each output sits at V_GS7, and because Rf carries no DC current the inputs sit there as well. An NMOS pair would leave no room below that for its tail, which is why the pair is PMOS. Note that thesis equations 2.1 and 5.16 print the R1² term with the wrong sign. We use the form derived from the two nodal equations of the internal stage, which keeps A below g_m1 R1.

R1 is drawn as a copy of Rf, segment for segment, so that the two track over process and temperature and the loop stays stable as the gain changes (thesis section 2.1). The rppd sheet resistance spreads too far for an untrimmed gain, so a 3-bit trim code shorts segments of Rf and R1 alike.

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
| outp, outn | output | differential output, about 0.85 V at rest | 0.5 pF on each output, to vss |
| fbp, fbn | input | output ends of Rf, on `tia_core` only (joined to `outp` and `outn` inside `tia`) | |
| trim0, trim1, trim2 | input | gain trim code, static CMOS levels | |

## Cells

| cell | contents | status |
|---|---|---|
| `tia_input` | the input pair M1a and M1b as a common-centroid array with dummies, in its n-well with the tie ring, inside the p+ guard ring | drawn, passes DRC and LVS in signoff |
| `iref` | beta multiplier, start-up, mirror masters and cascode bias | not drawn yet |
| `tia_core` | the amplifier around an instance of `tia_input`, with the feedback pins `fbp` and `fbn` open | not drawn yet |
| `tia` | `tia_core` and `iref` side by side, with the feedback pins joined to the outputs | not drawn yet |

## The input pair

`tia_input` holds M1a and M1b in two rows of fingers. The fingers share their diffusion in pairs with a common drain, each row reads A B B A and so on with the lower row as its complement, and a dummy finger closes each row end. An n+ ring ties the n-well to the tail node, so the pair has no body effect, and a closed p+ guard ring to vss surrounds it. Small n+ islands under the tail straps in the channel between the rows tie the well inside the array too, which keeps every part of a wide finger within the 20 um of rule LU.a from a well tie. Its ports are inp, inn, xa, xb, tail and vss.

By default each device has 16 fingers of 5 um by 0.5 um. `tilesizer layout tia` draws this into `build/gds/tia.gds` and writes the matching schematic to `build/netlist/tia_input.spice`. The default cell measures 25.52 um by 25.48 um, as `tilesizer layout tia` prints it, and `signoff run signoff/tia.toml` gives the same area of 650.25 um² as its figure `tia_input.area_um2`. The flags `--fingers` (a multiple of 4 from 4 to 64), `--w` and `--l` change the size, for example

```
tilesizer layout tia --fingers 24 --w 4u
```

draws 24 fingers of 4 um by 0.5 um for each device.

## Design rules for the sizing and the benches

Two rules come from the second review of the design, and every part follows them once it is built.

The dynamic biasing multiplies a ratio error by 1/(1 - X'K') in both halves alike, so a mismatch sample can pass the supply limit while the offset row, the only row with mismatch samples, stays clean. The sizing therefore applies its X'K' guard of 0.8 and its supply guard of 1.52 mA at 3-sigma values of X', K' and δ, not at their nominal values. A project check runs the supply current over mismatch samples at sf_hot and holds it to 1.6 mA.

The output capacitance sets the second pole of the internal stage (thesis section 2.1, equation 2.4), so a design sized for unloaded outputs loses much of its phase margin once the block drives a load. The sizing places the second pole with the maximum load of the ports table on both outputs, and every amplifier bench (ac, loop, dc, tran and noise) connects that load. The loop bench also measures the phase margin without load.
