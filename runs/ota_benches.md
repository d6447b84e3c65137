# OTA bench figures

The OTA's two benches are `benches/ota_dc.sp`, which gives the block's rows `ota_gain` and `ota_gain_drop`, and `benches/ota_step.sp`, which gives the OTA's own rows in `signoff/ota.rows.toml`. Both hold the OTA in the integrator's phase-2 connection with bench capacitors (Cs = Cf = 300 fF and a 140 fF load a side), feed it from the `bias` cell and clock its CMFB at 3.2 MHz with the plan's phases.

The figures below come from runs on 2026-12-22 with the benches of the commit "ota_dc and ota_step: the OTA's clocked gain and step benches". The `ota` and the reworked `bias` cells were not on that branch yet. Their schematic netlists were written by xschem from the commits "ota: the folded-cascode OTA with its switched-capacitor CMFB, schematic and layout" and "bias: the branches that the OTA takes, read from bias_branches, in 701 um2", and copied to `build/netlist/` for the runs. That bias sinks 1.47 uA from ntop and 0.98 uA from ncas and sources 0.98 uA into pcas at tt.

## How the benches work

`ota_dc` steps the differential output through 17 levels: -0.5 V to +0.5 V in 0.1 V steps and the pairs 10 mV either side of -0.5 V, 0 V and +0.5 V. An ideal servo in the bench samples the output error in the last 5 ns of phase 2 and moves the input plates of Cs by that error at the start of the next phase 1. Each level is held for 2 periods after 6 periods of warm-up on the first. The output and the summing nodes are sampled at phi2's falling edge in the last period of each level, and the gain between two levels is the output change over the summing-node change.

Every switch is open at t = 0, so the deck sets `.ic` on the outputs, the summing nodes, the CMFB gate (`xota.cmfb`) and the refresh capacitors (`xota.crpt`, `xota.crpb`, `xota.crnt`, `xota.crnb`). Its control block first reads the tail diode `xota.dt` at t = 0 and runs one period from there. It then restarts with the CMFB gate where that period left it and the outputs' common mode at vocm plus the gate's offset from the tail diode, which is where the refresh capacitors hold it. The OTA's schematic and layout must keep these net names, labelled in the layout, for the benches to run.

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

## Figures

`signoff sim signoff/integrator.toml BENCH --schematic --corner C --samples 0` at each corner, and without `--samples 0` for the 40 samples at tt.

| Point | gain_min_db | gain_centre_db | gain_drop_pct | cm_error_mv | supply_ua |
|---|---|---|---|---|---|
| tt | 62.98 | 63.35 | 4.09 | 1.27 | 23.4 |
| ss | 62.71 | 63.55 | 8.95 | 0.30 | 25.7 |
| ff | 62.89 | 63.13 | 2.73 | 1.72 | 24.0 |
| 40 samples at tt | 40.3 to 67.0, 5 below 55 | 40.6 to 68.0 | 3.0 to 10.4 | 1.1 to 15.8 | 9.2 to 40.8 |

| Point | error_pct | overshoot_pct | slew_ns | cm_excursion_mv | cm_final_mv |
|---|---|---|---|---|---|
| tt | 0.041 | 0 | 64.0 | 13.7 | 1.09 |
| ss | 0.065 | 0 | 65.0 | 7.6 | 0.16 |
| ff | 0.009 | 0 | 59.1 | 21.9 | 1.53 |
| 40 samples at tt | 4e-6 to 58.6, 21 above 0.1 | 0 to 1.3e-4 | 35.9 to 215 | 8.4 to 25.2 | 0.49 to 15.4, 3 above 10 |

At the corners the OTA meets the gain row, the step error and the common mode, and misses the 2 % drop row at every corner. Over the 40 samples it misses the gain row in 5 samples, the drop row in all of them, the step error in 21 and the common mode in 3.

## On the extracted netlists

A trial merge of this branch with the two cells' branches (outside the repository, with the README's two conflicting lines joined by hand) built the layouts and ran `signoff sim signoff/integrator.toml BENCH --corner C --samples 0`, which simulates Magic's extraction with capacitance. The samples were not run on it.

| Point | gain_min_db | gain_centre_db | gain_drop_pct | cm_error_mv | supply_ua |
|---|---|---|---|---|---|
| tt | 62.92 | 63.32 | 4.33 | 12.2 | 23.9 |
| ss | 62.54 | 63.31 | 8.19 | 9.4 | 26.2 |
| ff | 62.88 | 63.13 | 2.73 | 15.1 | 24.4 |

| Point | error_pct | overshoot_pct | slew_ns | cm_excursion_mv | cm_final_mv |
|---|---|---|---|---|---|
| tt | 0.333 | 0 | 82.8 | 74.6 | 14.3 |
| ss | 0.421 | 0 | 82.9 | 57.4 | 11.1 |
| ff | 0.116 | 0 | 77.3 | 99.1 | 17.2 |

The extracted OTA misses the step error and the common-mode row at every corner, where the schematic meets them. Its common mode depends on the clock phase. At ff the output common mode sits about 85 mV above vocm in phase 1 and 14 mV to 17 mV above it at the end of phase 2, while the CMFB gate moves by only 0.2 mV between the phases, so the common-mode loop's gain turns a small coupling of the clocks into the gate into a large shift at the outputs.

## What the runs show about the OTA

The gain, the drop and the settling all follow the bias currents, and the mismatch spreads those widely. The headroom of the top sources is the drop across RP (the ncas current times RP) plus the difference of two pfet gate voltages, and that of the sinks is the drop across RN in the same way. Both come from bias branches other than ntop, so a sample whose branches differ loses one of them.

| Sample at tt | supply_ua | ncas | pcas | vdd less the folding node | sink drain | gain_min_db | gain_drop_pct |
|---|---|---|---|---|---|---|---|
| nominal | 23.4 | 0.706 V | 0.889 V | 199 mV | 229 mV | 63.0 | 4.1 |
| 5 | 19.7 | 0.862 V | 0.783 V | 84 mV | 144 mV | 40.3 | 3.0 |
| 15 | 9.2 | 0.911 V | 0.689 V | 72 mV | 97 mV | 41.3 | 7.2 |
| 16 | 32.4 | 0.551 V | 1.050 V | 311 mV | 356 mV | 67.0 | 10.4 |

The voltages are taken at 0 V output in `ota_dc` runs of the same samples outside signoff, which read the same figures. In sample 15 the reference stack MPR and MCR also sits 62 mV below vdd, so the top mirror no longer copies its current and the supply falls to 9.2 uA.

The same dependence shows without mismatch. With the `bias` instance replaced by ideal sources at the final currents, all three scaled together, `ota_dc` at tt reads 53.4 dB, 59.9 dB, 63.4 dB and 65.5 dB at the centre and a drop of 3.6 %, 3.5 %, 4.1 % and 5.5 % for 0.6, 0.8, 1.0 and 1.2 times the currents. vdd less the folding node is 119 mV, 159 mV, 198 mV and 238 mV at those scales (operating point of the hand deck). The reference current of the bias is 1.49 times its tt value at ss and 0.845 times at ff with the copy of the resistor that keeps its temperature coefficients (Bias figures, Currents at the block's corners). At those currents `ota_dc` reads a 28.3 % drop at ss and 59.9 dB at ff, and `ota_step` an error of 0.114 % at ff. These ideal-source runs used a provisional netlist with the same devices as the schematic.

The OTA's sizes were not changed. The runs did not break the drop down by device.

## Hand comparison

`make hand-ota` runs `benches/hand/ota_gain.sp` at tt on the schematic netlists and then `ota_dc` on the combined model library. The hand gain is gm of M1 times the pfet stack ((gm + gmb) ro of MCA times ro of MPA parallel ro of M1) parallel the nfet stack ((gm + gmb) ro of MNCA times ro of MNSA), with the sink gate held where the output common mode sits at 0.8 V.

| gm of M1 | Rout | gm Rout | `ota_dc` at 0 V |
|---|---|---|---|
| 59.7 uS | 24.4 MOhm | 63.25 dB | 63.35 dB |

The bench meets the plan's 1 dB agreement. With the old `bias` cell, whose branches gave the OTA a third of its top current, the two read 55.80 dB and 53.60 dB. The OTA then settles with a time constant of about 31 ns, and the charge that the refresh capacitors bring to the outputs at the start of phase 2 (proportional to the output) is not settled at the end of the phase. Sampled at the end of phase 1 instead, when the refresh capacitors are off the outputs, the same pair read 56.6 dB. The integrator sees the same residue at the end of phase 2, which is why the bench samples there.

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
