Design review
=============

The table holds the findings of the design review of the ``tia`` front end, each with the case that fails, the fix and the test or run that must show it. A fix counts only once the test or run of its row has passed, and until then the row names its keys in ``signoff/pending``.

The findings O1 to O5 concern ordinary operation, B1 to B4 the budgets, and L1 to L5 limits, errors and mode changes. S1 and S2 are the two cases of the second review, F1 to F4 those of the review of the feedback network, ``tia_fb``, P1 to P5 those of the review of the layout plan, and V1 to V5 those of the review of the variants (issue 29 built the first step of them, the proof of recovery and bandwidth in the sizing). The amplifier and its reference are sized (``tilesizer size tia``, with the netlist at ``netlist/tia.spice`` and the feedback network alone at ``netlist/tia_fb.spice``), and every cell is drawn: the input pair ``tia_input``, the feedback network ``tia_fb``, the reference ``iref``, the amplifier ``tia_core`` and the front end ``tia``. ``signoff run signoff/tia.toml`` runs the loop bench on the extracted ``tia_core`` and ``iref``, and the ac, dc, tran, startup, startup_zero and noise benches on the extracted ``tia`` at the six corners. The figures named "the final run" below come from its whole run ``taskset -c 0,1 signoff run signoff/tia.toml -j 2`` of 2026-12-24 from 00:40Z at commit 090a25b (``doc/tia.md``, "Measured after extraction"). Issue 29 changed the default design (M8 and M10 at g_m/I_D 10, the clamps across R1 at 5 um), so "the final run" is of the design before it; the whole run of the present design, 2026-12-24 from 07:25Z at commit a7ce806, met the same rows, and its figures are in ``doc/tia.md``, "Measured after extraction". The rows whose test is the operating-point check, the model's unit tests or the command cases are shown. Where only the sizing's part of a fix is in place, the status says so, and the row stays open until its bench has run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 20 14

   * - finding
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - O1
     - The loop probe has no place in the extracted ``tia``, because sign-off simulates the extracted netlist, in which no inner net can be cut.
     - high
     - ``tia_core`` brings the ends of Rf out as ``fbp`` and ``fbn``, ``tia`` joins them to the outputs, and the loop bench drives a Tian probe at each pin in antiphase.
     - The loop bench on the extracted ``tia_core`` at the six corners, and LVS of ``tia`` for the joins.
     - shown: the loop bench holds the extracted ``tia_core`` and ``iref`` with a probe at each feedback pin, and in the final run its margin is 72.2 to 73.9 degrees with the loads and 74.4 to 76.2 without them over the six corners. ``tia`` joins fbp and fbn to the outputs on Metal4, and its LVS in the same run matches 75 devices and 9 ports.
   * - O2
     - Sizing the second pole at twice the loop's unity-gain frequency gives 48 to 54 degrees of phase margin against the 55 required, with Q from 1.1 to 1.45.
     - high
     - The sizing places ω_o at three times the unity-gain frequency or more, with Q at most 0.7 at every corner and G_m = g_m7.
     - The stability model check at tt within 5 degrees of the loop bench on the schematic, then the phase margin row at the six corners.
     - shown on the schematic. ``tilesizer check stability`` in ``make test`` gives 72.9 degrees on the loop bench at tt against 72.3 degrees expected, and not below the 67.4 degrees of the sizing's targets, which take G_m = g_m7 (``build/tia/report.md`` gives ω_o/ω_t of 3.31 to 3.66 and Q of 0.65 to 0.69). The phase margin row is met on the extracted ``tia_core`` at the six corners, 72.2 degrees at ff_cold the least, in the final run.
   * - O3
     - A reference in strong inversion draws 1.6 to 1.7 times the typical supply current at sf_hot, and at ss_cold the pair steers at most about 200 uA into each side against a 300 uA pulse.
     - high
     - The reference pair runs in weak inversion (about 1.3 times typical at sf_hot and 0.7 times at ss_cold), and the sizing prints the supply current of every corner.
     - The supply budget check at the six corners, the supply_current and recovery rows, and schematic recovery runs at tt and ss_cold.
     - shown: ``tilesizer check supply`` holds the dc bench on the schematic within 10% of the prediction at every corner, and in the final run the extracted ``tia`` draws 0.673 to 1.275 mA and recovers in 13.7 to 20.8 ns over the six corners, 19.6 ns at ss_cold.
   * - O4
     - The drain voltages of M10 (about 2.4 V) and M8 (about 1.1 V) raise K by about 7%, which the factor 1/(1 - XK) of about 3.3 turns into a shift of 17 to 48% in I_D7 over the corners.
     - high
     - M10 and M6 are cascoded, the sizing reads X' and K' at the real drain voltages, and a design with X'K' above 0.8 at any corner is refused.
     - The thesis-equation test (X' and K' within 5% of the predicted ones) and the operating-point check (15%).
     - shown at tt by ``tilesizer check op`` in ``make test``: X' 0.1003 against 0.1003 predicted, K' 7.0017 against 6.9986, and every compared device within 15% in I_D and g_m (the largest error is I_D of MSP, +13.3%).
   * - O5
     - The common-mode phase margin row measured a loop gain of about 0.03 with no crossing, so its failed measure could void the run that carries the binding phase margin.
     - low
     - The row is dropped from the specification, the tran bench shows the ringing of the current loop, and the sizing report gives the loop's gain peak.
     - The tran waveform at tt in the datasheet and the gain peak in the sizing report.
     - shown on the schematic in numbers: the tran bench runs at the six corners, and at tt each output crosses its quiescent voltage at most twice after the pulse and stays within 7.3 mV of it from 150 ns on, so the current loop does not ring. The gain peak is in the sizing report (0.702 at the lowest frequency at tt, since all four poles of the current loop are real). The waveform at tt is plotted in ``doc/tia.md`` (``doc/img/recovery.png``, drawn by ``make plots`` from the tran bench of the sign-off run of 2026-12-23 that ended at 09:44:20Z).
   * - B1
     - At sf_hot (3.6 V, 85 C, low resistance) the supply current reaches 1.53 to 1.6 mA against the limit of 1.6 mA.
     - high
     - As O3, with a tt budget of at most 1.15 mA and mirror devices that are long or cascoded.
     - The supply budget check and the supply_current row at sf_hot.
     - shown: in the final run the dc bench on the extracted ``tia`` gives 1.275 mA at sf_hot and 0.954 mA at tt, and ``tilesizer check supply`` holds every corner of the schematic within 10% of the prediction. The samples at sf_hot stand under S1.
   * - B2
     - A difference δ of 5% of 300 uA between the tail half-current and M3 raises I_D7 = (I_B + δ)/(1 - XK) by about 40%.
     - high
     - M3 is biased from a scaled replica of the tail at the same drain voltage, and the sizing solves the quiescent KCL with δ, X' and K'.
     - The thesis-equation test (δ within 2% of I_TAIL/2) and the operating-point check.
     - shown at tt by ``tilesizer check op``: δ is -0.47 uA against +0.04 uA predicted, within 2% of I_TAIL/2 (6.1 uA).
   * - B3
     - Thesis equations 2.1 and 5.16 print the R1² term with the wrong sign, which overstates A by about 25% at G_m R1 of about 10.
     - medium
     - The model codes the form derived from the two nodal equations, with +R1².
     - A unit test against equation 2.3 at its own numbers, and an ngspice ``.ac`` run of the internal stage within 5%.
     - shown by the unit tests ``derived_gain_matches_2_3_at_dc`` and ``printed_form_reads_higher`` in ``src/model.rs``, and by ``tests/gain.rs``, whose ``.ac`` of ``tia_core`` with open feedback pins at tt gives 12.26 against 12.20 predicted (+0.5%).
   * - B4
     - The start-up bench at a fixed small step would take 12 to 36 minutes alone, so CI may not finish on 2 cores.
     - medium
     - The start-up bench limits its step to tramp/200 during the ramp, against a budget of 60 minutes on 2 cores and a hard limit of 120.
     - The wall time of a whole signoff run, recorded with the first whole run and with every run that adds a bench.
     - shown, with a small margin: a whole ``taskset -c 0,1 signoff run signoff/tia.toml -j 2`` of 2026-12-23 on the schematic with every bench of the specification (the startup bench after four ramps of up to 1 ms, startup_zero, noise, the 40 offset samples and the 40 supply samples) and the four planted faults took 4 min 22 s on two cores (``doc/benchmarks.md``), against 60 minutes. With every bench on the extracted netlists the final run took 48 min 26 s on two cores (spec 1902 s, faults 1004 s), and ``make test`` 5 min 36 s more with the build in place, so a CI run on two cores comes to about 57 minutes. The margin is small, and the dc bench with its mismatch samples is the largest share.
   * - L1
     - With the start-up device removed, the zero-state bench on the extracted netlist can still report a started reference, because ``.ic`` with ``uic`` leaves the other pieces of the PMOS gate line at 0 V.
     - high
     - The fault is planted in the generator, the benches set ``.ic`` on both gate lines without ``uic``, and the current is read across R_s.
     - The start-up fault entry prints ``startup_zero.iref_ratio`` below 0.95, and a healthy zero-state run starts below 1% of its final current.
     - shown on the schematic by the sign-off run of 2026-12-23: with ``tests/faults/startup_removed.patch`` the zero-state bench reads 1.6e-5 of the DC current or less at all six corners, so the fault entry ``startup_removed_zero`` is caught, and in the healthy run the current at t = 0 is at most 1.6e-5 of its final value (sf_hot). The benches set ``.ic`` on the NMOS, PMOS and cascode gate lines without ``uic``. On the extracted ``tia`` in the final run the healthy zero-state runs start at 2.8e-5 of the final current or less, and the fault entries are caught there too (see P5). The ramp bench misses the fault in six of its 24 extracted runs, ``tilesizer:miss:startup_ramp_fault``.
   * - L2
     - With the pole at the gates of M8 and M10 at 20 MHz, the current loop settles in 27 to 53 ns after a 300 uA pulse, so the outputs need about 60 ns to come within 10% against 40 ns.
     - medium
     - The sizing places that pole at 60 MHz or more and bounds X'K' by 0.8 at every corner.
     - The schematic tran runs at the six corners, then the recovery row after extraction.
     - shown on the schematic: the tran bench gives 13.7 to 21.9 ns at the six corners against 40 ns, with the pole at 277 to 333 MHz and X'K' at 3 sigma at 0.760 to 0.796 in the sizing. The datasheet gives recovery against pulses of 100 to 600 uA, and at 600 uA the slow and fs corners exceed 40 ns. In the final run the recovery row is met on the extracted ``tia`` at the six corners, 20.8 ns at ss_hot the most.
   * - L3
     - M10 widened after the guard leaves saturation at about 2.3 times its quiescent current, which may give only 1.35 to 1.45 mA at tt and so go uncaught.
     - medium
     - The fault patches the netlist and layout writers after the guard for an X'K' of about 1.3, and the dc bench reads the supply at the end of a short ``.tran`` after a supply ramp.
     - The fault entry prints ``dc.idd_ma`` at the six corners, above 1.6 mA where the hand prediction says, and any other corner is listed as a miss.
     - shown on the schematic: ``tests/faults/xk_runaway.patch`` widens M10 to 26 fingers in the circuit's device list after the guard (K' of 13, X'K' of 1.3), which both the netlist writer and the layout of ``tia_core`` read, and LVS of the four drawn cells still matches on a copy with the patch. The faults check catches it by ``supply_current/schematic``. The dc bench gives 2.38 to 2.96 mA at the six corners in the whole run of 2026-12-23 from 19:06Z, against 2.34 to 2.88 mA by hand for the present design, so every corner is above 1.6 mA. M10 leaves saturation at 3 to 7 times its quiescent current, which is more than the case assumed. In the final run the fault is caught on the extracted ``tia`` at all six corners, 2.29 to 2.78 mA, with the dc bench read at 5 us, and LVS of all five drawn cells matches on a copy with the patch and ``make layout`` (a ``signoff run --only lvs`` of 2026-12-24).
   * - L4
     - The request's form I_B/(1 - XK) fails a healthy design, because 2% errors in M5 and M3 put I_D7 20 to 25% high.
     - medium
     - The measured X', K' and δ are compared with the sizing's predictions, and the request's form is tested on a fixture with an ideal I_B and δ forced to zero.
     - A healthy tt run passes the comparison, and the fixture with M10 2% wide fails it.
     - shown by ``tilesizer check op``, whose healthy tt run passes the comparison of X', K' and δ, and by ``tests/thesis.rs``. Its fixture of the dynamic-biasing stage with an ideal I_B and no tail holds I_D7 to I_B/(1 - X'K') within 0.01% and to I_B/(1 - XK) within its allowance over 13 values of X and K, and with M10 2% wide it is 6.2% off against 2.9% allowed, so it fails as it must.
   * - L5
     - ``--rf 5M`` is read as 5 milliohm, ``--cpd 5kohm`` as 5 kF if trailing letters are ignored, and ``--x -0.1 --k -7`` passes a product-only guard with XK = 0.7 and gives negative widths.
     - medium
     - Only the quantity's own unit may follow the scale, a bare ``M``, X or K at or below zero and X of 1 or more are refused, and Rf, C_PD and I_B have stated ranges.
     - Command cases for ``--rf 5M``, ``--cpd 5kohm``, ``--x -0.1 --k -7`` and ``--x 0.1 --k 10``, each exiting non-zero with a clear message.
     - shown by ``tests/size.rs``, which runs every request in ``tests/cases/size`` and holds each to one line on stderr, a non-zero exit and no file written.
   * - S1
     - A mismatch sample raises I_D7 from 173 to 242 uA per half, so the supply current at sf_hot goes from 1.52 to 1.67 mA against the limit of 1.6 mA.
     - high
     - The sizing applies its X'K' and supply guards at 3-sigma values of X', K' and δ rather than nominal ones.
     - A project check of the supply current over mismatch samples at sf_hot, held to 1.6 mA.
     - shown on the schematic: the row ``supply_mismatch`` of ``signoff/tia.toml`` holds ``dc.idd_ma`` over 40 samples at sf_hot to 1.6 mA, and in the sign-off run of 2026-12-23 that ended at 09:44:20Z the samples lie from 1.188 to 1.400 mA (mean 1.280 mA, sigma 0.047 mA). Both guards of the sizing are applied at 3 sigma (its supply at 3 sigma is 1.47 mA at sf_hot). In the final run the extracted samples lie from 1.196 to 1.397 mA (mean 1.269 mA, sigma 0.048 mA), and the row is met.
   * - S2
     - A load of 0.5 pF on each output with the sizing unchanged drops the phase margin from 64 to 46 degrees, with Q from 0.70 to 1.08.
     - high
     - The ports table states a maximum load of 0.5 pF per output, the sizing places the second pole with it, and every amplifier bench connects it.
     - The loop bench with the load and without it, and the phase margin row at the six corners.
     - shown on the schematic: the ac, loop, dc, tran and noise benches all connect 0.5 pF to each output. On the extracted ``tia_core`` in the final run the loop bench gives 72.2 to 73.9 degrees with the loads and 74.4 to 76.2 without them over the six corners.
   * - F1
     - LVS merges a string of equal-width rppd pieces between two taps and compares only the summed length, so it cannot see how many heads a chain has. Each extra piece adds 70 ohm at w = 1 um, and the 16.96 um base segment cut into 17 pieces passes LVS and gives Z_T = 5.99 kOhm at ss_hot on the last trim code.
     - high
     - The sizing decides how each segment is cut and computes every piece with its own two heads. The netlist writes every drawn piece as its own rppd with its own joint net, or one folded device where the kit's bend count serves. Our own check counts the pieces of each chain in the extracted ``tia_fb`` against the design file.
     - The piece-count check with a planted case (one piece merged), and the extracted resistance of each chain against the sizing within 2%.
     - shown on the drawn ``tia_fb``. The sizing's part by ``tests/fb_network.rs``: for the default design, and with its fixed part cut into one and into three pieces, the predicted resistance of every segment equals its pieces with two heads each by hand, and the netlist holds one device for each piece. ``tilesizer check tia`` in ``make test`` counts five pieces in each of r1a, r1b, rfa and rfb against the design file, and fails the planted cases ``piece_fewer`` (r1a with four pieces) and ``piece_more`` (six) of ``tests/cases``. ``tests/fb_extracted.rs`` gives the resistance of Magic's extraction of ``tia_fb`` from fbp to inn and from outp to xa at tt within +1.55% of the sizing at code 0 and +1.60% at code 7 at commit 090a25b, against 2% (``doc/tia.md``).
   * - F2
     - The NMOS trim switches need their gate at the supply: from 1.8 V logic the steps shrink to 40%, and from 1.2 V every code acts as code 0 (Z_T 5.81 kOhm at tt). With the gate at the supply the search still ends on the last code at ss_hot, because the switches were sized at tt, and Rf's switches sat at the output end, which rises to 1.6 V in a pulse.
     - medium
     - The trim levels are referred to VDD in the port table and every bench drives them from the supply. The switches are sized at ss_hot and 3.0 V, Rf's trim segments sit at the input end and R1's at the output end, off node x.
     - The chosen code at ss_hot is not the last one, or the row lists the miss with its Z_T. The report gives each corner's code and switch share.
     - shown. Each switch has 25% of its segment at ss_hot and 12.0 to 22.6% at the other corners (``build/tia/report.md``), the drawn value lies halfway between codes 3 and 4, and every bench drives the trim pins from ``{vdd}``. In the sign-off run of 2026-12-23 that ended at 09:44:20Z the benches' own search chose code 6 at ss_hot (4.94 kOhm) and codes 1 to 6 over the six corners, the codes that the sizing predicts, and ``tests/fb_network.rs`` holds the predicted code at ss_hot off both ends. The first whole run on the drawn ``tia`` (2026-12-23 from 23:55Z) ended on code 7 at ss_hot, because each chain carries about 300 ohm of wiring that the sizing did not count. The sizing now carries that wiring as an allowance (``doc/tia.md``, "Wiring in series with the feedback chains"), and in the final run the extracted ``tia`` takes code 6 at ss_hot (4.94 kOhm) and codes 1 to 6 over the six corners, the codes that the sizing predicts.
   * - F3
     - ``tia_fb`` cannot be checked alone: its segments and switches are flat inside ``tia_core`` in the schematic, and signoff compares each listed cell whole, so the array would first be compared after placement.
     - low
     - ``tia_fb`` is its own subcircuit, instantiated in ``tia_core``, declared in the sign-off configuration with its schematic and ``[[rebuilt]]``, and the tie of the dummy segments is stated.
     - LVS of ``tia_fb`` alone in ``signoff run``.
     - shown: ``tia_fb`` is drawn, and ``signoff run signoff/tia.toml`` of 2026-12-23 passes its DRC and its LVS alone (the built ``build/netlist/tia_fb.spice``, which ``[[rebuilt]]`` holds equal to ``netlist/tia_fb.spice``), with the two dummy pieces, both heads on vss, dropped as shorted devices. ``tia_core`` holds the subcircuit as ``Xfb`` and ``tests/size.rs`` holds the file equal to the subcircuit in ``tia.spice``.
   * - F4
     - The sizing counts only the two least switches, off, at each output (about 27 fF). The chains put 92 to 283 fF on each output at 5 kOhm depending on the code, and up to 1.3 pF at 1 kOhm, where the switches are five times wider, so a second pole placed at three times the loop's unity gain would land near twice it, about 50 degrees.
     - medium
     - The sizing counts the capacitance of every switch at the output node, on or off as the chosen code sets it, with the 0.5 pF load, and refuses a request whose switches exceed a stated share of that load.
     - The predicted output capacitance compared once with an ngspice measurement, and the phase margin of a low-Rf request on the loop bench.
     - shown at code 7, with a miss at code 0. ``tests/fb_network.rs`` runs an ngspice ``.ac`` of ``tia_fb`` alone at tt: on the present design it gives 222.4 fF for R1a with its switches at code 7 against 219.9 fF predicted, within the 20% allowed, and 72.3 fF at code 0 against 89.4 fF (+23.6%), outside it. The switches grew to 5, 3 and 2 fingers with the wiring allowance of the chains, and the off capacitance of a switch of several fingers is lower in ngspice than the sizing takes from the single-finger tables, ``tilesizer:miss:switch_capacitance``. On the design before (4, 2 and 1 fingers) the two codes gave 73.9 against 83.7 fF and 216.1 against 207.2 fF. The default design puts 127 to 186 fF of switches on each output at the codes of the six corners, and a request above 250 fF, half of the load, is refused (``tests/cases/size``: ``--rf 1k``, ``--rf 2k`` and the low-Rf request of issue 15). On the request ``--rf 3.1k``, the lowest of those tried that was sized before the wiring allowance of the chains (it is refused for its switch load since, and ``--rf 3.5k`` is the lowest sized), the loop bench gave 81.3 to 84.6 degrees with the loads at the six corners against 77.1 to 80.6 predicted (``signoff sim`` of 2026-12-23, named in ``doc/tia.md``). The default design's phase margin row is met on the extracted ``tia_core`` in the final run.
   * - P1
     - No single open clamp fails the recovery row. With each clamp taken out in turn at the six corners, recovery stays at or below 34.6 ns against 40 ns (28.2 to 34.6 ns without Dfa, 24.1 to 31.4 ns without Dfb, at most 19.6 ns without D1a and 8.2 to 17.9 ns without D1b), so a fault entry on ``spec:recovery`` changes no verdict. At tt with a 1 mA pulse the outputs even recover sooner without D1a, in 24.6 ns against 51.3 ns.
     - high
     - The clamp fault opens Dfa, whose loss slows recovery most, and has one entry on LVS and one on recovery. The recovery entry is expected to stay uncaught and stands as a listed miss with its figure, as r1_half does, and the design is not weakened to catch it. Should the block need a larger input current, the clamps are the first thing to change.
     - Both entries of the clamp fault in ``signoff run`` once ``tia_core`` is drawn, and the recovery entry on the extracted ``tia``.
     - shown, with the listed miss that the fix expects: ``tests/faults/clamp_open.patch`` leaves Dfa out of the layout of ``tia_core``, and in the final run its ``lvs`` entry is caught on ``tia`` (30 NMOS devices in the layout against 31 in the schematic, parallel ones as one). Its recovery entry runs on the extracted ``tia`` and is not caught: recovery stays at 28.0 to 33.3 ns over the six corners (fs_cold the slowest) against 13.7 to 20.8 ns healthy, below the 40 ns of the row, ``tia:faults:clamp_open_recovery``.
   * - P2
     - M3a and M3b drawn as one interleaved row take about 84 fingers over about 200 um, so the ``x`` tracks run about 195 um. Magic's extraction of test tracks gives 12.7 fF for such a track alone and 43 fF between two at the least spacing, which counts twice because ``xa`` and ``xb`` move in antiphase, so each ``x`` carries about 90 fF against the 30 fF allowed. The row also makes ``tia_core`` about 20,000 um² against a budget of 15,000 um². With that wiring added to the schematic the rows still hold (71.0 degrees at ff_cold, 51.2 MHz at ss_hot).
     - medium
     - M3a and M3b are drawn as two common-centroid rows of about 100 um, and the ``x`` tracks of the two halves never run side by side. The allowances are 60 fF on ``x`` and 20 fF on the gate lines, and the area budgets 20,000 um² for ``tia_core`` and less than 35,000 um² for ``tia``.
     - The extracted capacitance of every sensitive net of ``tia_core`` against its allowance, and the figure ``tia_core.area_um2``.
     - open, with misses: ``tia_core`` is drawn with M3a and M3b in two rows of 97 um (ABAB over BABA), the tracks of xa and xb never in neighbouring rows, and an empty row beside every sensitive track. In ``tilesizer check wiring`` on ``signoff extract`` of commit 090a25b, inp, inn, g8a and g8b stay within their allowances (98.7, 89.3, 13.0 and 12.5 fF), but xa and xb carry 131.2 and 142.4 fF against 60 fF and the outputs 69.3 and 68.2 fF against 60 fF. ``tia_core.area_um2`` is 22,359 um² against 20,000 um², and ``tia.area_um2`` 30,764 um² against less than 35,000 um². The phase margin on the extracted ``tia_core`` is still 72.2 to 73.9 degrees in the final run. ``tilesizer:miss:wiring_x``, ``tilesizer:miss:wiring_out``, ``tilesizer:miss:core_area``.
   * - P3
     - In a row of shared diffusion that ends on sources, each device needs an even number of fingers, because each of its drains is shared by two of its own fingers. The sizing gives M3 41 fingers, M8 and M10 1 and 7, and M9 and M7 1 and 10, so those rows end on a drain. A dummy there is an off transistor between a signal net and a supply, which LVS does not drop.
     - medium
     - The sizing gives the devices that share a row even finger counts at the designed ratio (M9 2 with M7 20, M8 2 with M10 14, M3 40 or 42), so every shared row begins and ends on a source and its dummies are shorted.
     - LVS of ``tia_core`` with no device beyond the schematic's, and the centroid check over these rows.
     - shown, with a miss: the sizing gives M3a and M3b 40 fingers each, M9 2 with M7 20 and M8 2 with M10 14, and every shared row of ``tia_core`` begins and ends on a source with a shorted dummy. LVS of ``tia_core`` in the whole run of 2026-12-23 from 19:06Z matches with no device beyond the schematic's. ``tilesizer check tia`` finds both sink rows and both drive rows balanced to 0 nm. M10's 14 fingers cannot be split into two equal even parts around M8, so the sense rows are drawn 6, 2, 8, and their centroids lie 891.4 nm apart, ``tilesizer:miss:sense_centroid``.
   * - P4
     - The transimpedance row cannot catch a wrong rppd chain, because the trim search takes up errors of up to 17.5%. A chain 10% long moves the chosen code by two steps and leaves Z_T within 2.5%. LVS compares sizes within 1% after it merges series resistors, and ``signoff help checks`` states that it does not compare resistor bodies.
     - low
     - Our own check compares each drawn piece of every chain with the design file, in count and in length, and a planted case with one piece 5% long records what LVS makes of it. The transimpedance row is no longer counted on to catch a chain fault.
     - The piece check with a planted case of one piece 5% long, and the LVS verdict on the same case.
     - shown: ``tilesizer check tia`` compares every drawn piece of each chain of ``tia_fb``, and R_s of ``iref``, with the design file in count and in length within one 5 nm grid step. The planted case ``piece_long`` (``tests/cases``) draws one fixed piece of r1a 5% long, now 8.115 um against 7.73 um, and the check fails it by name. On the design before the wiring allowance of the chains, with 8.61 um against 8.2 um, signoff's LVS on the same case failed ``tia_fb`` because the merged fixed part of r1a reads L = 16.81 um against 16.4 um in the schematic, without naming the piece. Both were run on 2026-12-23, the check by ``cargo test --release --test check_cases`` and LVS by ``signoff run --only lvs`` on a scratch configuration that points at the case.
   * - P5
     - Labels ``rs`` and ``gn`` in the top cell do not serve the start-up fault. The fault is planted in the device list, so both views lose MS and LVS still matches, and a plain label does not give the names ``xiref.rs`` and ``xiref.gn`` that the benches read.
     - low
     - Labels are added only if ``signoff extract`` under the fault shows that the benches cannot read those nets, and then with the names that the benches use.
     - ``signoff extract`` of ``tia`` under the start-up fault, and both start-up fault entries on the drawn block.
     - shown, with no label added: under ``tests/faults/startup_removed.patch`` the extraction of the drawn ``tia`` keeps the nets ``xiref_rs`` and ``xiref_gn``, which signoff maps to ``xiref.rs`` and ``xiref.gn``, and both start-up fault entries are caught on it in the final run. ``startup_removed_zero`` reads at most 1.1e-5 of the DC current at the six corners, and ``startup_removed`` 4.6e-6 to 3.4e-3 in 18 of its 24 runs (the other six stand in ``tilesizer:miss:startup_ramp_fault``). LVS on a copy with the patch and ``make layout`` matches 74 devices in ``tia`` and 15 in ``iref``. The labels ``gn`` and ``rs`` of ``iref`` stay for our own checks only.
   * - V1
     - Twelve minutes a variant cannot hold: at six extracted corners the tran, start-up and loop benches alone take 16.1 minutes on 2 cores, and the 80 mismatch samples of the default design 52 minutes.
     - high
     - CI time is planned as a run list times measured seconds, every bench sets ``.option klu``, a variant runs at tt and at least two extreme corners in CI and at six once outside it, and the mismatch rows and faults stay on the default design.
     - The whole extracted run of the default design timed on 2 cores, and again with each variant.
     - open: every bench but noise sets ``.option klu`` and the whole run of the default design on two cores is timed in ``doc/benchmarks.md`` (48 min 26 s, run of 2026-12-24 from 00:40Z), but no variant is signed off yet. The variants' own sign-off, the third step of architecture.md "Variants", will time each variant. The proof that ``tilesizer size tia`` runs now adds about 8 s a request on 8 cores (``doc/benchmarks.md``, "Sizing with the proof").
   * - V2
     - Recovery checked only at the slow corners misses the worst corner above about 10 kOhm: at 12 kOhm with 3 pF sf_hot recovers last, where the estimate sees the most current and the fastest gate pole.
     - high
     - The proof runs the tran bench at all six corners, about half a minute a candidate.
     - A request whose worst corner is sf_hot, proved or refused there.
     - shown on the schematic: ``tilesizer size tia`` proves every candidate with the tran and ac benches at the six corners (``src/size/proof.rs``), and ``tests/proof.rs`` sizes ``--rf 12k --cpd 3p``, which is proved with its longest recovery, 20.9 ns, at sf_hot (the other corners 10.8 to 20.0 ns).
   * - V3
     - A 10% time margin does not cover an output that sags and just touches the band edge: at 20 kOhm and 5 pF with 70 um clamps recovery at sf_hot is 42.06 ns on the schematic and 33.05 ns with the drawn default's wiring lumped on.
     - high
     - At 36 ns both outputs must sit inside 8% of quiescent, and the proof carries the request's own wiring estimate.
     - A case just past the voltage band refused, and the 20 kOhm, 5 pF request proved or refused with both figures in the report.
     - shown for the band, open for the wiring estimate: the proof passes a candidate only when both outputs recover within 36 ns and stay inside 8% of quiescent from 36 ns on, with the sizing's wiring allowances lumped onto inp, inn, x, the outputs and the gate lines of M8 and M10. ``tests/proof.rs`` refuses outputs that rest 8.05% off from 36 ns on and writes the design at 7.95% (through a stand-in for ngspice), and the unit tests of ``proof.rs`` hold 8.01% and 7.99%. ``--rf 20k`` (5 pF) is refused, its closest candidate 14 to 18% off quiescent from 36 ns on at every corner. The allowances are the fixed ones of the default design, not an estimate of the request's own wiring, which issue 30 builds from the floorplan.
   * - V4
     - The bandwidth model is 18 to 27% high on the schematic: Rf 20 kOhm with C_PD 10 pF is sized for 30.1 MHz at ss_hot and gives 24.0 MHz.
     - high
     - The proof runs the ac bench and requires 30 MHz on the bench figure, and the model's error is found and fixed, then held within 10% of the bench.
     - The 20 kOhm, 10 pF request refused for bandwidth or sized with the bench figure, and the model against the bench at the six corners of two requests.
     - shown for the bench figure, open for the model: the proof requires 30 MHz on the ac bench at every corner, and ``tests/proof.rs`` refuses ``--rf 20k --cpd 10p`` naming the bandwidth row. On the default request the model still lies 14 to 16% above the bench with the allowances lumped on (68.1 against 59.3 MHz at tt, 60.2 against 52.0 at ss_hot). Finding and fixing that error is issue 30.
   * - V5
     - The trim switches' load refuses Rf below about 3.3 kOhm at large C_PD, and the planned large variant was accepted 3 fF inside that limit.
     - medium
     - The sizing states the Rf range that it covers, the report prints the switch-load margin, and the large variant takes an Rf well clear of the limit.
     - The report's margin at the large variant, and a request just past the limit refused with the target named.
     - open: issue 30 states the Rf range and prints the margin. The refusal of a request past the limit names the switch load already (``tests/cases/size``, ``--rf 1k`` and ``--rf 2k``).

The figures in the status column come from ``make test`` and ``signoff run signoff/tia.toml`` on the default request, with the tables of ``make lut``.

Second review
-------------

The two cases of the second review were found before the parts that they concern were built, so each stood as a rule that the part had to follow. The hand calculations below back their rows.

Mismatch in the current loop (S1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Only the offset row of the specification draws mismatch samples, and the sizing works with nominal X', K' and δ. M5 is one device for both halves and the loop error is alike in both, so a sample can raise I_D7 in both halves together. Both outputs then move by the same amount and the offset does not show it, while the supply current can pass 1.6 mA.

We use the sizing's KCL, I_D7 = (I_B + δ)/(1 - X'K'), at sf_hot for a design that the sizing accepts at 1.52 mA, with I_B = 52 uA and I_TAIL/2 = 390 uA. In the sample M5 is 3% above its replica (δ = 11.7 uA), and X' is 5% high (0.100 to 0.105, with K' = 7).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - quantity, per half
     - nominal
     - sample
   * - I_B + δ
     - 52 uA
     - 63.7 uA
   * - X'K'
     - 0.700
     - 0.735
   * - I_D7
     - 173 uA
     - 240 uA
   * - M10 current (X'K' I_D7)
     - 121 uA
     - 177 uA
   * - M8 current (X' I_D7)
     - 17 uA
     - 25 uA
   * - extra over nominal from M5, M10 and M8
     -
     - 12 + 55 + 8 = 75 uA

With δ rounded to 12 uA, I_D7 = 64/0.265 = 242 uA. Both halves add about 150 uA, so the supply current goes from 1.52 mA to 1.67 mA. At the largest X'K' that the sizing accepts, 0.8, an error of 25% gives a loop gain of 1.0 and no finite operating point.

Output load (S2)
~~~~~~~~~~~~~~~~

The block will be reused on several chips, and the output capacitance sets the second pole of the internal stage. We use equation 2.4 of "Wide Dynamic Range, Low Power Dissipation Optical Preamplifier for Wireless Infrared and LAN Communications" (section 2.1) with M7 as the drive transistor, which gives ω_o = sqrt(g_m7/(C_x C_out R1)) and Q = 1/(ω_o R1 C_f). With g_m7 = 1.5 mS, R1 = 5.3 kOhm, C_x = 1.25 pF and C_out = 0.36 pF, a C_f of 0.34 pF gives Q = 0.7 without load, and C_x and C_f are held fixed as the load grows. The loop is A/(1 + s/ω_d) times the second-order term, with A = 16 and ω_d = 2π × 2.8 MHz for a crossover near 45 MHz. The right-half-plane zero of equation 2.3, at about 614 MHz, is left out and would cost about 4 degrees more.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 14 22

   * - load per output
     - C_out
     - f_o
     - Q
     - phase margin
   * - none
     - 0.36 pF
     - 126 MHz
     - 0.70
     - 64 degrees
   * - 0.5 pF, sizing unchanged
     - 0.86 pF
     - 82 MHz
     - 1.08
     - 46 degrees
   * - 1 pF
     - 1.36 pF
     - 65 MHz
     - 1.36
     - 8 degrees

The case's own figures do not all reproduce. Its capacitances give 126 MHz, not 135 MHz, and with 1 pF added Q rises to 1.36, not to about 1. Either way the margin ends far below the 55 degrees required. Note that C_f for Q = 0.7 comes out close to C_out, while equation 2.4 assumes it much smaller, so these figures are a guide only. The 0.5 pF row shows that connecting the load in the benches is not enough on its own, and the sizing must place the second pole with the load included.
