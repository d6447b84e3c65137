# Input pair and mirror figures

These figures come from `signoff run signoff/library.toml` on 2026-12-21, on the commit that added `nmos_pair` and `pmos_mirror` ("nmos_pair and pmos_mirror: interdigitated input pair and cascode mirrors"). The run ended SIGNOFF PASS. The benches are `benches/pair_dc.sp` and `benches/mirror_dc.sp` on the extracted netlists, and the figures were read from `build/signoff/library/report.json` and the run logs.

## Cells

| Cell | Devices | Pattern | Area | Wiring |
|---|---|---|---|---|
| `pair_1row` | A and B, 4 fingers each of 1.0 um / 0.5 um | ABBA, 2 fingers a unit | 62.1 um2 | 15.8 fF |
| `pair_2row` | A and B, 8 fingers each of 2.0 um / 1.0 um | ABBA over BAAB | 240.4 um2 | 52.3 fF |
| `mirror_4to3` | ref 3 units, out 4 units, 1.0 um fingers, L 0.5 um and Lc 0.5 um | BABABAB | 171.8 um2 | 70.4 fF |
| `mirror_3to1` | ref 2 units, out 6 units, 2.0 um fingers, L 1.0 um and Lc 0.5 um | BABB over BBAB | 364.9 um2 | 137.6 fF |

Each unit of a mirror is two source-and-cascode stacks sharing a drain, so `mirror_4to3` gives the ratio of 1.33 that the OTA's top sources need from whole units.

## Pair offset

The pairs carry a 12 uA tail with their drains 0.3 V below vdd and GA at 1.2 V. Without mismatch the offset is below 1e-9 mV at every corner, because both devices are drawn alike and the extraction holds capacitance only.

Over 40 mismatch samples at tt, the standard deviation of the offset was compared with Pelgrom's law and the model's threshold term. The model gives each finger 3.356 mV um over the square root of its area, times a size factor of the model that is 1.506 for a 1.0 um by 0.5 um finger and 1.179 for a 2.0 um by 1.0 um finger. The extracted netlist holds every finger as its own device, so a device of n fingers has the finger's spread over the square root of n, and the pair has the square root of two times that.

| Cell | Hand estimate | Measured (sigma of 40 samples) | Ratio |
|---|---|---|---|
| `pair_1row` | 5.06 mV | 6.19 mV | 1.22 |
| `pair_2row` | 1.40 mV | 1.23 mV | 0.88 |

The rows `pair_1row_offset_sigma` and `pair_2row_offset_sigma` keep the measured spread within a factor 1.5 of these estimates, which catches a factor of two either way. Note that the model's size factor makes small fingers worse than their area alone says, so `pair_1row` is not a choice for the OTA's input pair.

## Mirror ratio and output resistance

The mirrors are biased as stacked-diode cascodes, with the output held at the reference's drain voltage. The ratio error is zero to within 1e-13 % at every corner, because every finger is a device of the same size and the extraction holds no resistance.

| Cell | Output current | Rout at tt | Rout at ss | Rout at ff |
|---|---|---|---|---|
| `mirror_4to3` | 16 uA | 167.3 MOhm | 175.3 MOhm | 141.1 MOhm |
| `mirror_3to1` | 30 uA | 247.3 MOhm | 127.8 MOhm | 546.9 MOhm |

The output resistance of `mirror_4to3` at tt was compared with the operating point of its schematic netlist, with `make hand-mirror` (`benches/hand/mirror_rout.sp` at tt on the kit's combined library). The output cascode has gm of 136.3 uS, gmb of 23.0 uS and ro of 1.092 MOhm, and the source device ro of 1.041 MOhm, so (gm + gmb) ro ro gives 181.1 MOhm. The same schematic netlist measured 181.2 MOhm over 0.2 V, and the extracted netlist 167.3 MOhm, 8 % below the hand value.

The mirror figures above were taken with two faults of the measurement, which were corrected later. The bench passed currents on as six-digit text, and the hand run lacked the kit's ngspice initialisation. The re-measured figures, with the extracted `mirror_4to3` 1.4 % above its hand value, are in nfet mirror figures, pfet samples re-measured.

The commit "Mirrors: every other row takes its drain and middle straps in reverse order" changed the layout of `mirror_3to1`, whose second row now runs its straps the other way. In the library sign-off of the CI run on 2026-12-22 (Measured run times, CI and sign-off) its area is unchanged at 364.9 um2, its wiring is 137.2 fF and its ratio row is still met; the other figures above were not measured again.
