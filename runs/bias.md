# Bias figures

The block's constant-gm bias is the cell `bias`, drawn by `layout/cells/bias.tcl` with sizes from `sizing/integrator.tcl`. Its output branches and their copies come from the array `bias_branches` in the same file. These figures come from runs on 2026-12-22 on the commit that merged the redrawn OTA ("Merge the OTA redrawn for its new sizes"), where ntop has two copies:

- `signoff run signoff/integrator.toml` on 8 cores, which ended SIGNOFF OPEN with only the rows listed in `signoff/pending` open. Every bias row that gates was met, and DRC, LVS and extraction passed. The stretch row `bias_gm_r_spread`, which gates nothing, was missed (see Mismatch).
- `make bias-temperature` (`signoff/bias_temperature.toml`, 19 s on 2 cores) and `make bias-crossings` (`signoff/bias_crossings.toml`, 17 s on 2 cores), both SIGNOFF PASS.
- `make hand-bias` and `make resistor-temp`.

The 300-sample figures under Mismatch come from `signoff sim signoff/integrator.toml bias_dc --corner tt --samples 300` on 2026-12-21, on the layout with ntop of three copies ("bias: the branches that the OTA takes, read from bias_branches, in 701 um2") and on the one before it; they were not repeated for two copies.

The bench is `benches/bias_dc.sp` on the extracted netlist. The figures were read from `build/signoff/*/report.json` and from the run logs under `build/signoff/*/spec/bias_dc/`.

## Circuit

| Part | Devices | Size |
|---|---|---|
| Core nfets | MN1 (diode) and MN2 with the resistor in its source, K = 4 | 0.63 um by 2 um, 2 fingers and 8 fingers |
| Core pfets | MP4 (diode on PG) and MP3, 1 to 1 | 0.42 um by 2 um, 2 fingers each |
| Resistor | R1, res_xhigh_po, 2 segments of 0.35 um by 8 um in series | 117.8 kOhm at tt |
| Sourced branches | pcas (2 copies), pcmp1 and pcmp2 (1 copy each), copies of MP4 | copies times the reference |
| Sunk branches | ntop (2 copies), ncas (2 copies), ncmp1 and ncmp2 (1 copy each), copies of MN1 | copies times the reference |
| Start-up | MS1 pull-up on SU, gated by NG; MS2 pull-down on SU, a copy of MN1; MS3 injector from PG to vss, gated by SU | MS1 0.42 um by 15 um; MS3 one finger |

A branch of k copies is k times the core device's fingers and carries k times the reference current, about 0.49 uA at tt. The branches are the ones the OTA now designed takes. ntop feeds the OTA's top mirror, ncas and pcas its cascode-gate replicas, and the cmp branches the comparators. The OTA's tail and its CMFB bias take their currents from its own top mirror, so the bias no longer sources a tail (ptail) or the CMFB's currents (pcmfb and ncmfb). This leaves seven branches of ten copies where there were ten of one copy each. ntop first had three copies; it has two since the OTA's units were made smaller (OTA figures, Circuit).

With no current, NG is at 0 V, so MS1 pulls SU up and MS3 pulls PG down, which turns the pfets on. Once the reference runs, MS2 sinks more than the long MS1 can give, SU falls to 9.2 mV at tt and MS3 carries 66 fA (`make hand-bias`, on the schematic netlist). MS1 keeps drawing its small current, the `startup_na` figure below. Its source is the pin `vstart`, so the start-up can be supplied apart from the core; the bench ties it to vdd.

## Area

| Figure | Value | Plan |
|---|---|---|
| Area, signoff figure `bias.area_um2` | 701.3 um2 (30.82 um by 22.76 um) | about 600 um2 (architecture, Budgets, Area) |
| Wiring, `bias.wiring_fF` | 158.7 fF | |

The cell was 838.0 um2 with the ten branches. Three changes took the area down:

- The rows are packed from `bias_branches`, largest branch first, into rows of at most 10 nfet or 12 pfet fingers. The pfets, with the start-up pull-up, take two rows and the nfets three, where there were three and three.
- Nets that span rows are joined on met3 over the fingers, and every supply strap is tied to its ring, so the column of met1 spines right of the rows (2.4 um from the nfet ring to the straps' end) is gone.
- The resistor stands right of the nfet ring, under the nfet rows' straps, with pin A dropped by a via onto the RS strap and its ring joined to the nfet ring on met1. Its 13.6 um match the three nfet rows in their ring (13.2 um), and the pfet rows above are as much wider. Before, it took a column of its own beside every row.

The layout's bounding box was measured for other row lengths, from the GDS with KLayout's Python module:

| nfet fingers a row | pfet fingers a row | Area |
|---|---|---|
| 8 | 12 | 791.3 um2 |
| 10 | 8 or 10 | 783.6 um2 |
| 10 | 12 | 701.3 um2 |
| 12 | 12 | 803.1 um2 |
| 14 | 12 | 906.9 um2 |

Fewer than 12 pfet fingers a row need a third pfet row, and more than 10 nfet fingers put the resistor past the pfet rows.

The cell is still 17 % over the plan. The five rows take 442 um2 of it and their strap tracks about 227 um2 (the rows' boxes as `draw_rows` returns them): each row carries a met2 strap for its gate, its supply and each drain net, 0.42 um of height apiece with its spacing over the row's whole length, and 23 straps are needed. The start-up pull-up's 15 um finger fills its row only to 17.3 um of the 29.3 um that the pfet row needs. The resistor takes 58 um2, and the rings and the gaps between them the rest.

## Currents at the block's corners

Kit's resistor model, `signoff run signoff/integrator.toml` and `make bias-crossings`; with the copy of the resistor that keeps tc1 and tc2, `make bias-temperature`.

| Point | Process, vdd, temperature, resistor | Reference, kit model | Reference, tc copy | Supply, tc copy |
|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C, nominal | 0.487 uA | 0.490 uA | 6.11 uA |
| ss | ss, 1.62 V, 125 C, high | 0.539 uA | 0.730 uA | 8.89 uA |
| ff | ff, 1.98 V, -40 C, low | 0.491 uA | 0.414 uA | 5.36 uA |
| tt_cold | tt, 1.80 V, -40 C, nominal | 0.394 uA | 0.330 uA | 4.13 uA |
| tt_hot | tt, 1.80 V, 125 C, nominal | 0.638 uA | 0.848 uA | 10.51 uA |

The supply figure is every current the cell draws from vdd and from its users: the core, the start-up and the ten copies of the seven branches, 12 reference currents in all. It is 6.07 uA at tt on the kit's model against the row's 12 uA.

The sunk branches run 2.7 % to 8.5 % above their copies of the reference at tt, ss and ff (`signoff run signoff/integrator.toml`), up to 9.7 % at ff_high with the kit's model and 10.4 % with the tc copy. The sourced ones stay within 0.32 %. The sunk copies of MN1 see 1.05 V of drain against MN1's 0.63 V (NG at tt, `make hand-bias`), and at L = 2 um their channel-length modulation gives the excess, which is the same for every copy count. The rows hold every branch within 15 %.

## Crossings

These four points are the crossings of the architecture (Specification): ss at -40 C and 1.62 V, ff at 125 C and 1.62 V, and each process with the opposite resistor and capacitor corner.

| Crossing | Reference, kit model | Reference, tc copy | Against tt, tc copy | Supply, tc copy | Start-up current | Started, hard and ramp | Start time, hard |
|---|---|---|---|---|---|---|---|
| ss_cold: ss, 1.62 V, -40 C, high | 0.323 uA | 0.268 uA | 0.55 | 3.27 uA | 2.6 nA | yes, yes | 0.25 us |
| ff_hot: ff, 1.62 V, 125 C, low | 0.741 uA | 0.968 uA | 1.98 | 11.82 uA | 65 nA | yes, yes | 0.10 us |
| ss_low: ss, 1.62 V, 125 C, low | 0.761 uA | 0.998 uA | 2.04 | 12.10 uA | 25 nA | yes, yes | 0.15 us |
| ff_high: ff, 1.98 V, -40 C, high | 0.349 uA | 0.290 uA | 0.59 | 3.85 uA | 177 nA | yes, yes | 0.05 us |

The start-up current and start time are from the tc copy; the kit's model gives 2.2 nA to 170 nA and 0.05 us to 0.25 us. The bias started at every point, from the hard start and from the 10 us ramp, with both models. The supply row is judged at tt only, and at the two hot, low-resistance crossings the cell draws 11.8 uA and 12.1 uA.

The current rises about 2.0 times at the hot, low-resistance crossings, where the plan (design review R8) assumed 3.6 times for a reference in strong inversion. The reference runs near weak inversion, where the current follows T/R and not 1/(mu R^2) (see Hand comparisons). The block's bias-scaled current, budgeted at 60 uA at tt, would then reach about 122 uA there. At the cold, high-resistance crossings the current is 0.55 times its tt value, where the plan's slewing estimate (architecture, Budgets, Settling) took 0.37 times.

The start time is from vdd stepping in 1 ns to the sourced branch pcmp1 (one copy) last crossing 90 % of the reference. The transient runs with Gear's method: with the trapezoidal rule, a one-copy sourced branch at ss_cold alternated from step to step between 0.289 uA and 0.357 uA about its 0.323 uA operating point, and crossed 90 % at every step.

## Mismatch

40 samples at tt, from `signoff run signoff/integrator.toml`:

| Figure | Spread | Row |
|---|---|---|
| Reference | 0.393 uA to 0.579 uA, sigma over mean 9.4 % | `bias_reference_spread` at most 15 % (stretch) |
| gm R | 0.796 to 1.302, sigma 0.114 | `bias_gm_r_spread` at most 0.1 (stretch), missed |
| Sourced branches against their copies of the reference | sigma 4.6 % to 5.0 % | |
| Sunk branches against their copies of the reference | sigma 5.7 % to 8.6 % | |
| Start time, hard start | 0.08 us to 0.44 us | |

The spread of gm R was 0.097 over the 40 samples of the layout with ten branches, 0.103 with ntop of three copies and 0.114 now. The circuit that sets it (the core, pcmp2 and the replica) did not change, but the extracted netlist lists its devices in another order, so each sample draws other mismatch values for them. Over 300 samples (`signoff sim ... --samples 300`) gm R spreads by 0.112 on this layout and by 0.111 on the layout with ten branches, and the reference by 11.4 % and 11.0 %. The stretch row was met by the small sample before and is missed by both layouts with more samples.

The spread of the reference was not broken down by device. The core's devices are small (MP3 and MP4 1.68 um2 each, MN1 2.52 um2, MN2 10.1 um2, the resistor 5.6 um2), and larger ones would narrow both spreads at the cost of area. The spread of a branch is its mirror error against the reference, and with it the reference's own pfet or nfet, so a branch of more copies spreads less only as far as its own devices are concerned. A user that needs a tighter current mirrors more copies or scales the devices.

## Hand comparisons

Reference current at tt, `make hand-bias` on the schematic netlist: beta = mu_n Cox W/L of MN1 read from its operating point as gm^2 / (2 Id) is 76.5 uA/V2, and R read from the bias's own resistor as `resistor_dc` reads its samples is 117.80 kOhm (117.80 kOhm in the circuit). The formula 2 / (beta R^2) (1 - 1/sqrt K)^2 gives 0.4709 uA, and the simulation 0.4865 uA, 1.033 times the formula, within the 25 % that the issue asks for.

Temperature, from the tc copy's figures above and `make resistor-temp`: the resistor's copy reads 0.7839 times its 27 C value at 125 C and 1.1774 times at -40 C (res_100k; the body's tc1 and tc2 are the same for every width).

| Point | Simulated, against tt | Weak inversion, (T / 300.15 K) (R27 / R) | Strong inversion, (T / 300.15 K)^1.5 (R27 / R)^2 |
|---|---|---|---|
| 125 C | 1.732 | 1.692 (sim 2.3 % above) | 2.486 |
| -40 C | 0.674 | 0.660 (sim 2.2 % above) | 0.494 |

The simulation follows the weak-inversion law within 2.3 %, and the direction and size rule out a swapped sense or a factor of two. MN1 sits 71 mV above its threshold at tt (`make hand-bias`), so it is in moderate inversion, and the beta read at the operating point absorbs that in the tt comparison.

## Resistor model

ngspice drops tc1 and tc2 of the kit's res_xhigh_po (design review N3), so signoff's temperature figures of the bias hold only the mobility's drift. The difference at ss is 0.539 uA against 0.730 uA, and at ff 0.491 uA against 0.414 uA. The bias meets all its rows with both models, and the gap stands as `part:bias:resistor_tc` in `signoff/pending`.
