# nfet mirror figures

The nfet cascode mirrors are drawn by `nmos_mirror`, which runs the drawing of `pmos_mirror` with nfet_01v8 devices in a p-tap ring. These figures come from `signoff run signoff/library.toml` on branch h_mir, on the commit that added `nmos_mirror` ("nmos_mirror: nfet cascode mirrors in a p-tap ring, samples nmirror_4to1 and nmirror_2to1 with their ratio spread"). The run ended SIGNOFF PASS. The bench is `benches/mirror_dc.sp` on the extracted netlists, and the figures were read from `build/signoff/library/report.json` and `build/signoff/library/spec/values.csv`.

## Cells

Each unit is two source-and-cascode stacks sharing a drain, so a branch of n units has 2n fingers in each of its two devices.

| Cell | Use | Branches | Fingers | Pattern | Area | Wiring |
|---|---|---|---|---|---|---|
| `nmirror_4to1` | bias branch | ref 1 unit, out 4 units | 2.0 um wide, L 2.0 um, Lc 0.5 um | BBABB | 282.6 um2 | 60.3 fF |
| `nmirror_2to1` | OTA sink | ref 2 units, out 4 units | 4.0 um wide, L 4.0 um, Lc 0.5 um | BAB over BAB | 820.7 um2 | 141.5 fF |

The sink has fingers of four times the area, because its spread adds to the OTA's offset, while the bias branch's spread only moves a bias current.

## Bias

Both mirrors are biased as stacked-diode cascodes, as the pfet samples are. The output is held where its load would hold it, and the output resistance is taken over 0.1 V either side of that voltage.

| Cell | Reference | Output current | Output voltage |
|---|---|---|---|
| `nmirror_4to1` | 3 uA from the bias core | 12 uA | vdd - 0.7 V, the diode-connected pfet of the branch it feeds |
| `nmirror_2to1` | 5 uA | 10 uA, a 16 uA top source less half the 12 uA tail | vdd / 2, the OTA's output common mode |

The reference's drain sits at two gate-source voltages, 1.44 V for `nmirror_4to1` and 1.35 V for `nmirror_2to1` at tt. At ss, 1.62 V, it sits 0.26 V and 0.36 V below vdd, which is the headroom left for the current source that feeds it. These voltages were printed by copies of the sign-off decks with an operating-point print added, run with the kit's ngspice initialisation.

## Ratio and output resistance

| Cell | Ratio error at tt | at ss | at ff | Rout at tt | at ss | at ff |
|---|---|---|---|---|---|---|
| `nmirror_4to1` | -0.019 % | -0.027 % | -0.013 % | 121.4 MOhm | 82.8 MOhm | 125.5 MOhm |
| `nmirror_2to1` | -0.020 % | -0.020 % | -0.023 % | 149.9 MOhm | 102.8 MOhm | 149.2 MOhm |

Unlike the pfet samples, the output is not at the reference's drain voltage but 0.34 V (`nmirror_4to1`) and 0.45 V (`nmirror_2to1`) below it at tt. The output current therefore falls by roughly that difference over the output resistance, 0.023 % and 0.030 %, which is the small negative error in the table. Every row holds its limit in `signoff/library.toml` with a wide margin.

## Ratio spread

The ratio's spread over 40 mismatch samples at tt was compared with Pelgrom's law and the model's threshold term, as was done for the input pair (Input pair and mirror figures, Pair offset). The nfet_01v8 model varies only the threshold between devices. It gives each finger 3.356 mV um over the square root of its area, times the size factor of its delvto expression. The extracted netlist holds every finger as its own device, so a source device of n fingers has the finger's spread over the square root of n. The ratio then spreads by gm/Id of the source devices times the square root of 1/n_ref + 1/n_out times the finger's spread. The cascodes are left out, because their spread reaches the output only through the small gds of the source devices.

`make hand-nmirror` reads gm/Id from the schematic netlists at tt, biased as in the bench, and prints the estimate:

| Cell | Size factor | Finger spread | gm/Id | Fingers ref, out | Estimate | 40 samples | Ratio |
|---|---|---|---|---|---|---|---|
| `nmirror_4to1` | 1.128 | 1.893 mV | 15.25 /V | 2, 8 | 2.28 % | 2.36 % | 1.03 |
| `nmirror_2to1` | 1.037 | 0.870 mV | 16.35 /V | 4, 8 | 0.87 % | 0.68 % | 0.78 |

The standard deviation of 40 samples is itself uncertain by about 11 %, so the 0.78 of `nmirror_2to1` lies two of those below one. Over 300 samples (`signoff sim signoff/library.toml mirror_dc --corner tt --samples 300`, which is not a sign-off) the spreads were 2.19 % and 0.86 %, at 0.96 and 0.98 of the estimates. The rows `nmirror_4to1_ratio_sigma` and `nmirror_2to1_ratio_sigma` keep the 40-sample spread within a factor 1.5 of the estimates, which catches a factor of two either way.

## pfet samples re-measured

Two faults of the measurement were corrected with the nfet samples, and both changed the figures in Input pair and mirror figures, Mirror ratio and output resistance.

The bench passed the currents at dv = 0 and at dv = -0.1 V from one operating point to the next as text, which keeps six digits. That rounded the ratio error to zero and moved an output resistance by up to 8 %. The bench now reads each current from the plot of its own operating point. The same sign-off run gave these pfet figures:

| Cell | Ratio error, largest magnitude | Rout at tt | at ss | at ff |
|---|---|---|---|---|
| `mirror_4to3` | 6.2e-11 % | 164.6 MOhm | 179.2 MOhm | 137.3 MOhm |
| `mirror_3to1` | 5.2e-10 % | 241.4 MOhm | 129.2 MOhm | 590.2 MOhm |

The hand runs read the kit's model library without the kit's ngspice initialisation, whose hsa mode ngspice needs to model a device of several fingers as the kit means. Every simulation of the sign-off run was in that mode, as its logs state. `make hand-mirror` now copies the kit's initialisation file into its folder. At tt the output cascode of `mirror_4to3` then has gm of 167.8 uS, gmb of 27.1 uS and ro of 0.947 MOhm, and the source device ro of 0.880 MOhm, so (gm + gmb) ro ro gives 162.3 MOhm. The schematic netlist measured 167.6 MOhm over 0.2 V, and the extracted netlist 164.6 MOhm, 1.8 % below the schematic and 1.4 % above the hand value. `make hand-switch` gave the same figures as before, because every device of `tg_1x` has one finger.

The commit "Mirrors: every other row takes its drain and middle straps in reverse order" changed the layout of `nmirror_2to1`, whose second row now runs its straps the other way. In the library sign-off of the CI run on 2026-12-22 (Measured run times, CI and sign-off) its area is unchanged at 820.7 um2, its wiring is 141.3 fF, and its ratio spread over the 40 samples reads 0.68 where the figures above read 0.78. The difference was not analysed; the extracted devices now come in another order, so each sample draws other mismatch values. The other figures above were not measured again.
