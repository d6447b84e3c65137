# Estimator figures

The overload estimator is the cell `estimator`, drawn by `layout/cells/estimator.tcl` from the library's generators, with its schematic in `schematic/estimator.sch` and its sizes in the array `estimator` of `sizing/integrator.tcl`. The estimator's bench `estimator_dc` runs it with both comparators (Comparator figures) and the bias, and its figures are in Threshold bench below. The sections before it describe the network alone. Their figures come from runs on 2026-12-22 on the layout with bottom-plate gates of 1.0 um and 2.0 um (commit "estimator: tg_1x-sized bottom-plate gates, reset dummies and a shield between the comparators' top nodes"), except where a section names the later layout with gates of 2.0 um and 4.0 um (commit "Estimator: bottom-plate gates of 2 um and 4 um, which settle from the far side of the range at ss, -40 C").

## Circuit

Each comparator input is the top plate (met4) of two MIM units, and each unit's bottom plate (met3) is switched. In phase 1 the bottom plates follow the signals through the phi1d gates, and in phase 2 they return to their levels through the phi2d gates.

| Capacitor | Top plate | Bottom plate | Phase 1 (phi1d) | Phase 2 (phi2d) |
|---|---|---|---|---|
| CYOP | op | yop | yp | vcm |
| CXOP | op | xa | xp | vcm |
| CYON | on | yon | yn | vrefn |
| CXON | on | xb | xn | vcm |
| CYUP | up | yup | yn | vcm |
| CXUP | up | xb | xn | vcm |
| CYUN | un | yun | yp | vrefn |
| CXUN | un | xa | xp | vcm |

The bottom plates xa and xb are each shared by two units. A reset gate closed by phi2 holds every top plate at vcmi (1.2 V) in phase 2. The reset opens when phi2 falls, while the bottom plates still sit at their phase-2 levels until phi2d falls, so each top plate keeps the charge of that state. When phi1d rises the bottom plates move to the signals, and by charge conservation v(op) - v(on) is proportional to y + x - (vcm - vrefn) and v(up) - v(un) to -(y + x) - (vcm - vrefn). With vcm at 0.9 V and vrefn at 0.4 V, over trips at y + x = +0.5 V and under at -0.5 V. The comparators decide when phi1 falls, 2 ns before phi1d falls.

## Sizes

| Part | Devices | Size |
|---|---|---|
| Capacitors | 8 single units of cap_mim_m3_1, each its own `mim_plain` block | 3.4 um by 3.4 um (`cunit`), about 26 fF |
| phi1d bank | `switch_tg -count 6` | nfet 2.0 um, pfet 4.0 um, L 0.15 um (`swn`, `swp`) |
| phi2d bank | `switch_tg -count 6` | nfet 2.0 um, pfet 4.0 um, L 0.15 um (`swn`, `swp`) |
| phi2 reset bank | `switch_tg -count 7`, three of them dummies with both ends on vcmi | nfet 0.42 um, pfet 0.84 um, L 0.15 um (`rwn`, `rwp`) |
| Bank inverters | one per bank, the generator's default | nfet 0.42 um, pfet 0.84 um |

The bottom-plate gates pass levels near mid-rail (vcm, and y and x near 0.8 V and 0.9 V), where the smallest gates are slow at ss, -40 C and 1.62 V. With 0.42 um and 0.84 um gates the extracted network's trip point moved by up to 62.8 mV there, and with 1.0 um and 2.0 um gates the plates did not settle in phase 2 from the far side of the range (see Changes tried), so these gates are 2.0 um and 4.0 um. The reset gates pass vcmi, which their pfet passes at every corner, so they stay at the smallest size.

The reset bank has seven gates, and the four comparator inputs take the second, third, fifth and sixth. The first gate stands next to the bank's inverter, whose CKB strap ends beside its Z strap, and the last one has no neighbour on its right, so each sees a different share of phi2b than the middle gates. The Z straps of neighbouring gates meet end to end, so the middle dummy keeps over's inputs from coupling to under's.

## Floorplan and area

From the bottom, the cell holds the met2 tracks of yp, yn, xp and xn, the phi1d bank, the phi2d bank with the same columns, the tracks of vcm and vrefn and of the bottom plates, one row of the eight capacitors, and the reset bank. Each bottom plate's Z spines join through the phi2d bank and rise on met3 to its track. The top plates join in pairs on met4, and each pair runs on met4 to its reset gate, whose Z spine continues on met3 to its pin at the top edge. The supplies join on met4 rails on the left side.

The row is mirrored about its middle, with over's inputs on the left (CYOP, CXOP, CYON, CXON) and under's on the right (CXUP, CYUP, CXUN, CYUN). Magic holds a capm 1.34 um (capm.11) from any met3 but its own plate, so plates of different bottom nodes keep that distance from each other's capm. The two plates of xb meet in the middle of the row and merge, and a met4 shield on vss stands between their top plates, which belong to on and up.

| Figure | Value |
|---|---|
| Cell bounding box | 39.85 um by 51.26 um, 2,042.7 um2 (1,803.6 um2 with 1.0 um and 2.0 um gates) |
| Capacitors, capm | 92.5 um2 (5.1 % of the cell) |
| Capacitors, bottom plates | 108.3 um2 (6.0 %) |
| Capacitor row, with its spacing | 37.46 um by 3.68 um, 137.9 um2 (7.6 %) |
| Wiring capacitance (`estimator.wiring_fF`) | 292.4 fF (262.2 fF with 1.0 um and 2.0 um gates) |

The plan allows 300 um2 for the estimator's capacitors, and the row takes 137.9 um2. The cell is much larger because of the three switch banks and the tracks. A region of about 14 um by 25 um right of the two lower banks is empty, because the capacitor row is wider than the banks.

The area and the wiring figure come from `signoff run signoff/integrator.toml --only drc,lvs,pex`, which passed DRC, LVS and extraction for the bias, the OTA, the comparator and the estimator with gates of 2.0 um and 4.0 um (SIGNOFF PARTIAL, since the other checks were left out). The ring-closure check on `build/gds/estimator.gds` passed with 132 gates in 6 rings on both layouts.

## Load in phase 1

These loads were measured on the layout with 1.0 um and 2.0 um gates and were not measured again. The larger gates add their junctions to each pin. The load on each signal pin was read from the extracted netlist (`signoff extract signoff/integrator.toml estimator`) at tt, 27 C and 1.8 V, with phi1d held high and phi2 and phi2d low, 10 fF from each comparator input to ground, and every other pin at its DC level. One AC run a pin drove it with 1 V at 1 MHz, with the other three signal pins held, and the load is the imaginary part of the pin's current over 2 pi f. It includes the phi1d gate, the MIM units in series with their top plates, the bottom plates' wiring and junctions, and the pin's own track.

| Pin | Extracted netlist | Schematic netlist, these gates | Schematic netlist, 0.42 um and 0.84 um gates |
|---|---|---|---|
| yp | 99.95 fF | 38.81 fF | 33.59 fF |
| yn | 100.11 fF | 38.81 fF | 33.59 fF |
| xp | 72.15 fF | 34.57 fF | 31.70 fF |
| xn | 68.99 fF | 34.57 fF | 31.70 fF |

Each of yp and yn drives two bottom plates, and each of xp and xn one shared plate, which two units load. The wiring takes more than half of the extracted load. The bottom plates carry 12.2 fF to 18.0 fF of wiring capacitance each (to vss, vcm, vdd, the clocks and their neighbours), and yp and yn 10.2 fF and 10.5 fF, of which 2.5 fF lie between them.

## Top-plate coupling

The table gives the coupling of each comparator input in the extracted netlist, apart from its own two MIM units. The extraction reports no capacitor between any top plate and yp, yn, xp or xn. Couplings under 0.01 fF (to vrefn and phi2db) are left out.

| Net | op | on | up | un |
|---|---|---|---|---|
| yp, yn, xp, xn | none | none | none | none |
| own bottom plates (fringe beside the MIM) | 1.248 fF, 1.245 fF | 1.235 fF, 1.310 fF | 1.270 fF, 1.321 fF | 1.263 fF, 1.248 fF |
| partner input | 0.460 fF | 0.460 fF | 0.463 fF | 0.463 fF |
| the other comparator's inputs | none | 0.044 fF (up) | 0.044 fF (on) | none |
| other inputs' bottom plates | 0.023 fF (yon) | 0.012 fF (xa) | 0.017 fF (xa), 0.016 fF (yun) | 0.022 fF (yup) |
| phi2 | 0.637 fF | 0.630 fF | 0.631 fF | 0.630 fF |
| phi2b | 0.660 fF | 0.647 fF | 0.647 fF | 0.646 fF |
| vcmi | 1.493 fF | 1.455 fF | 1.451 fF | 1.468 fF |
| vss | 2.380 fF | 2.078 fF | 1.616 fF | 1.843 fF |
| vdd | 0.591 fF | 0.569 fF | 0.575 fF | 0.567 fF |
| Total wiring on the input | 8.74 fF | 8.44 fF | 8.06 fF | 8.15 fF |

## Trip points

The trip point of each threshold was found from the network alone. A transient of one period starts in phase 2 (the operating point is the reset state) and reads v(op) - v(on) or v(up) - v(un) when phi1 falls, at 302.5 ns, with 10 fF from each comparator input to ground. For each split of y + x, the sum was set to 0.05 V below and above the threshold, and the crossing was interpolated linearly between the two runs. The splits are y alone, x alone, both of the threshold's sign (y = +-0.3 V) and y of the opposite sign (y = -+0.2 V). The decks run ngspice on one thread with the kit's combined models and no mismatch, one run a point, and are not part of the repository.

| Netlist | Corner | Over trip point | Over error | Under trip point | Under error | Gain |
|---|---|---|---|---|---|---|
| schematic | tt, 27 C, 1.8 V | 0.4998 V | -0.19 mV | -0.4998 V | +0.19 mV | 0.415 |
| extracted | tt, 27 C, 1.8 V | 0.4979 V to 0.4990 V | -1.02 mV to -2.11 mV | -0.4981 V to -0.4973 V | +1.92 mV to +2.68 mV | 0.368 to 0.371 |
| extracted | ss, -40 C, 1.62 V | 0.4927 V to 0.4992 V | -0.78 mV to -7.30 mV | -0.4989 V to -0.4933 V | +1.06 mV to +6.69 mV | 0.367 to 0.381 |
| extracted | ff, 125 C, 1.62 V | 0.4983 V to 0.4994 V | -0.61 mV to -1.70 mV | -0.4985 V to -0.4978 V | +1.47 mV to +2.22 mV | 0.368 to 0.371 |

The schematic netlist gives the same figure for every split, since the network is linear once its gates have settled. On the extracted netlist the trip points of both thresholds lie closer to zero by up to 2.7 mV at tt. At ss, -40 C and 1.62 V, where the gates are slowest, they lie closer by 0.8 mV to 7.3 mV, depending on the split. The gain is the change of the comparator's input over the change of y + x. The extracted wiring on the inputs lowers it from 0.415 to about 0.37.

## Changes tried

Each row was extracted with `signoff extract` and run with the trip decks above. Rows 2 and 5 were judged on their coupling alone.

| Change | Coupling of the inputs | Over error | Under error |
|---|---|---|---|
| 1. Gates of 0.42 um and 0.84 um, reset bank of four, row op, un, up, on with xa's and xb's plates merged and no shield | op 0.600 fF to un, on 0.607 fF to up, phi2b 0.809 fF on op against 0.446 fF to 0.646 fF on the others | -20.88 mV (y alone) and -22.87 mV (x alone) at tt; the other splits were not run | not run |
| 2. A dummy first gate in the reset bank | phi2b 0.663 fF on op, 0.446 fF on on | not run | not run |
| 3. A dummy last gate as well | phi2b 0.646 fF to 0.663 fF on every input | up to 62.8 mV at ss, -40 C, 1.62 V | up to 62.8 mV at ss, -40 C, 1.62 V |
| 4. Bottom-plate gates of 1.0 um and 2.0 um | as row 3 | -10.1 mV to -13.0 mV at tt, -10.05 mV to -16.19 mV at ss, -40 C, 1.62 V | +9.4 mV to +11.5 mV at tt, +9.4 mV to +14.8 mV at ss, -40 C, 1.62 V |
| 5. A met4 shield on vss between the merged plates' top plates | op 0.374 fF to un, on 0.380 fF to up, through the reset bank's neighbouring Z straps | not run | not run |
| 6. Row op, on, up, un mirrored about the middle, reset bank of seven with a middle dummy, the shield between on and up | 0.044 fF between on and up, none between the others | see Trip points | see Trip points |
| 7. `estimator_dc` with both comparators, half of its searches from previous levels at the far side | as row 6 | -45.3 mV at ss_cold (`make estimator-crossings`, every search then from the far side); an own run at ss, -40 C, 1.62 V read -39.1 mV from the far side and +23.4 mV from the trial's side | +42.2 mV at ss_cold |
| 8. Bottom-plate gates of 2.0 um and 4.0 um (the design) | as row 6 | -14.1 mV with previous levels at the far side and +1.6 mV from the trial's side, at ss, -40 C, 1.62 V in an own run | the same |

Rows 7 and 8 ran the whole bench with the comparator of its NAND set-reset latch. With it, each threshold also moved by about 18 mV at ff between a previous decision of 0 and of 1, which the comparator's inverters and NOR gates removed (Comparator figures, Previous decision). The table in Threshold figures is with that comparator and the gates of row 8.

Every input that couples to one of the other comparator's inputs takes part of that input's swing, which its partner does not take, so both thresholds move. The same network on its schematic netlist at ss, -40 C and 1.62 V moved by up to 16.9 mV with 0.42 um and 0.84 um gates and by up to 2.3 mV with 1.0 um and 2.0 um gates on all three banks, which set the bottom-plate gates' size.

## Threshold bench

`estimator_dc` runs the extracted bias, estimator and two comparators. The over comparator takes op and on and the bias's pcmp1 branch, and the under comparator takes up and un and pcmp2. Ideal sources in the bench drive y, x, the references and the clocks.

Each threshold is found by bisection over y + x in a window of 0.1 V either side of it, in six halvings, so the last bracket is 3.1 mV wide and the trip point is its middle. Each trial is one transient, which starts 5 ns before phi1 falls and runs a whole phase 2 and a phase 1 at the trial's levels. Both comparators decide when phi1 falls, and their outputs are read 10 ns later, when the block's over and under must be valid (architecture, The block). Four splits of y + x are searched for each threshold.

| Search | y | x | Previous levels |
|---|---|---|---|
| y alone | s | 0 | far side (y = -0.5 V and x = -0.9 V for over) |
| x alone | 0 | s | the trial's side (y = +0.5 V and x = +0.9 V for over) |
| both of the sum's sign | s / 2 | s / 2 | far side |
| both, y at the far side | -0.5 V for over, +0.5 V for under | s - y | the trial's side |

Before each trial's phase 2, the bottom plates sit at the previous levels and each comparator makes the previous decision that those levels give (bench-only switches hold its inputs 50 mV apart until 2 ns into the run). A search with the previous levels at the far side starts each comparator from the decision that its threshold did not fire and makes the phase-2 gates settle over their largest step. A search with the previous levels on the trial's side starts it from the other decision. Both matter, because the network's settling and the comparators' previous decisions each move the trip points (see Changes tried).

The post script `benches/estimator_trips.py` reads every trial from the run folder and prints each trip point (`trip_0_mv` to `trip_7_mv`, the over searches first), the worst error of each threshold and the worse of the two, `threshold_error_mv`, which the rows `estimator_threshold_error` (tt, ss and ff) and `estimator_threshold_error_samples` (40 mismatch samples at tt) hold to 50 mV. The script fails on a missing or garbled trial, an output that is no logic level, decisions that do not change monotonically with y + x, a trip point outside the window and a bracket wider than 4 mV. `tests/test_estimator_trips.py` covers each of these and checks that the worse threshold, and the worse search of one threshold, set the figure in either order.

The bench runs with Gear's method, a time step of at most 5 ns, and breakpoints every 0.1 ns to 0.5 ns through the decision. On an earlier layout of the comparator at tt, the same deck with a step of at most 0.05 ns throughout (own ngspice run on the extracted netlists) read seven of the eight trip points the same and the eighth one bracket away (-492.19 mV against -495.31 mV).

## Threshold figures

These figures come from the integration branch of issue 13 at commit "estimator_dc: its threshold error is printed as it is" with the comparator of its inverters and NOR gates (Comparator figures, Previous decision), on the extracted netlists. tt, ss and ff come from `signoff sim signoff/integrator.toml estimator_dc --corner ss --samples 0` (and ff), the samples from `signoff sim signoff/integrator.toml estimator_dc --corner tt --samples 40`, which also runs tt, and the crossings from `make estimator-crossings` (one run a point), which read the same at tt, ss and ff. Each trip point is the middle of a 3.1 mV bracket, so a figure of 1.6 mV means the threshold lies within 3.1 mV of Vref.

| Point | Over trip points (four searches) | Under trip points | threshold_error_mv |
|---|---|---|---|
| tt | 498.4, 495.3, 495.3, 495.3 mV | -495.3 mV in all four | 4.7 |
| ss | 498.4 mV in all four | -498.4 mV in all four | 1.6 |
| ff | 495.3, 492.2, 495.3, 492.2 mV | -492.2 mV in all four | 7.8 |
| tt_cold (tt, 1.8 V, -40 C) | 495.3 mV in all four | -495.3 mV in all four | 4.7 |
| tt_hot (tt, 1.8 V, 125 C) | 498.4, 495.3, 498.4, 495.3 mV | -498.4, -495.3, -495.3, -495.3 mV | 4.7 |
| ss_cold (ss, 1.62 V, -40 C, res high) | 485.9, 507.8, 485.9, 507.8 mV | -485.9, -507.8, -485.9, -507.8 mV | 14.1 |
| ff_hot (ff, 1.62 V, 125 C, res low) | 498.4, 498.4, 498.4, 495.3 mV | -498.4, -498.4, -498.4, -495.3 mV | 4.7 |
| ss_low (ss, 1.62 V, 125 C, res low) | 498.4 mV in all four | -498.4 mV in all four | 1.6 |
| ff_high (ff, 1.98 V, -40 C, res high) | 495.3 mV in all four | -495.3, -492.2, -495.3, -495.3 mV | 7.8 |
| 40 samples at tt | 454.7 to 517.2 mV, sigma 14.5 mV | -520.3 to -470.3 mV, sigma 10.9 mV | 1.6 to 45.3, sigma 9.2 |

Both rows are met. `estimator_threshold_error` reads 7.8 mV at worst (ff), and `estimator_threshold_error_samples` 45.3 mV at worst (sample 10, whose over threshold trips at 454.7 mV), so the binding row has 4.7 mV to spare on the 40 samples. Three samples err by more than 30 mV. At ss_cold the over threshold trips 22 mV apart after previous levels at the far side (485.9 mV) and on the trial's side (507.8 mV), which is the phase-2 settling that the larger gates brought down from about 62 mV (see Changes tried). Every crossing is met.

The samples spread more than the comparator's offset alone explains. The comparator's offset spreads by 2.07 mV sigma (Comparator figures), and the extracted capacitors attenuate y + x by 26.45 fF over about 104 fF, which gives about 8 mV at the threshold. The trip points spread by 10.9 mV to 14.5 mV. The comparator's input capacitance in the hand comparison below is only 2/3 Cox W L of its input device and leaves out the Miller capacitance of its gate to the preamplifier's output, so the attenuation is likely nearer 0.2. The spread was not broken down further.

The estimator loads each side of the integrator's output with two MIM units in series with their top plates, and the load measured in phase 1 was about 100 fF a side on the layout with the smaller gates (see Load in phase 1). It loads the output only in phase 1, when the OTA holds it, and not in phase 2, when it settles.

## Hand comparison

`make hand-estimator` extracts the estimator (`signoff extract`), runs the comparator bench and `estimator_dc` at tt without mismatch, and computes each trip point with `benches/hand/estimator_threshold.py` from charge conservation on each comparator input. The script reads every capacitor of the extracted netlist, takes each MIM unit as 2 fF/um2 over its side grown by 0.15 um (MIM array figures, Hand comparison), adds the comparator's input as 2/3 Cox W L of its input device (44.4 fF), and uses the comparator's offset at tt (-0.475 mV). The two thresholds come out of the capacitances to the bottom plates, which move between the reset and the decision, and the phase-2 levels vcm and vrefn.

| Search | Over, by hand | Over, estimator_dc | Under, by hand | Under, estimator_dc |
|---|---|---|---|---|
| y alone | 498.37 mV | 498.44 mV | -498.02 mV | -495.31 mV |
| x alone | 497.60 mV | 495.31 mV | -497.48 mV | -495.31 mV |
| both of the sum's sign | 497.98 mV | 495.31 mV | -497.75 mV | -495.31 mV |
| both, y at the far side | 496.82 mV | 495.31 mV | -496.94 mV | -495.31 mV |

Every bench figure lies within 2.7 mV of the hand figure, inside one bracket of the search. A threshold of the wrong sign (a swapped vcm and vrefn) would differ by 1 V, and a capacitor of twice the size by about 0.25 V in the x-alone search.

## Not done

The load figures were not measured again on the layout with the larger gates, and they were read at tt only. The runs did not keep the temperature coefficients of res_xhigh_po, which ngspice drops (design review N3), so the comparator's preamplifier runs with the kit's resistor model at every point. The spread over the samples was not broken down by device.
