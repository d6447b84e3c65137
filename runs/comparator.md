# Comparator figures

The comparator is the decision of the overload estimator, the cell `comparator`. A preamplifier drives a clocked regenerative latch, an inverter on each of the latch's outputs drives a set-reset latch, and the set-reset latch holds the decision, as in the reference paper's reference [16] (Yin, Op't Eynde and Sansen). Its sizes are the array `comparator` in `sizing/integrator.tcl`.

## Circuit

| Part | Devices | Sizes |
|---|---|---|
| Input pair | M1 and M2, nfet_01v8, drawn by `nmos_pair` in one ABBA row | 4 fingers of 4 um by 0.5 um each |
| Tail | MT, mirrored from the diode MD that the bias's pcmp1 branch feeds (0.49 uA at tt) | 6 fingers and 1 finger of 1 um by 0.5 um |
| Loads | RA and RB, res_xhigh_po from vdd to pa and pb, one chain drawn by `resistor` and tapped to vdd at its middle | 0.35 um wide, 4 segments of 6.75 um each (about 200 kOhm) |
| Clock inverter | MIP and MIN, clkb from phi1 | pfet 2 fingers of 0.84 um, nfet 2 um |
| Regenerative latch | a StrongARM latch: tail MS on clkb, input devices MNA and MNB on pa and pb, cross-coupled nfets MCA and MCB and pfets MPA and MPB, reset pfets MRA, MRB on oa and ob and MRX, MRY on x and y | MS 2 um, MNA and MNB 2 fingers of 4 um by 0.5 um, the cross-coupled devices 2 fingers of 1 um, the reset pfets 0.84 um |
| Inverters | MVPA and MVNA from oa to ia, MVPB and MVNB from ob to ib | 1 um, at 0.15 um |
| Set-reset latch | two NOR gates, q from ib and out, out from ia and q | 1 um, at 0.15 um, the pfets in series |

While phi1 is high, clkb is low, so the latch's tail is off and its reset pfets hold oa, ob, x and y at vdd. Both inverter outputs ia and ib are then low, so the set-reset latch keeps the last decision. When phi1 falls, the latch regenerates from the preamplifier's output, and the side whose input device carries more current pulls its output low. ob falls when inp is above inn, ib rises and sets out high. The outputs of the latch stay where they fell until phi1 rises again.

The loads are of the bias's own resistor material. The pair runs near weak inversion, so its gm follows the bias current, which follows T over R (Bias figures, Hand comparisons), and the preamplifier's gain gm R and the drop I R across each load change little over the corners. The drop is about 0.3 V, so the latch's input devices see about 1.5 V on their gates at every point. An earlier design had pfet loads (diodes with cross-coupled devices), whose drop left the preamplifier's outputs near 0.5 V at ss, -40 C and 1.62 V. There the latch decided only 137 ns after phi1 fell (an own run of the comparator bench on the schematic netlist, with the kit's ss section of its combined library), and on the extracted layout it made no decision at all (ss_cold) and took 6.3 ns at tt_cold.

The first layout had the keeping inverters of a ratioed set-reset latch in place of the NAND gates that came before the present NOR gates. Their pull-down had to lose against the pull-up at ff and win quickly at ss, and a length of 0.3 um that took 2.98 ns at ss took 4.72 ns at ff, so the ratioed latch was replaced.

## Previous decision

The estimator's threshold bench `estimator_dc` found that each threshold at ff moved by about 18 mV between a previous decision of 0 and of 1, while the capacitor network alone with an ideal comparator stayed within 1.6 mV. For an attenuation of 0.25 to 0.35 from the summing nodes to the comparator's input, that is 4.5 mV to 6.5 mV at the comparator.

The cause was the set-reset latch of NAND gates, which the latch's outputs drove directly. A NAND input's capacitance depends on the gate's state. With out high, the nfet gated by oa conducts with both its ends at 0 V, while the nfet gated by ob has its source floating near vdd less a threshold and is barely inverted. oa was then the more heavily loaded side, fell more slowly, and the latch favoured deciding 1 again. An own deck (not committed) ran the comparator with each input on 50 fF charged while phi1 was low and floating through phase 1, with searches of 11 steps that each followed a decision forced by 30 mV. At ff it gave these offsets after a 1 less those after a 0:

| Comparator | Inputs charged while phi1 is low | Inputs charged during phase 1 |
|---|---|---|
| NAND latch, schematic netlist | -4.55 mV | |
| NAND latch, extracted | -0.95 mV | -3.00 mV |
| NAND latch with each gate's oa or ob nfet at the bottom of its stack, schematic netlist | -1.05 mV | -1.15 mV |
| Inverters and NOR latch, schematic netlist | 0.00 mV | -0.05 mV |

Turning the NAND stacks over removed most of the dependence on the static state, but the gate that is about to switch still feeds back through its nfet as oa and ob fall together at the start of the regeneration. An equal inverter on each output presents the same load on both sides in either state, so the cell now has those inverters and a set-reset latch of NOR gates. The two columns differ on the extracted cell, although no kick stays on the inputs (their difference 1 ns before the decision equals the level charged to within 0.1 uV). This difference was not explained.

The bench now charges its inputs while phi1 is low, as the estimator does, and prints `hysteresis_mv` (see Figures). The committed cell reads within 0.05 mV of zero (one step of its searches) at tt, ss and ff. The previous cell, run through the same bench at ff by hand, ended one of its two searches beyond their reach of 1.575 mV, so its hysteresis is larger than the bench can measure.

`signoff sim signoff/integrator.toml estimator_dc --corner ff --samples 0` on the committed cells reads over trips of 495.31 mV after a 0 and 492.19 mV after a 1 (504.69 mV and 485.94 mV before) and under trips of -492.19 mV after either. The remaining 3.1 mV is one step of that bench's search.

The inverters and the NOR gates cost 70.79 um2 (844.04 um2 against 773.25 um2) of area and 0.26 ns (ff) to 0.59 ns (ss_cold) of delay. Without mismatch the offset is now -0.03 mV to -0.88 mV over the corners and crossings (-0.48 mV at tt, -0.88 mV at ff), against 0.03 mV before. The extracted couplings of oa to ia (4.89 fF) and of ob to ib (4.18 fF) differ by 0.72 fF, and ia and ib move as oa and ob fall, so that part of the wiring now acts during the regeneration. Before, the same place held q and out, which stay still while the latch decides. With both couplings set by hand to their mean in the extracted netlist, the bench read -0.175 mV at ff instead of -0.875 mV, so this coupling is most of the offset. Three layout changes were tried, each on top of the one before, with `signoff sim signoff/integrator.toml comparator --corner ff --samples 0`, and none was kept:

| Change | oa to ia, ob to ib | offset_mv at ff |
|---|---|---|
| none (committed) | 4.89 fF, 4.18 fF | -0.875 |
| the strap of ia in the second NOR pfet row moved from below the row to above it | 4.90 fF, 4.18 fF | -0.825 |
| the inverters' nfet row with ob's fingers and straps on top | 4.79 fF, 4.12 fF | -0.775 |
| the spines of ia and ib inside those of oa and ob | 4.77 fF, 4.12 fF | -3.175, with ia to x at 1.72 fF against ib to y at 1.09 fF |

Where the rest of the difference between the two couplings comes from was not found.

## Layout

The cell is one stack of finger rows drawn by the row code, with the pfet rows in an n-tap ring under the loads and the nfet rows in a p-tap ring over the input pair. Each row holds the devices that share its two gate nets. The spines that join the rows stand over the right of the rows, inside the rings, in an order in which each net of a pair has its partner at the mirror place (pa and pb in the middle, then x and y, oa and ob, ia and ib, q and out). The inverters' pfets take the ends of the latch's pfet row, where the NAND gates' pfets gated by oa and ob stood, their nfets share one row, and each NOR gate's pfet stack has a row of its own. The straps are chosen so that each net of a pair has the same kind of neighbour as its partner, the second cross-coupled nfet row is the first turned over so that x and y face each other, and vdd and vss straps keep the clocks and the tail node s, which move as the latch fires, as far from oa as from ob.

Before the straps were balanced, the extracted cell had an offset of -1.6 mV at tt and -3.2 mV at ff with no mismatch, mostly from 1.65 fF of oa against 0.35 fF of ob to clkb and 0.18 fF against 1.39 fF to phi1. After it the offset without mismatch was within 0.03 mV of zero at every point, and it is -0.03 mV to -0.88 mV with the inverters (see Previous decision).

| Figure | Value | Run |
|---|---|---|
| Area | 844.04 um2, 10.35 um by 81.55 um | `signoff run signoff/integrator.toml --only drc,lvs,pex`, figure comparator.area_um2 |
| Wiring | 203.7 fF | the same run, comparator.wiring_fF |
| DRC, LVS, extraction | pass | the same run, which also passed for bias and ota |
| Ring closure | 75 gates in 4 closed rings | `python3 checks/ring_closure.py build/gds/comparator.gds` |

The plan allows about 800 um2 for the two comparators with their set-reset latches (architecture, Area), so the two drawn comparators take about twice that. Most of the area goes to the height of the rows: a row holds the devices of two gate nets at most, so the latch, the inverters and the set-reset latch take nine rows of one to eight fingers, each with its straps, and the fourteen spines set the width. No smaller arrangement was tried.

## Figures

The bench `comparator` runs the real bias with its pcmp1 branch feeding the comparator's ibn. Each input is 50 fF that an ideal switch charges to its level while phi1 is low, from 25 ns after phi1 falls to 5 ns before it rises, and leaves floating through phase 1 until the decision, as in the estimator. A successive-approximation servo outside the cells moves the differential input after each of 11 decisions, against the decision, by a step that halves from 25.6 mV, and the offset is where it ends (25 uV resolution, 51.175 mV either way). The input is then set 10 mV below, above and below the offset found. Six rounds of four decisions follow, in which two more searches start at the offset found, one tested after a decision forced 10 mV above it and one after a decision forced 10 mV below. Their step halves each round from 0.8 mV, so each reaches 1.575 mV either way to 25 uV. A search that ends at the edge of its range or reach, or an output that does not toggle, runs a measure that must fail, so that signoff voids the run.

`tests/test_comparator_bench.py` (run by `make unit`) runs the deck on an ideal comparator whose offset, rising and falling delays and kickback after each decision are set: a slower rise with a larger kick after the rising decision, then a slower fall with a larger kick after the falling one, so that each figure must pick the worse of two unequal values in both orders; an offset of 51.1 mV, which must be found, and one of 51.2 mV, which must fail; offsets that move after a 1 and after a 0 by -0.6 mV and 0.4 mV, then by 0.7 mV and -0.2 mV, which must read -1.0 mV and 0.9 mV of hysteresis, and by -2 mV and 2 mV, which must fail; and an output that never toggles, which must fail and print no delay.

| Figure | Meaning |
|---|---|
| `offset_mv` | input offset of the run, where the search ended |
| `hysteresis_mv` | offset found after a decision of 1 less the offset found after a decision of 0 |
| `delay_ns` | from phi1 falling through half of vdd to out crossing half of vdd, at 10 mV overdrive, worse of rising and falling |
| `kickback_mv` | largest change of the floating differential input within 20 ns after phi1 falls, against its value 1 ns before, worse of the two decisions |
| `current_ua` | mean current into the comparator's vdd over the periods after the first, the latches' switching included |
| `preamp_ua` | mean current into vdd over the last 30 ns of phase 1, when only the preamplifier conducts |

The current of the diode MD comes from the bias's vdd and is not in either current.

Corners, from `make comparator-crossings` on the commit "Comparator bench: inputs charged while phi1 is low and floating through phase 1, as in the estimator; hysteresis_mv from two searches after a 1 and after a 0, its test cases and a stretch row" (one run a point, extracted bias and comparator, kit's resistor model). tt, ss and ff read the same with `signoff sim signoff/integrator.toml comparator --corner tt --samples 0` (and ss, ff) on the same tree. A hysteresis of 0.00 mV stands for a figure within 1e-13 mV of zero.

| Point | delay_ns | offset_mv | hysteresis_mv | kickback_mv | current_ua | preamp_ua |
|---|---|---|---|---|---|---|
| tt | 1.553 | -0.475 | 0.00 | 2.18 | 4.17 | 2.88 |
| ss | 2.473 | -0.075 | 0.00 | 2.29 | 4.39 | 3.26 |
| ff | 1.097 | -0.875 | 0.00 | 2.01 | 4.28 | 2.87 |
| tt_cold (tt, 1.8 V, -40 C) | 1.517 | -0.525 | 0.00 | 2.10 | 3.55 | 2.29 |
| tt_hot (tt, 1.8 V, 125 C) | 1.641 | -0.425 | -0.05 | 2.19 | 5.30 | 3.99 |
| ss_cold (ss, 1.62 V, -40 C, res high) | 2.408 | -0.125 | -0.05 | 2.17 | 2.94 | 1.85 |
| ff_hot (ff, 1.62 V, 125 C, res low) | 1.797 | -0.225 | 0.00 | 2.19 | 6.19 | 4.97 |
| ss_low (ss, 1.62 V, 125 C, res low) | 2.470 | -0.025 | 0.00 | 2.31 | 5.66 | 4.56 |
| ff_high (ff, 1.98 V, -40 C, res high) | 1.095 | -0.875 | -0.05 | 2.01 | 3.46 | 2.05 |

Over 40 mismatch samples at tt (`signoff sim signoff/integrator.toml comparator --corner tt`, which runs the sample row's samples too), the offset spreads with a sigma of 2.07 mV (-4.98 mV to 3.88 mV), the hysteresis lies between -0.05 mV and 0.00 mV, the delay between 1.473 ns and 1.678 ns, the kickback between 1.38 mV and 3.08 mV and the current between 3.06 uA and 5.53 uA. The samples at ss and ff were not run on this circuit. The current follows the bias's reference, whose own spread is 9.5 % sigma over mean (Bias figures, Mismatch).

| Row | Limit | Worst | Where |
|---|---|---|---|
| comparator_delay (locked, stretch) | at most 3 ns | 2.473 ns | ss |
| comparator_offset | at most 3 mV sigma | 2.07 mV | 40 samples at tt |
| comparator_current | at most 8 uA | 4.39 uA | ss |
| comparator_kickback (stretch) | at most 5 mV | 2.29 mV | ss |
| comparator_hysteresis (stretch) | -0.5 mV to 0.5 mV | -0.05 mV | tt_hot, ss_cold, ff_high and samples at tt |

Every row is met at tt, ss and ff, and the rows without samples also at every crossing. The offset row's 3 mV is the design's stated sigma. The estimator divides its threshold error by its attenuation of about 0.35, so 3 mV sigma is about 9 mV sigma of the 50 mV that the threshold may err. The kickback comes after the latch has decided, and each input is recharged while phi1 is low. Its 5 mV limit is about 14 mV at the estimator's summing nodes. The preamplifier draws 2.88 uA at tt against the plan's 8 uA, and the whole comparator 4.17 uA.

ngspice drops the temperature coefficients of the kit's res_xhigh_po (design review N3). The crossing runs' decks were therefore run again by hand with ngspice, with every res_xhigh_po of the extracted bias and comparator replaced by the copy in `benches/xhigh_po_tc.spice`, as `benches/bias_temperature.py` does for `bias_dc`. No make target runs this yet. The delays moved by 0.02 ns at most. The current rose at the hot points to 5.28 uA at ss, 6.24 uA at tt_hot, 6.84 uA at ss_low and 7.17 uA at ff_hot, within the row's 8 uA, and fell to 2.43 uA at ss_cold. These runs were made on the circuit with the NAND gates and were not repeated with the inverters, which add 0.2 uA to 0.35 uA with the kit's model.

## Hand comparison

`make hand-comparator` runs `benches/hand/comparator_offset.sp` at tt on the schematic netlists of bias and comparator, with phi1 high and both inputs at 1.2 V. It reads gm of the input device and the preamplifier's gain from the operating point, and takes each device's spread from the model's matching terms: 3.356 mV um over the square root of a finger's area times the size factor of its delvto expression for an nfet, and 4.64 % um over the square root of the area for res_xhigh_po.

| Part | Spread | At the input |
|---|---|---|
| Input device, 4 fingers of 4 um by 0.5 um | 2.80 mV a finger | 1.40 mV a side |
| Load, 0.35 um by 27 um | 1.51 % | 0.63 mV a side (1.51 % of 1.44 uA over 34.7 uS) |
| Latch input device, 2 fingers of 4 um by 0.5 um | 2.80 mV a finger | 0.30 mV a side (over the gain of 6.57) |
| Both sides | | 2.21 mV |

The 40 samples above spread by 2.07 mV, 0.94 times the hand figure (2.11 mV on the first circuit, before the inverters and NOR gates). On the new circuit `make hand-comparator` prints the same 2.21 mV, since the preamplifier and the latch inputs did not change. The cross-coupled devices of the latch are left out of the hand figure, because their part depends on the regeneration and not on an operating point.

## Run time

`signoff sim signoff/integrator.toml comparator --corner tt` took 461 s on 2 cores for its 41 runs, about 22 s a run, against 159 s before the hysteresis rounds tripled the bench's length (39 periods against 15). In `signoff run signoff/integrator.toml` the bench adds 43 runs (3 corners and 40 samples at tt), about 8 min on 2 cores, to a CI run that already exceeds its budget (`part:ota:ci_time`).

The bench uses Gear's method with breakpoints through each falling edge of phi1 and a largest step of 1 ns. With the trapezoidal rule and 0.2 ns steps throughout, the search on an early netlist of the comparator, written by hand before the schematic, ended 7.2 mV from zero at tt, because the regeneration fell between two steps. With the deck's settings, the same netlist read offsets within 0.15 mV and delays within 3 % of a run with 20 ps steps at tt, ss and ff.
