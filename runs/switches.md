# Switch figures

The figures below come from `signoff run signoff/library.toml` on 2026-12-21, on the commit that added `switch_tg` and `switch_boot` ("switch_tg and switch_boot: transmission-gate and bootstrapped switches"). The run ended SIGNOFF PASS. The benches are `benches/switch_ron.sp` and `benches/switch_track.sp` on the extracted netlists, read from their run logs. The device stress comes from `make check-stress` on the same commit.

## Cells

| Cell | Devices | Area | Wiring |
|---|---|---|---|
| `tg_1x` | nfet 1 um and pfet 2 um, L 0.15 um, inverter 0.42 um and 0.84 um | 102.1 um2 | 24.0 fF |
| `tg_2x` | nfet and pfet of 2 fingers of 2 um and 4 um | 128.1 um2 | 29.5 fF |
| `boot_1x` | M11 of 1 um, C3 of 8 units of 3 um, C1 and C2 of 4 units each | 2211 um2 | 193.1 fF |
| `boot_2x` | M11 of 2 fingers of 2 um, C3 of 12 units of 3 um | 2255 um2 | 207.1 fF |

Most of a bootstrapped switch's area is its three MIM arrays with their dummy rings.

## On-resistance over 0.3 V to 1.5 V

Largest on-resistance and the ratio of largest to least, with 10 mV across the switch. The crossing is ss at -40 C and 1.62 V.

| Cell | tt | ss | ff | crossing |
|---|---|---|---|---|
| `tg_1x` | 12.3 kOhm, 11.4x | 15.1 kOhm, 7.4x | 6.1 kOhm, 9.4x | 940 kOhm, 712x |
| `tg_2x` | 2.77 kOhm, 10.9x | 3.56 kOhm, 7.8x | 1.38 kOhm, 8.8x | 218 kOhm, 725x |
| `boot_1x` | 2.06 kOhm, 1.76x | 4.36 kOhm, 2.11x | 1.09 kOhm, 1.51x | 3.76 kOhm, 2.85x |
| `boot_2x` | 0.36 kOhm, 1.41x | 0.66 kOhm, 1.57x | 0.21 kOhm, 1.29x | 0.47 kOhm, 1.77x |

At the crossing, 7 R x 300 fF exceeds 140 ns for `tg_1x` from 0.75 V to 1.0 V and for `tg_2x` from 0.85 V to 0.95 V, as the design review predicts for transmission gates near mid-rail. The bootstrapped switches stay at 7.9 ns (`boot_1x`) and 1.0 ns (`boot_2x`), far under 140 ns.

The on-resistance of `tg_1x` at 0.9 V and tt was compared with its operating point, with `make hand-switch` (`benches/hand/tg_ron.sp` on the schematic netlist). The nfet gives 1/(gm + gds) of 13.3 kOhm and the pfet 33.2 kOhm, so the pair gives 9.50 kOhm. The schematic netlist measured 10.22 kOhm and the extracted netlist 10.22 kOhm, 7.5 % above the estimate.

## Tracking

`boot_1x` samples a 100 kHz sine of 1 V peak differential at 3.2 MHz onto 300 fF, over one period of 32 samples.

| Corner | Error at the clock edge | Residual after the best sine | Gain |
|---|---|---|---|
| tt | 4.67 mV | 0.009 mV | 0.9953 |
| ss | 4.74 mV | 0.019 mV | 0.9953 |
| ff | 4.69 mV | 0.017 mV | 0.9953 |

The error at the edge is the switch's delay of about 7 ns at the sine's steepest slope, and a gain of 0.995. What neither explains stays under 0.02 mV.

## Device stress at ff

`make check-stress` runs `benches/switch_stress.sp` at ff, 1.98 V and -40 C on the extracted `boot_1x`, with the input ramping over 0.3 V to 1.5 V and back over sixteen periods, and `checks/device_stress.py` reads every MOSFET's gate-source, gate-drain and drain-source voltage. The largest is 2.54 V, on M1 and M3 during the first period, while the doubler starts from zero. After the first four periods the largest is 2.12 V, on M6 and M4 when CK rises, because C3's bottom plate and M5's gate dip to -0.13 V. Both exceed 1.98 V, so the check fails and the miss is listed in `signoff/pending`.

In steady clocking several devices of this topology carry exactly vdd (C3's charge across M5 at turn-on, the doubler's gate drive, M7 and M10 while G falls), so any coupling at a 0.5 ns clock edge exceeds the limit. These changes were tried, each measured with the same deck:

| Change | Largest voltage after start-up |
|---|---|
| First layout: inverter 0.42 um / 0.42 um, input from 0 V to vdd | 2.38 V (tt models at 1.98 V, -40 C) |
| Inverter 1 um / 2 um, input 0.3 V to 1.5 V | 2.27 V (same models) |
| Dummy rings tied to their bottom plates (they had floated), M5 of 0.42 um | 2.21 V (same models) |
| Spines and straps reordered to keep CK, CKB and P off G | 2.17 V (same models) |
| Inverter 2 um / 4 um, M7 of 1 um, M6 and M8 of 1.5 um | 2.11 V (same models), 2.12 V at ff |
| C1 and C2 in arrays of their own, which takes CK off CKB | 2.20 V (same models), 420 um2 more; not kept |

The remedies left are a bootstrap voltage below vdd, which costs on-resistance at the crossing, or non-overlapping internal clocks for the doubler and the gate drive.
