# Resistor figures

These figures come from `signoff run signoff/library.toml` on 2026-12-21, run on branch h_res on the commit that added `resistor` ("resistor: xhigh_po segments in series with dummies in a p-tap ring"). The run ended SIGNOFF PASS in 45 s. The bench is `benches/resistor_dc.sp` on the extracted netlists, with 0.1 V from A to B and B and the ring at ground, and its figures were read from the run logs under `build/signoff/library/spec/resistor_dc/`. The temperature figures come from `make resistor-temp` on the same commit.

## Cells

| Cell | Resistor | Ring outline | Area (signoff figure) | Wiring |
|---|---|---|---|---|
| `res_10k` | 2 segments of 1.41 um by 3.35 um, 4.75 squares | 8.50 um x 8.93 um | 80.3 um2 | 2.88 fF |
| `res_100k` | 6 segments of 0.69 um by 5.285 um, 45.96 squares | 10.30 um x 10.87 um | 117.3 um2 | 4.98 fF |

The area figure is taken over the GDS, where the p+ implant grows 0.125 um beyond the ring's tap on every side.

## Resistance

| Corner | `res_10k` | `res_100k` |
|---|---|---|
| tt (27 C) | 9.993 kOhm | 100.01 kOhm |
| ss (res high, 125 C) | 11.433 kOhm | 114.77 kOhm |
| ff (res low, -40 C) | 8.495 kOhm | 85.01 kOhm |

The corners move the sheet resistance by 15 % either way, and the figures follow it. The temperature of each corner has almost no effect (see Temperature).

## Hand comparison

The hand value is the kit's sheet resistance of 2000 ohm/sq (SkyWater SKY130 PDK documentation, Device Details, P- poly precision resistors) times the squares, plus two contact heads a segment. Each head adds 188.2 ohm um over the width plus 1.41 um, the head term of the kit's ngspice model of sky130_fd_pr__res_xhigh_po (section 2K Ohm/sq Poly Resistors).

| Cell | Body | Heads | Hand value | Measured at tt | Difference |
|---|---|---|---|---|---|
| `res_10k` | 9504 ohm | 4 x 66.7 ohm | 9.771 kOhm | 9.993 kOhm | +2.3 % |
| `res_100k` | 91913 ohm | 12 x 89.6 ohm | 92.99 kOhm | 100.01 kOhm | +7.5 % |

The model narrows the body by 0.056 um and shortens it by 0.059 um, which adds 4 % at 1.41 um and 8.8 % at 0.69 um and accounts for most of each difference. The row `res_10k_hand` keeps `res_10k` between 8.79 kOhm and 10.75 kOhm at tt, 10 % either way of the hand value.

## Temperature

`make resistor-temp` runs `benches/resistor_temp.sp` on the schematic netlist of `res_100k` (one resistor of 0.69 um by 31.71 um) with the kit's combined models at tt.

| Temperature | Kit's model | Copy with tc1 and tc2 |
|---|---|---|
| -40 C | 100.019 kOhm | 117.193 kOhm |
| 27 C | 100.023 kOhm | 99.537 kOhm |
| 125 C | 99.992 kOhm | 78.031 kOhm |

On the kit's model the resistance moves by 0.03 % over the whole range, from the heads alone. With the model card's tc1 of -2.47e-3 /K and tc2 of 2.7e-6 /K2 about 25 C, the same resistor falls by 33 % from -40 C to 125 C. The copy reads 0.5 % lower at 27 C, because its coefficients act from 25 C.
