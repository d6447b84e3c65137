# MIM array figures

These figures come from `signoff run signoff/library.toml` on 2026-12-21, on the commit that added `mim_array` ("mim_array: the Cs/Cf common-centroid array with dummies, and the Cf fault"). The run ended SIGNOFF PASS. The bench is `benches/mim_ratio.sp` on the extracted netlist of `mim_csf`, and the logs were read from `build/signoff/library/`.

## Layout

| Cell | Units | Size | Area | Wiring (pex figure) |
|---|---|---|---|---|
| `mim_csf` | 4 x 12 units of 3.4 um, 32 dummies, pitch 5.15 um by 4.88 um | 43.73 um x 49.71 um | 2173.8 um2 | 355.1 fF |
| `mim_ab` | 2 x 4 units of 4.0 um, 16 dummies, pitch 5.75 um by 5.48 um | | 778.7 um2 | 70.4 fF |

The wiring capacitance of `mim_csf` splits as follows (from `build/signoff/library/netlists/mim_csf.spice`, the largest terms, in fF).

| Between | Positive half | Negative half |
|---|---|---|
| Cf bottom and Cs bottom (adjacent met1 tracks) | 33.1 | 32.8 |
| each capacitor's own top and bottom plate | 15.0 (Cs), 15.0 (Cf) | 15.0 (Cs), 15.0 (Cf) |
| Cf top and Cs top | 15.4 | 15.4 |
| Cs top and the dummy ring | 8.1 | 8.1 |
| Cf top and the dummy ring | 6.4 | 6.1 |
| Cf bottom and the substrate | 16.0 | 15.3 |
| Cs bottom and the substrate | 8.2 | 8.4 |

Across the halves, the two Cs bottom plates couple by 25.9 fF, the two Cf top plates (the summing nodes) by 14.0 fF and the two Cs top plates by 7.3 fF. These pairs are chosen by the pattern and the track order, so that each coupling is either within a half or between the same plates of both halves.

## Capacitance and ratio

Each capacitor is measured from its bottom plate to its own top plate at 1 MHz, with every other net at AC ground.

| Corner | Cs p | Cf p | Cs n | Cf n | Cs/Cf p | Cs/Cf n | Unit |
|---|---|---|---|---|---|---|---|
| tt | 317.468 fF | 317.431 fF | 317.420 fF | 317.422 fF | 1.00012 | 0.999994 | 26.453 fF |
| ss (cap high) | 370.542 fF | 370.505 fF | 370.494 fF | 370.496 fF | 1.00010 | 0.999995 | 30.876 fF |
| ff (cap low) | 269.983 fF | 269.945 fF | 269.935 fF | 269.937 fF | 1.00014 | 0.999993 | 22.496 fF |

The systematic deviation of Cs/Cf from one is at most 0.014 % (positive half, ff), and the systematic half mismatch at most 0.015 %.

## Hand comparisons

The unit capacitance at tt was compared with the model. The kit's model gives 2 fF/um2 over the drawn side grown by 0.15 um, (3.4 + 0.15)^2 x 2 = 25.2 fF. The extracted mean unit is 26.45 fF, 5 % above, because it holds each unit's share of the 15 fF of top-to-bottom wiring. The row `mim_unit_cap` keeps it between 22.7 fF and 30.2 fF at tt, which catches a factor of two.

The spread over 40 mismatch samples at tt was compared with a Pelgrom estimate from the model's mismatch term, 4.7e-3 over the square root of the unit area. A unit of (3.55 um)^2 gives 0.132 %, a capacitor of 12 units 0.038 %, a ratio of two capacitors 0.054 % and the difference of two ratios 0.076 %.

| Figure | Hand estimate | Measured (sigma of 40 samples) |
|---|---|---|
| Cs/Cf, positive half | 0.054 % | 0.058 % |
| Cs/Cf, negative half | 0.054 % | 0.052 % |
| half mismatch | 0.076 % | 0.078 % |
