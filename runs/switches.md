# Switch figures

The transmission-gate figures come from `signoff run signoff/library.toml` on 2026-12-21 on the commit that added `switch_tg` and `switch_boot` ("switch_tg and switch_boot: transmission-gate and bootstrapped switches"). The bootstrapped figures come from the same command on the commit that redrew `switch_boot` ("switch_boot: a pfet charging device, C3 over the devices, and the stress check against the switch's own inverter"). Both runs ended SIGNOFF PASS. The benches are `benches/switch_ron.sp` and `benches/switch_track.sp` on the extracted netlists, read from their run logs. The device stress comes from `make check-stress` on the redrawing commit.

## Cells

| Cell | Devices | Area | Wiring |
|---|---|---|---|
| `tg_1x` | nfet 1 um and pfet 2 um, L 0.15 um, inverter 0.42 um and 0.84 um | 102.1 um2 | 24.0 fF |
| `tg_2x` | nfet and pfet of 2 fingers of 2 um and 4 um | 128.1 um2 | 29.5 fF |
| `boot_1x` | M11 of 1 um, C3 of 8 units of 3 um | 356.5 um2 | 96.8 fF |
| `boot_2x` | M11 of 2 fingers of 2 um, C3 of 12 units of 3 um | 359.7 um2 | 105.7 fF |

The first drawing of the bootstrapped switches took 2211 um2 (`boot_1x`) and 2255 um2 (`boot_2x`), with 193.1 fF and 207.1 fF of wiring, mostly in the dummy rings of their three MIM arrays (C1, C2 and C3). The redrawing removes the clock doubler with C1 and C2, draws C3 as one block of units without dummies, and places it over the devices. Its rows are joined by met1 spines instead of met3 ones, so met3 is free over them. `boot_1x` now takes 16 % of its first area, with M11 and the 8 units of C3 unchanged.

## On-resistance over 0.3 V to 1.5 V

Largest on-resistance and the ratio of largest to least, with 10 mV across the switch. The crossing is ss at -40 C and 1.62 V.

| Cell | tt | ss | ff | crossing |
|---|---|---|---|---|
| `tg_1x` | 12.3 kOhm, 11.4x | 15.1 kOhm, 7.4x | 6.1 kOhm, 9.4x | 940 kOhm, 712x |
| `tg_2x` | 2.77 kOhm, 10.9x | 3.56 kOhm, 7.8x | 1.38 kOhm, 8.8x | 218 kOhm, 725x |
| `boot_1x` | 1.46 kOhm, 1.41x | 2.88 kOhm, 1.59x | 0.84 kOhm, 1.29x | 2.05 kOhm, 1.80x |
| `boot_2x` | 0.31 kOhm, 1.31x | 0.56 kOhm, 1.43x | 0.19 kOhm, 1.22x | 0.38 kOhm, 1.55x |

At the crossing, 7 R x 300 fF exceeds 140 ns for `tg_1x` from 0.75 V to 1.0 V and for `tg_2x` from 0.85 V to 0.95 V, as the design review predicts for transmission gates near mid-rail. The bootstrapped switches stay at 4.3 ns (`boot_1x`) and 0.8 ns (`boot_2x`), far under 140 ns.

The first drawing of `boot_1x` measured 2.06 kOhm at tt, 4.36 kOhm at ss, 1.09 kOhm at ff and 3.76 kOhm at the crossing (7.9 ns), and `boot_2x` 0.36, 0.66, 0.21 and 0.47 kOhm. The redrawn switches are 12 % to 46 % lower, with the same M11 and C3, because G and T now carry less wiring, so more of C3's charge reaches M11's gate, and because G starts rising from vdd through M13 before C3 lifts it.

The on-resistance of `tg_1x` at 0.9 V and tt was compared with its operating point, with `make hand-switch` (`benches/hand/tg_ron.sp` on the schematic netlist). The nfet gives 1/(gm + gds) of 13.3 kOhm and the pfet 33.2 kOhm, so the pair gives 9.50 kOhm. The schematic netlist measured 10.22 kOhm and the extracted netlist 10.22 kOhm, 7.5 % above the estimate.

## Tracking

`boot_1x` samples a 100 kHz sine of 1 V peak differential at 3.2 MHz onto 300 fF, over one period of 32 samples.

| Corner | Error at the clock edge | Residual after the best sine | Gain |
|---|---|---|---|
| tt | 3.42 mV | 0.012 mV | 0.9966 |
| ss | 3.35 mV | 0.012 mV | 0.9967 |
| ff | 3.37 mV | 0.007 mV | 0.9966 |

The error at the edge is the switch's delay at the sine's steepest slope, and a gain of 0.997. What neither explains stays under 0.02 mV. The first drawing measured 4.67 mV, 4.74 mV and 4.69 mV at the edge, with residuals of 0.009 mV to 0.019 mV.

## Device stress

`make check-stress` runs `benches/switch_stress.sp` on the extracted `boot_1x` in three cases, with the input ramping over 0.3 V to 1.5 V and back every 5 us. `checks/device_stress.py` reads every MOSFET's gate-source, gate-drain and drain-source voltage. Beside the switch, each deck carries the switch's own inverter with every device and wiring capacitance on its output, copied from the same extraction and driven by the same CK, and each device's excess over that inverter's peak is reported.

| Case | Largest voltage | Device | Reference inverter | Largest excess |
|---|---|---|---|---|
| ff, -40 C, 1.98 V, hard start | 2.027 V | M10, drain-source | 2.005 V | +0.022 V |
| ff, 125 C, 1.62 V, hard start | 1.653 V | M3, gate-drain | 1.646 V | +0.007 V |
| ff, -40 C, vdd from 0 V to 1.98 V over 10 us | 2.027 V | M10, drain-source | 2.005 V | +0.022 V |

In the hard start at ff, the first four periods, with the input below 0.9 V, peak at 2.019 V, and the largest peak, 2.027 V, comes at CK's rising edge with the input near 1.4 V. The power-up ramp adds nothing, because no node is left behind while the supply rises slowly. The first drawing reached 2.54 V while its doubler started and 2.12 V in steady clocking.

Three devices stay above the inverter at ff. M10 takes X's overshoot when G jumps up at a high input, because G couples into X through M7 and their wiring. M13 sees the same node from CKB. M3 and M5 see T rise with Bt for a fraction of a nanosecond before G follows, because P's charge reaches Bt through M6 after M12 has opened. Both peaks above 1.98 V stay listed in `signoff/pending`, the peak because the switch's own inverter already reaches 2.005 V on its own edge (design review N5), and the excess because no change tried brought it to zero.

Each change was measured with the same stimulus at ff, 1.98 V and -40 C on an extracted netlist. Changes 2 to 5 and 9 were edits of the netlist extracted in the row above them, so their wiring is that row's.

| Change | Peak after start-up | First four periods | Excess | Area |
|---|---|---|---|---|
| 0. First drawing: clock doubler, three MIM arrays with dummy rings | 2.12 V | 2.54 V | not measured | 2211 um2 |
| 1. M3 a pfet gated by G, so no doubler, C1 or C2, C3 over the devices on met1-joined rows, M6 and M8 of 0.42 um | 2.195 V | 2.195 V | not measured | 315.7 um2 |
| 2. On 1, M13 from vdd to X, gated by CKB | 2.015 V | 2.015 V | not measured | |
| 3. On 2, a pfet with its gate on vss between M4 and P | 2.025 V | | | not kept |
| 4. On 3, the inverter's nfet of 1 um or 0.5 um, for a later CKB fall | 2.048 V, 2.054 V | | | not kept |
| 5. On 2, M4 of 1 um with M3 of 1 um, or with M3 and M5 of 2 um, to hold P and T | 2.010 V, 2.005 V | | | |
| 6. Drawn: M13 in M4's row, M4 and M13 of 1 um, M3 and M5 of 2 um | 2.027 V | 2.019 V | +0.022 V | 356.5 um2 |
| 7. Drawn as 6 with M3 and M5 of 1 um | 2.036 V | | | 348.3 um2, not kept |
| 8. Drawn as 6 with five other orders of the met1 spines | 2.023 V to 2.046 V | | | not kept |
| 9. On 6, M7 and M10 of 0.42 um or M7 of 2 um | 2.024 V, 2.032 V | | | not kept |

The reference of changes 1 to 5 was a plain inverter with a 50 fF load, which peaked at 1.990 V, so their excess is not comparable and is left out. Change 8 with CK's spine beside CKB's read 2.023 V, but it raises the switch's own inverter to 2.013 V with the coupling, so the order with the clocks apart was kept. A slower CKB fall keeps Bt grounded while P discharges into it, but it delays M13, so G then draws its first charge from T while Bt floats and Bt dips below ground instead.

The check's figures were compared once with a second reading, with `make hand-stress` (`benches/hand/stress_reference.sp`). A plain inverter of the switch's sizes with its output load lumped by hand from the extraction (19.1 fF to ground and 3.7 fF to CK) peaks at 2.005 V nfet drain-source on its own, against the check's reference of 2.0045 V. On the cold case's waveforms, ngspice's own vecmax of |v(x1.x)| reads 2.0268 V, the check's figure for M10.
