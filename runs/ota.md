# OTA figures

The OTA is a fully differential folded cascode with a switched-capacitor CMFB, the cell `ota`. Its sizes are the array `ota` in `sizing/integrator.tcl`.

## Circuit

| Part | Devices | Current at tt |
|---|---|---|
| Input pair | M1 and M2, nfet_01v8, 4 fingers of 2 um by 1 um each, drawn by `nmos_pair` | 3.92 uA each |
| Top mirror | `pmos_mirror`, units of two stacks of 2 um wide pfets, source L 1 um, cascode L 0.3 um. Branches A and B (10 units each, to outn and outp), R (1 unit, the diode fed by the bias's ntop branch), T (2 units, feeding the tail) | 9.8 uA a side, 0.98 uA in R, 1.96 uA in T |
| Tail | `nmos_mirror`, units of 2 um wide nfets, L 2 um and cascode 0.5 um. D (2 units, diode) and T (8 units) | 7.84 uA |
| Sinks | `nmos_mirror` of the same units, A and B (6 units each), gated by the CMFB | 5.88 uA a side |
| Cascode gates | a diode of two cascode fingers over a res_xhigh_po for each kind, fed by the bias's ncas and pcas branches (0.98 uA each) | |
| CMFB | per side one MIM unit that senses the output and one that is refreshed, four transmission gates a phase from `switch_tg -count 4` | |

Every current comes from the bias's ntop, ncas and pcas branches, so it follows the constant-gm reference. The tail takes its current from the top mirror's T branch, so each top source carries 1.25 times the whole tail current however the bias branches are mismatched (design review R14). The tail's diode also gives the refresh voltage of the CMFB, because its units carry the sinks' unit current.

Each source device's drain-source voltage is the drop of the bias current over a resistor of the bias's own material, about 0.2 V for the pfets and 0.25 V for the nfets at tt. The bias current follows T over R (Bias figures, Hand comparisons), so the drop follows T as the saturation voltage of a device in weak inversion does, and it does not move with the resistor corner.

## Gain-drop budget

The gain drop was budgeted before the layout, from R(V) sweeps of candidate output stacks. `make ota-stacks` runs `benches/study/ota_stacks.py`, which builds the OTA from kit devices with ideal bias currents and an ideal CMFB. The currents follow the bias's reference at each condition with the resistor's temperature coefficients kept (1.0, 1.49 and 1.98 times tt, from Bias figures), and the cascode-gate resistors are the copy of res_xhigh_po that keeps them. For each candidate and condition it prints

- `gain_min_db` and `drop_pct` from a DC servo that holds the differential output at the levels of `ota_dc` (the edge and centre pairs 10 mV apart),
- each side's top-stack and bottom-stack resistances (`up_*`, `down_*`) at vocm and 0.25 V either side, swept with the other side and the tail held, and
- `stack_drop_pct`, the drop that one side's resistance (the two stacks in parallel) predicts for the differential gain.

The candidates are changes to the sizes in `sizing/integrator.tcl`.

| Candidate | Change | tt (1.8 V, 27 C) | ss (1.62 V, 125 C, res high) | ff_hot (1.62 V, 125 C, res low) |
|---|---|---|---|---|
| long | cascodes 2 um, pfet source drop 0.25 V | 80.0 dB, 11.1 % | 68.2 dB, 68.9 % | 64.1 dB, 78.2 % |
| medium | cascodes 1 um, pfet source drop 0.25 V | 76.8 dB, 12.1 % | 70.3 dB, 44.3 % | 68.3 dB, 50.7 % |
| short (chosen) | pfet cascode 0.3 um, nfet cascode 0.5 um | 66.2 dB, 4.2 % | 64.9 dB, 11.3 % | 63.5 dB, 11.4 % |
| short_vocm | short, vocm 0.85 V | 66.2 dB, 3.6 % | 64.7 dB, 11.8 % | 63.3 dB, 12.0 % |
| wide_sinks | short, nfet units 4 um wide, nfet source drop 0.2 V | 65.7 dB, 3.6 % | 64.9 dB, 8.6 % | 63.4 dB, 8.4 % |
| small_tail | short with the first currents (ntop 3 copies, A and B 6 units, tail 4, sinks 4, pfets 4 um wide) | 63.0 dB, 4.1 % | 62.3 dB, 10.4 % | 60.9 dB, 10.6 % |

Each figure is the least gain and the drop from `make ota-stacks` on commit 18f384e ("OTA study: the first currents as a candidate; the halved-cascode fault on the gain row"), whose sizes are the design. For every short candidate, the drop predicted from one side's R(V) agrees with the servo's within 1.1 points. For long and medium at ss and ff_hot the prediction reads up to 12 points below the servo's, which was not analysed further.

Long cascodes give gain to spare but the largest drop. At ss the long pfet cascode's resistance falls from 261 MOhm at vocm to 24 MOhm 0.25 V above it, because its drain-source voltage shrinks to about 0.25 V there, and the nfet stack's falls from 162 MOhm to 68 MOhm 0.25 V below. The short pfet cascode sets a lower resistance at the top (29 MOhm at ss) that changes almost linearly with the output, so it dominates each side and the two sides' changes nearly cancel in the differential gain. What remains is the bottom stack's bow near its saturation edge (58 MOhm, 111 MOhm and 138 MOhm at ss).

`short` is the design. `wide_sinks` takes 3 points off the drop at ss and ff_hot, but doubles the area of the tail and the sinks, and the ota_gain_drop row stays unmet with either. `small_tail` was the first design, whose tail of 5.9 uA slewed too slowly for the step rows on the extracted layout (see Step).

The 2 % of the ota_gain_drop row is out of reach at ss and at the hot crossing for this topology at 1.62 V. Each side's resistance would have to stay within about 4 % of a straight line over 0.25 V either side of vocm, while the 0.57 V left between the upper edge and vdd (and the 0.55 V below the lower edge) keeps every cascode within about 0.15 V of its saturation edge at one end. Gain-boosted cascodes raise each stack's resistance but not its relative bow, so they help only together with a linear element that then sets the gain. For 60 dB with the input pair's 59 uS that element is about 17 MOhm a side, some 8,000 squares of res_xhigh_po a side, about 5,000 um2 for the two, three times the OTA's area plan.

## How the benches work

`ota_dc` steps the differential output through 17 levels: -0.5 V to +0.5 V in 0.1 V steps and the pairs 10 mV either side of -0.5 V, 0 V and +0.5 V. An ideal servo in the bench samples the output error in the last 5 ns of phase 2 and moves the input plates of Cs by that error at the start of the next phase 1. Each level is held for 2 periods after 6 periods of warm-up on the first. The output and the summing nodes are sampled at phi2's falling edge in the last period of each level, and the gain between two levels is the output change over the summing-node change.

Every switch is open at t = 0, so the deck sets `.ic` on the outputs, the summing nodes, the CMFB gate (`xota.cmfb`) and the refresh capacitors (`xota.crpt`, `xota.crpb`, `xota.crnt`, `xota.crnb`). Its control block first reads the tail diode `xota.dt` at t = 0 and runs one period from there. It then restarts with the CMFB gate where that period left it and the outputs' common mode at vocm plus the gate's offset from the tail diode, which is where the refresh capacitors hold it. The OTA's schematic and layout must keep these net names for the benches to run.

| Figure | Meaning |
|---|---|
| `gain_min_db` | least gain over the 16 adjacent pairs and the three 20 mV pairs |
| `gain_centre_db` | gain of the pair at -10 mV and +10 mV |
| `gain_drop_pct` | 1 less the worse edge pair's gain over the centre pair's, in % |
| `cm_error_mv` | worst output common mode against vocm at the 17 samples |
| `supply_ua` | mean current into the OTA's vdd pin over the 32 periods after the warm-up |

`ota_step` makes the block's two designated steps. At the rise of phi2 the input plates step so that the output moves from -0.5 V to +0.4 V, and phi2 stays high for ten phase lengths. After two normal periods, in which the output moves to +0.5 V, a second held phase steps it to -0.4 V. Each figure is the worse of the two steps.

| Figure | Meaning |
|---|---|
| `error_pct` | output 146 ns after the step against the end of the held phase, over the step |
| `overshoot_pct` | largest excursion past the final value in the held phase, over the step |
| `slew_ns` | the step over the mean slope between its first crossings of 10 % and 90 % |
| `cm_excursion_mv` | largest output common mode against vocm in the 146.25 ns after the step |
| `cm_final_mv` | output common mode against vocm 146 ns after the step |

## Gain and drop

These figures come from `signoff run signoff/integrator.toml` on 2026-12-22 on the commit that merged the redrawn OTA into the issue's branch ("Merge the OTA redrawn for its new sizes"), run on 8 cores. It ended SIGNOFF OPEN with DRC, LVS and extraction of `bias` and `ota` passing. signoff runs each row that has samples on its 40 samples at tt, on the extracted netlists. The corners and the crossings come from `make ota-crossings` on the same tree, one run a point, also on the extracted netlists.

| Point | gain_min_db | gain_centre_db | gain_drop_pct | cm_error_mv | supply_ua |
|---|---|---|---|---|---|
| tt | 66.14 | 66.54 | 4.49 | 6.0 | 24.1 |
| ss | 65.25 | 66.16 | 9.63 | 4.9 | 26.4 |
| ff | 66.28 | 66.55 | 3.00 | 7.8 | 24.6 |
| 40 samples at tt | 61.00 to 68.11 | 61.32 to 68.64 | 3.57 to 6.22 | 1.5 to 18.7 | 16.6 to 29.7 |

The ota_gain row (at least 55 dB) is met on every sample and at every corner, with 6 dB to spare at the worst sample. The ota_gain_drop row (at most 2 %) is missed everywhere, as the budget above predicted. The OTA draws 24.1 uA at tt against its 30 uA.

The supply spreads from 16.6 uA to 29.7 uA over the samples because every current of the OTA is a copy of the bias's reference, whose own spread is 9.5 % sigma over mean in the same run (Bias figures, Mismatch). A sample with less current has less drain-source voltage on its source devices, since that voltage is the bias current times a resistor, and so a little less gain.

## Step

From the same runs.

| Point | error_pct | overshoot_pct | slew_ns | cm_excursion_mv | cm_final_mv |
|---|---|---|---|---|---|
| tt | 0.051 | 0.000001 | 68.9 | 11.0 | 7.3 |
| ss | 0.082 | 0.000006 | 69.8 | 9.6 | 6.6 |
| ff | 0.013 | 0.000007 | 61.6 | 15.8 | 8.2 |
| 40 samples at tt | 0.0042 to 1.157, 15 above 0.1 | at most 0.0007 | 55.0 to 100.0 | 10.6 to 25.4 | 2.2 to 20.2, 16 above 10 |

The step rows are met at the three corners and missed on the samples. The step is slew-limited. The tail carries 7.84 uA at tt, so each output slews on 3.92 uA into about 0.45 pF (the load, Cf in series with Cs, the CMFB capacitors and the extracted wiring), and the slew takes 55 ns to 70 ns of the 146 ns. A sample whose bias current is 25 % low (sample 4 draws 18.3 uA) slews for 100 ns and is left 1.16 % from its final value. The first design (the `small_tail` candidate above) had a tail of 5.88 uA and read 0.34 % at tt on its extracted layout, which is why the tail was made larger. A tail larger still does not fit the OTA's 30 uA with each top source carrying at least 1.2 times the tail, and the whole mirror drawn from whole units. What would bring the samples in is a bias whose reference spreads less, which needs larger core devices in the bias.

The output common mode sits up to 20 mV from vocm on some samples, in `ota_dc` (cm_error_mv) as in `ota_step`, so it is a static offset and not a slow recovery from the step. The SC CMFB settles where the refresh capacitors carry the same voltage in both phases, so the output common mode is off vocm by exactly the difference between the gate voltage that the sinks need and the tail diode's voltage that the refresh capacitors sample. The sinks' needed current is the top mirror's output less half the tail, so mismatch of the top mirror against its one-unit reference, and of the tail against its feed, shows directly in the common mode. The 10 mV row was met at the corners. The cmfb node's coupling to the two outputs was made equal in the layout (2.423 fF and 2.427 fF, OTA layout), so that a differential step puts no net charge on it.

## Hand comparison

`make hand-ota` runs `benches/hand/ota_gain.sp` at tt on the schematic netlists, with the sink gate held where the output common mode sits at 0.8 V, and then `ota_dc` on the kit's combined model library. The hand gain is gm of M1 times the pfet stack ((gm + gmb) ro of MCA times ro of MPA parallel ro of M1) parallel the nfet stack ((gm + gmb) ro of MNCA times ro of MNSA).

| gm of M1 | Top stack | Bottom stack | Rout | gm Rout | `ota_dc` at 0 V |
|---|---|---|---|---|---|
| 76.3 uS | 34.8 MOhm | 133.9 MOhm | 27.6 MOhm | 66.47 dB | 66.55 dB |

The two agree within 0.1 dB (run of `make hand-ota` on the same tree).

## Halved cascodes

The fault `ota_cascode_half_length` (`tests/faults/ota_cascode_half_length.patch`) halves the pfet cascodes to 0.15 um and the nfet cascodes to 0.25 um. In the same `signoff run` the faulted OTA read 48.77 dB to 54.07 dB on the 40 samples, against 61.00 dB to 68.11 dB clean, so ota_gain catches it on every sample. The layout with halved cascodes passes DRC and LVS (OTA layout). Because the design uses short cascodes to keep the drop down, halving them costs 12 dB to 14 dB here, not the 3 dB to 6 dB that design review R7 found for long ones.

## Crossings

`make ota-crossings` on the same tree, with the kit's resistor model.

| Point | gain_min_db | gain_drop_pct | error_pct | slew_ns | cm_final_mv | supply_ua |
|---|---|---|---|---|---|---|
| tt_cold (tt, 1.8 V, -40 C) | 65.41 | 3.74 | 0.245 | 86.4 | 7.6 | 19.2 |
| tt_hot (tt, 1.8 V, 125 C) | 65.82 | 8.99 | 0.012 | 55.7 | 7.0 | 31.9 |
| ss_cold (ss, 1.62 V, -40 C, res high) | not printed | -206 | 3.508 | 108.1 | 34.8 | 15.2 |
| ff_hot (ff, 1.62 V, 125 C, res low) | 64.03 | 9.82 | 0.003 | 48.2 | 6.6 | 36.5 |
| ss_low (ss, 1.62 V, 125 C, res low) | 64.65 | 11.52 | 0.004 | 49.4 | 6.5 | 37.0 |
| ff_high (ff, 1.98 V, -40 C, res high) | 66.36 | 3.06 | 0.504 | 94.4 | 8.4 | 17.7 |

At ss_cold `ota_dc` printed no least gain, because one pair's gain came out negative, and the common mode sat 19 mV off vocm. The CMFB's transmission gates pass levels near 0.8 V, where at ss, -40 C and 1.62 V neither of their devices is much above its threshold (design review R3), so the refresh does not finish within a phase. This case is listed in `signoff/pending` as `part:ota:ss_cold`. The cold points also slew for longer, because the constant-gm current is 0.55 to 0.8 times its tt value there, and miss the step row. The hot, low-resistance crossings draw 36.5 uA and 37.0 uA, 1.5 times the tt current. These runs keep the kit's resistor model, which drops its temperature coefficients, so the cold currents would be lower still with them kept; `ota_dc` and `ota_step` have not been run with the corrected resistor (`part:ota:resistor_tc`).

## Convergence of the bench

The runs of this table used the old `bias` cell and, for the final currents, ideal sources. The gain figures moved by 0.005 dB or less in each.

| Change | Drop at the final currents, tt | Drop with the old bias, tt |
|---|---|---|
| the deck as committed (2 periods a level, 5 ns largest step) | 4.108 % | 3.297 % |
| 2 ns largest step | 4.105 % | 3.314 % |
| 4 periods a level, 2 ns largest step | 4.099 % | 3.250 % |
| 10 ns largest step | | 4.44 % |

Two periods a level leave 0.01 points of the drop at the final currents, where the OTA settles fast, and 0.065 points at the old bias's lower current. The largest step of 5 ns is set by the `.tran` line and must not be raised, since 10 ns reads the drop 1.1 points high.

The warm-up was sized on the common mode, which converges by half each period. With the restart described above and the old bias, 6 and 14 periods of warm-up differ by 0.02 points of the drop on samples 18 and 24 (11.02 % and 7.74 % against 11.03 % and 7.72 %) and by 0.004 dB of gain. With the reworked bias, 4 and 12 periods both read 3.86 % on sample 24. When the CMFB gate started at the tail diode's voltage instead, 6 periods read the drop of sample 24 0.4 points low, because the mismatch turns a drift of the common mode into a differential input. On the extracted netlist of the trial merge, where clock coupling moves the common mode further from where the restart puts it, 6 and 12 periods read the drop of sample 24 as 5.54 % and 5.56 %.
