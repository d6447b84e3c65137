# Bias figures

The block's constant-gm bias is the cell `bias`, drawn by `layout/cells/bias.tcl` with sizes from `sizing/integrator.tcl`. These figures come from runs on 2026-12-21 on the working tree of the commit that added the cell ("bias: a constant-gm reference with res_xhigh_po, its start-up and ten output branches"):

- `signoff run signoff/integrator.toml`, which ended SIGNOFF OPEN with only the rows listed in `signoff/pending` open. Every bias row was met, and DRC, LVS and extraction passed.
- `make bias-temperature` (`signoff/bias_temperature.toml`, 18 s on 2 cores) and `make bias-crossings` (`signoff/bias_crossings.toml`, 17 s on 2 cores), both SIGNOFF PASS.
- `make hand-bias` and `make resistor-temp`.

The bench is `benches/bias_dc.sp` on the extracted netlist. The figures were read from `build/signoff/*/report.json` and from the run logs under `build/signoff/*/spec/bias_dc/`.

## Circuit

| Part | Devices | Size |
|---|---|---|
| Core nfets | MN1 (diode) and MN2 with the resistor in its source, K = 4 | 0.63 um by 2 um, 2 fingers and 8 fingers |
| Core pfets | MP4 (diode on PG) and MP3, 1 to 1 | 0.42 um by 2 um, 2 fingers each |
| Resistor | R1, res_xhigh_po, 2 segments of 0.35 um by 8 um in series | 117.8 kOhm at tt |
| Sourced branches | ptail, pcas, pcmp1, pcmp2, pcmfb, each a copy of MP4 | 1 times the reference |
| Sunk branches | ntail, ncas, ncmp1, ncmp2, ncmfb, each a copy of MN1 | 1 times the reference |
| Start-up | MS1 pull-up on SU, gated by NG; MS2 pull-down on SU, a copy of MN1; MS3 injector from PG to vss, gated by SU | MS1 0.42 um by 15 um; MS3 one finger |

With no current, NG is at 0 V, so MS1 pulls SU up and MS3 pulls PG down, which turns the pfets on. Once the reference runs, MS2 sinks more than the long MS1 can give, SU falls to 9 mV at tt and MS3 carries 66 fA (operating point of the schematic netlist at tt). MS1 keeps drawing its small current, the `startup_na` figure below. Its source is the pin `vstart`, so the start-up can be supplied apart from the core; the bench ties it to vdd.

Each user mirrors its branch locally, so each branch carries one reference current, about 0.49 uA at tt, and the user scales it.

## Area

| Figure | Value | Plan |
|---|---|---|
| Area, signoff figure `bias.area_um2` | 838.0 um2 (31.62 um by 26.51 um) | about 600 um2 (architecture, Budgets, Area) |
| Wiring, `bias.wiring_fF` | 165.9 fF | |

The cell is 40 % over the plan. The fingers are drawn one to a column at L = 2 um, so the five long rows are about 25 um each, and the met2 straps of every net run past the rings to the met1 spines on the right. The rows are not folded yet, and that is the first place to win area back.

## Currents at the block's corners

Kit's resistor model, `signoff run signoff/integrator.toml` and `make bias-crossings`; with the copy of the resistor that keeps tc1 and tc2, `make bias-temperature`.

| Point | Process, vdd, temperature, resistor | Reference, kit model | Reference, tc copy | Supply, tc copy |
|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C, nominal | 0.487 uA | 0.490 uA | 6.08 uA |
| ss | ss, 1.62 V, 125 C, high | 0.539 uA | 0.730 uA | 8.87 uA |
| ff | ff, 1.98 V, -40 C, low | 0.491 uA | 0.414 uA | 5.33 uA |
| tt_cold | tt, 1.80 V, -40 C, nominal | 0.394 uA | 0.330 uA | 4.11 uA |
| tt_hot | tt, 1.80 V, 125 C, nominal | 0.638 uA | 0.848 uA | 10.48 uA |

The supply figure is every current the cell draws from vdd and from its users: the core, the start-up, five sourced and five sunk branches. It is 6.05 uA at tt on the kit's model against the row's 12 uA.

The sunk branches run 2.7 % to 9.7 % above the reference and the sourced ones within 0.3 %. The sunk copies of MN1 see 1.05 V of drain against MN1's 0.63 V, and at L = 2 um their channel-length modulation gives the excess, largest at ff. The rows hold every branch within 15 %.

## Crossings

These four points are the crossings of the architecture (Specification): ss at -40 C and 1.62 V, ff at 125 C and 1.62 V, and each process with the opposite resistor and capacitor corner.

| Crossing | Reference, kit model | Reference, tc copy | Against tt, tc copy | Supply, tc copy | Start-up current | Started, hard and ramp | Start time, hard |
|---|---|---|---|---|---|---|---|
| ss_cold: ss, 1.62 V, -40 C, high | 0.323 uA | 0.268 uA | 0.55 | 3.26 uA | 2.6 nA | yes, yes | 0.27 us |
| ff_hot: ff, 1.62 V, 125 C, low | 0.741 uA | 0.968 uA | 1.98 | 11.79 uA | 65 nA | yes, yes | 0.11 us |
| ss_low: ss, 1.62 V, 125 C, low | 0.761 uA | 0.998 uA | 2.04 | 12.08 uA | 25 nA | yes, yes | 0.17 us |
| ff_high: ff, 1.98 V, -40 C, high | 0.349 uA | 0.290 uA | 0.59 | 3.82 uA | 177 nA | yes, yes | 0.05 us |

The start-up current and start time are from the tc copy; the kit's model gives 2.2 nA to 170 nA and 0.05 us to 0.28 us. The bias started at every point, from the hard start and from the 10 us ramp, with both models.

The current rises about 2.0 times at the hot, low-resistance crossings, where the plan (design review R8) assumed 3.6 times for a reference in strong inversion. The reference runs near weak inversion, where the current follows T/R and not 1/(mu R^2) (see Hand comparisons). The block's bias-scaled current, budgeted at 60 uA at tt, would then reach about 122 uA there. At the cold, high-resistance crossings the current is 0.55 times its tt value, where the plan's slewing estimate (architecture, Budgets, Settling) took 0.37 times.

The start time is from vdd stepping in 1 ns to ptail last crossing 90 % of the reference. The transient runs with Gear's method: with the trapezoidal rule, ptail's current at ss_cold alternated from step to step between 0.289 uA and 0.357 uA about its 0.323 uA operating point, and crossed 90 % at every step.

## Mismatch

40 samples at tt, from `signoff run signoff/integrator.toml`:

| Figure | Spread | Row |
|---|---|---|
| Reference | 0.340 uA to 0.653 uA, sigma over mean 11.7 % | `bias_reference_spread` at most 15 % (stretch) |
| gm R | 0.842 to 1.290, sigma 0.097 | `bias_gm_r_spread` at most 0.1 (stretch) |
| Sourced branches against the reference | sigma 4.9 % to 5.7 % | |
| Sunk branches against the reference | sigma 8.4 % to 10.7 % | |
| Start time, hard start | 0.05 us to 0.50 us | |

The spread of the reference was not broken down by device. The core's devices are small (MP3 and MP4 1.68 um2 each, MN1 2.52 um2, MN2 10.1 um2, the resistor 5.6 um2), and larger ones would narrow it at the cost of area. The branch spreads are the single-copy mirror errors of 1.68 um2 pfets and 2.52 um2 nfets; a user that needs a tighter current mirrors more than one branch or scales the devices.

## Hand comparisons

Reference current at tt, `make hand-bias` on the schematic netlist: beta = mu_n Cox W/L of MN1 read from its operating point as gm^2 / (2 Id) is 76.5 uA/V2, and R read from the bias's own resistor as `resistor_dc` reads its samples is 117.80 kOhm (117.80 kOhm in the circuit). The formula 2 / (beta R^2) (1 - 1/sqrt K)^2 gives 0.4709 uA, and the simulation 0.4865 uA, 1.033 times the formula, within the 25 % that the issue asks for.

Temperature, from the tc copy's figures above and `make resistor-temp`: the resistor's copy reads 0.7839 times its 27 C value at 125 C and 1.1774 times at -40 C (res_100k; the body's tc1 and tc2 are the same for every width).

| Point | Simulated, against tt | Weak inversion, (T / 300.15 K) (R27 / R) | Strong inversion, (T / 300.15 K)^1.5 (R27 / R)^2 |
|---|---|---|---|
| 125 C | 1.732 | 1.692 (sim 2.3 % above) | 2.486 |
| -40 C | 0.674 | 0.660 (sim 2.2 % above) | 0.494 |

The simulation follows the weak-inversion law within 2.3 %, and the direction and size rule out a swapped sense or a factor of two. MN1 sits 71 mV above its threshold at tt, so it is in moderate inversion, and the beta read at the operating point absorbs that in the tt comparison.

## Resistor model

ngspice drops tc1 and tc2 of the kit's res_xhigh_po (design review N3), so signoff's temperature figures of the bias hold only the mobility's drift. The difference at ss is 0.539 uA against 0.730 uA, and at ff 0.491 uA against 0.414 uA. The bias meets all its rows with both models, and the gap stands as `part:bias:resistor_tc` in `signoff/pending`.
