# Measured run times

These wall times start the budgets of the plan's Build and CI section (design review R10). Each row names the command that made it. The machine has an Intel Xeon processor at 2.00 GHz with 8 cores. The 2-core rows were pinned with `taskset -c 0,1`, so `nproc` reported 2.

## CI and sign-off

Measured on 2026-12-21 on a clean clone of main at commit "Share the layer probe in the generator tests".

| Run | Command | Cores | Wall time |
|---|---|---|---|
| Whole CI | `taskset -c 0,1 ./.ci/run` | 2 | 37 s |
| Whole CI | `./.ci/run` (first commit) | 8 | 36 s |
| Library sign-off, inside that CI run | `signoff run signoff/library.toml` | 2 | 14 s |
| Integrator sign-off, inside that CI run | `signoff run signoff/integrator.toml` | 2 | 2 s |

The library run covers drc, lvs and pex of the four `mos` sample cells, the `mos_dc` bench at three corners and the `guard_ring_deleted` fault.

Measured on 2026-12-21 on a clean clone of main at commit "switch_tg and switch_boot: transmission-gate and bootstrapped switches", with `taskset -c 0,1 ./.ci/run`:

| Run | Cores | Wall time |
|---|---|---|
| Whole CI | 2 | 309 s |
| Library sign-off, inside that CI run | 2 | 251 s, of which spec 238 s and faults 13 s |
| Integrator sign-off, inside that CI run | 2 | 1 s |

The library run now covers fourteen sample cells and the benches `mos_dc`, `mim_ratio` (40 mismatch samples), `pair_dc`, `mirror_dc`, `switch_ron` and `switch_track`, with the `guard_ring_deleted` and `cf_short_unit` faults. Its 251 s is within the 5 minutes that the plan's Build and CI section gives the library sign-off, with about 50 s to spare; the next bench added to the library run has to fit in that or the budget has to be met another way. The integrator run only finds its benches and layouts missing, so its time says nothing yet about the block's budget.

Measured on 2026-12-22 on a clean clone of the OTA's branch at commit "OTA: figures, crossings, hand and fault records, pending rows and review rows", with `taskset -c 0,1 ./.ci/run` on the 8-core AMD EPYC host:

| Run | Cores | Wall time |
|---|---|---|
| Whole CI | 2 | 3,259 s (54 min) |
| Library sign-off, inside that CI run | 2 | 145 s, of which spec 133 s and faults 12 s |
| Integrator sign-off, inside that CI run | 2 | 2,959 s, of which spec 1,672 s and faults 1,286 s |
| Bias with the resistor's temperature coefficients, inside that CI run | 2 | 22 s |
| Device stress, inside that CI run | 2 | 87 s for the three cases |

The integrator's spec runs `bias_dc`, `ota_dc` and `ota_step` on 40 samples each on the extracted netlists, and its fault runs `ota_dc` on 40 more. The whole CI is now within 6 minutes of the plan's 60 minutes on 2 cores, before `integrator_tran`, the comparator and the estimator have any bench, so the plan's budget (design review R10) does not hold. The OTA's benches are the reason: one `ota_dc` run on the extracted netlists takes 54 s where the plan expected about 10 s (see The OTA benches).

## One ngspice transient

`make time-ngspice` runs `benches/timing/inverter_tran.sp` (four inverters of nfet_01v8 and pfet_01v8, a 50 fF load, 10 periods at 3.2 MHz with a 0.05 ns step) with one thread on `libs.tech/combined/sky130.lib.spice` at tt. It printed `delay_ns = 0.259109`.

| Run | Cores | Wall time |
|---|---|---|
| `taskset -c 0,1 make time-ngspice`, first | 2 | 13.8 s |
| `taskset -c 0,1 make time-ngspice`, second | 2 | 11.2 s |
| the same deck with `op` in place of `tran`, twice | 2 | 9.7 s and 9.6 s |

About 9.6 s of each run goes to reading the model library, so a bench that starts ngspice once per corner and sample pays that time on every run. The transient itself took about 2 s to 4 s.

## The OTA benches

Measured on 2026-12-22 on an 8-core AMD EPYC machine shared with other work, at tt unless a row says otherwise. The schematic rows were run while the benches were written, on the OTA's first sizes. The extracted rows were run on the redrawn OTA ("Merge the OTA redrawn for its new sizes"), whose extraction lists every finger and dummy as its own device: 277 subcircuit instances in the OTA and 52 in the bias.

| Run | Command | Cores | Wall time |
|---|---|---|---|
| `ota_dc`, one run alone, schematic | `taskset -c 4 ngspice -b run.sp` in a run folder written as signoff writes it, three times | 1 | 10.4 s, 10.4 s and 11.3 s |
| `ota_dc`, 40 mismatch samples, schematic | `taskset -c 4,5 signoff sim signoff/integrator.toml ota_dc --schematic --corner tt` | 2 | 239 s |
| `ota_step`, one run alone, schematic | `taskset -c 4 ngspice -b run.sp`, twice | 1 | 3.3 s and 4.0 s |
| `ota_dc`, one run alone, extracted | `taskset -c 7 ngspice -b run.sp` in signoff's run folder at tt | 1 | 54.0 s |
| `ota_step`, one run alone, extracted | the same | 1 | 17.9 s |
| spec of `signoff run signoff/integrator.toml` (bias_dc, ota_dc and ota_step on 40 samples each) | `taskset -c 0-7 signoff run signoff/integrator.toml` | 8 | 381 s |
| faults of the same run (`ota_cascode_half_length` on ota_gain, 40 samples) | the same | 8 | 307 s |

One `ota_dc` run is 40 clock periods (6 of warm-up and 2 at each of the 16 later levels) with reltol 1e-6 and vntol 1e-9, and about 90 % of its time goes to the transient. On the extracted netlists the 40 samples of `ota_dc` take about 40 x 54 s / 2 = 18 minutes on 2 cores, `ota_step` about 6 minutes more, and the fault's 40 samples of `ota_dc` another 18 minutes. That is far beyond the plan's 4 minutes for `ota_dc` and 14 minutes for all the faults (design review R10), and the CI run on 2 cores is timed below.

signoff includes the kit's model files one by one, and ngspice reads them in about 0.5 s (an `op` of the `ota_dc` deck took 0.55 s and 0.60 s). The 9.6 s of model reading in One ngspice transient comes from the combined library `sky130.lib.spice`, which only the project's own `make` targets load.

## The comparator and estimator benches

Measured on 2026-12-22 on the 8-core AMD EPYC host shared with other work, at tt, on the integration branch of issue 13 at commit "estimator_dc: previous levels on either side, with the comparators' previous decisions to match".

| Run | Command | Cores | Wall time |
|---|---|---|---|
| `estimator_dc`, one run alone, extracted | `taskset -c 1 ngspice -b run.sp` in a copy of signoff's run folder at tt | 1 | 66.4 s |

One `estimator_dc` run is 48 transients of a phase 2 and a phase 1 each (six halvings of each of eight searches), with the bias, the estimator and two comparators extracted. About 6 s of it goes to reading the models, and each transient takes about 1.2 s, most of it in loading the devices. In `signoff run signoff/integrator.toml` the bench runs at tt, ss and ff and on 40 samples, about 43 x 66 s / 2 = 24 minutes on 2 cores. The comparator bench, at about 22 s a run since it measures the previous decision's effect, adds about 8 minutes (Comparator figures, Run time).
