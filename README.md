# Leyden cells

Leyden cells is a SKY130 layout library written as Magic Tcl generators. It is proved on one real block, the first mixed-mode integrator of a single-bit third-order delta-sigma modulator with its overload estimator, comparators, OTA and bias. Every layout and netlist is built from source, and every cell is judged on its extracted netlist over the corners.

## What you need

| Tool | Used for |
|---|---|
| Magic | runs the generators and writes the layouts |
| xschem | netlists the schematics for LVS |
| ngspice | runs the benches |
| Netgen | matches layouts against schematics inside `signoff` |
| KLayout and its Python module (`klayout`) | runs the ring-closure check and the kit's DRC deck inside `signoff` |
| `signoff` | the project's sign-off, which judges DRC, LVS, extraction and the specification |
| GNU make, patch, Python 3 | drive the build and the tests |
| Tcl (`tclsh`) | reads the sizing files for `make resistor-temp` and for the bias's replica device and branch copies |

`PDK_ROOT` must point at the folder that holds the `sky130A` kit. xschem needs a `.xschem` folder under your `HOME`, which the build makes if it is missing.

`signoff` is a tool that this project needs and does not contain. It prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the configuration is not signed off yet.

## Building and testing

Run this to build every layout and netlist from source and run `signoff run` on every configuration:

    make

Run this to run the unit tests and the ring-closure check first, then the same sign-off, then the bias with its resistor's temperature coefficients (see Resistor temperature) and the device-stress check:

    make test

`make` stops with an error when a configuration ends in SIGNOFF FAIL or SIGNOFF ERROR. `.ci/run` installs what the build uses, runs `make test` with an empty `HOME`, and prints the pending list at the end.

Everything generated goes to `build/`, which is never committed. You can build parts on their own:

| Target | Builds |
|---|---|
| `make layouts` | `build/mag/CELL.mag` and `build/gds/CELL.gds` for every cell |
| `make netlists` | `build/netlist/CELL.spice` for every cell, in the form LVS wants |
| `make unit` | the generator tests (tcltest inside Magic) and the Python tests |
| `make check-rings` | the ring-closure check on every library cell |
| `make check-stress` | the voltage across every device of the extracted `boot_1x` against 1.98 V and against the switch's own inverter, in three cases (see Own checks) |
| `make hand-switch` | the operating point of `tg_1x` from its schematic netlist, for the hand comparison of its on-resistance |
| `make signoff` | `signoff run` on `signoff/library.toml` and `signoff/integrator.toml` |
| `make hand-mirror` | the operating point of `mirror_4to3` from its schematic netlist, for the hand comparison of its output resistance |
| `make hand-nmirror` | the operating points of `nmirror_4to1` and `nmirror_2to1` from their schematic netlists, for the comparison of their ratio spread with Pelgrom's law |
| `make time-ngspice` | times one small transient (`benches/timing/inverter_tran.sp`) on the kit's combined model library |
| `make hand-bias` | the bias's reference current at tt from its schematic netlist against the constant-gm formula, with its own resistor read as `resistor_dc` reads the samples, and the operating point of MN1 and of the start-up |
| `make hand-comparator` | the comparator's offset spread from Pelgrom's law and the operating point of its preamplifier, from its schematic netlist at tt |
| `make hand-estimator` | the estimator's trip points at tt from the capacitors of its extracted netlist and the comparator's offset, beside the trip points that `estimator_dc` finds |
| `make hand-ota` | the OTA's gain at 0 V at tt from the operating point of its schematic netlist (gm of the input device times the two cascode stacks in parallel), beside the gain that `ota_dc` reads near 0 V |
| `make bias-temperature` | `signoff run signoff/bias_temperature.toml`, the bias's rows with its resistor's temperature coefficients kept (see Resistor temperature) |
| `make bias-crossings` | `signoff run signoff/bias_crossings.toml`, the bias's rows with the kit's resistor model at the block's corners and at the crossings; not part of `make test` |
| `make ota-stacks` | R(V) of the OTA's candidate output stacks and their gain drop, with ideal bias, at tt, ss and the hot crossing (`benches/study/ota_stacks.py`); not part of `make test` |
| `make ota-crossings` | `ota_dc` and `ota_step` on the extracted bias and OTA at the block's corners and crossings, one run a point; not part of `make test` |
| `make comparator-crossings` | `signoff sim signoff/comparator_crossings.toml comparator --samples 0`, the comparator bench on the extracted bias and comparator at the block's corners and crossings, one run a point; not part of `make test` |
| `make estimator-crossings` | `signoff sim signoff/estimator_crossings.toml estimator_dc --samples 0`, the estimator's threshold bench on the extracted bias, comparators and estimator at the block's corners and crossings, one run a point; not part of `make test` |
| `make resistor-temp` | the resistance of `res_100k` at -40 C, 27 C and 125 C from its schematic netlist, on the kit's model and on a copy of its body that keeps the model's temperature coefficients (see Resistor temperature) |

## Configurations

| Configuration | Judges |
|---|---|
| `signoff/library.toml` | the sample cells of every generator, their DRC, LVS and extraction, the library benches, and the faults that guard the library |
| `signoff/integrator.toml` | the integrator block against its specification (the locked limits in `signoff/integrator.limits.toml`), the DRC, LVS and extraction of its parts drawn so far (the bias, the OTA, the comparator and the estimator), and the rows of the bias, of the OTA's step, of the comparator and of the estimator's thresholds |
| `signoff/bias_temperature.toml` | the bias's rows at the block's corners and at the crossings, with a copy of res_xhigh_po that keeps its temperature coefficients |
| `signoff/bias_crossings.toml` | the same rows and points with the kit's res_xhigh_po, run outside CI |
| `signoff/ota_crossings.toml` | `ota_dc` and `ota_step` at the same points, run outside CI by `make ota-crossings` |
| `signoff/comparator_crossings.toml` | the comparator bench at the same points, run outside CI by `make comparator-crossings` |
| `signoff/estimator_crossings.toml` | `estimator_dc` at the same points, run outside CI by `make estimator-crossings` |

The bias's rows are in `signoff/bias.rows.toml` and its corners and crossings in `signoff/bias.corners.toml`, which these configurations include. The OTA's own rows, from its step bench `ota_step`, are in `signoff/ota.rows.toml`, the comparator's, from its bench `comparator`, in `signoff/comparator.rows.toml`, and the estimator's, from `estimator_dc`, in `signoff/estimator.rows.toml`.

The bias's output branches and the copies of a core device that each one takes are the array `bias_branches` in `sizing/integrator.tcl`. The layout script packs its rows from that array, the schematic takes every multiplicity from it, and `bias_dc` reads the copies from `build/netlist/bias_branches.spice`, which the build writes from it. A branch named `p...` is sourced by a pfet and one named `n...` sunk by an nfet, and a branch of k copies carries k times the reference current. The bias's pins are in this order:

| Pins | Meaning |
|---|---|
| `vdd`, `vss` | supply |
| `vstart` | supply of the start-up pull-up, apart from the core |
| `ntop`, `ncas`, `pcas`, `pcmp1`, `pcmp2`, `ncmp1`, `ncmp2` | the branches, in the order of `bias_branches` |

A new branch needs its entry in `bias_branches`, an instance and a pin in `schematic/bias.sch`, a load in `benches/bias_dc.sp` and a row in `signoff/bias.rows.toml`.

The OTA (`ota`, sizes in the array `ota` of `sizing/integrator.tcl`) takes its currents from the bias's ntop, ncas and pcas branches. Its pins are in this order:

| Pins | Meaning |
|---|---|
| `vdd`, `vss` | supply |
| `inp`, `inn` | inputs, common mode 1.2 V |
| `outp`, `outn` | outputs, common mode at `vocm` |
| `vocm` | output common-mode reference, 0.8 V |
| `phi1`, `phi2` | CMFB clocks: the refresh capacitors sample `vocm` in phase 1 and join the outputs in phase 2 |
| `ntop`, `ncas`, `pcas` | to the bias branches of those names |

The benches read its internal nets `dt` (the tail diode), `cmfb` (the sinks' gate) and `crpt`, `crpb`, `crnt`, `crnb` (the refresh capacitors' plates), so a redrawn OTA must keep those names.

The comparator (`comparator`, sizes in the array `comparator` of `sizing/integrator.tcl`) is the overload estimator's decision. A preamplifier with res_xhigh_po loads drives a clocked regenerative latch, which is reset while phi1 is high and decides when phi1 falls. An equal inverter on each of the latch's outputs drives a set-reset latch of NOR gates, which holds the decision until phi1 falls again, so that the latch's load does not depend on the previous decision. Its tail current is a multiple of the current that the bias's pcmp1 or pcmp2 branch feeds into `ibn`. Its pins are in this order:

| Pins | Meaning |
|---|---|
| `vdd`, `vss` | supply |
| `inp`, `inn` | inputs, common mode 1.2 V |
| `phi1` | clock: the latch is reset while it is high |
| `ibn` | bias input, from a sourced branch of the bias (one copy) |
| `out` | decision: high when `inp` was above `inn` as phi1 fell |

The overload estimator (`estimator`, sizes in the array `estimator` of `sizing/integrator.tcl`) forms y + x for the two comparators on eight MIM units. The top plates of two units join at each comparator input, and their bottom plates are switched to the signals in phase 1 and to the phase-2 levels in phase 2. The over comparator compares `op` with `on` and trips at y + x = vcm - vrefn, and the under comparator compares `up` with `un` and trips at y + x = -(vcm - vrefn). Its pins are in this order:

| Pins | Meaning |
|---|---|
| `vdd`, `vss` | supply |
| `yp`, `yn` | integrator output y, sampled in phase 1 |
| `xp`, `xn` | block input x, sampled in phase 1 |
| `vcm`, `vrefn` | phase-2 levels of the bottom plates |
| `vcmi` | reset level of the comparator inputs, 1.2 V |
| `phi1d`, `phi2`, `phi2d` | clocks: phi1d samples the signals, phi2d the levels, phi2 resets the top plates |
| `op`, `on`, `up`, `un` | comparator inputs: over's inp and inn, under's inp and inn |

The bottom-plate nets `xa`, `xb`, `yop`, `yon`, `yup` and `yun` are labelled in the layout and named in the schematic, so benches can probe them. The circuit, its figures and the runs that made them are in the report Estimator figures.

`estimator_dc` runs the extracted estimator with two comparators, each fed by one of the bias's pcmp branches, and finds each threshold by bisection. Every trial is one transient of a phase 2 and a phase 1. It starts from previous levels at the far side of the range in half of the searches and on the trial's side in the other half, with each comparator's previous decision to match, and the deck writes each trial's levels and decisions to `trials.txt` in its run folder. The post script `benches/estimator_trips.py` reads that file, takes each trip point as the middle of its last bracket, and prints the worst error of each threshold (`over_error_mv`, `under_error_mv`) and of both (`threshold_error_mv`). It fails on a missing or garbled file, an output that is no logic level, decisions that are not monotonic, a trip point outside the searched window and a bracket wider than 4 mV.

The files `signoff/*.limits.toml` are locked copies of the specification and are never edited. Every figure that is not met yet, and every part, view or fault that is not built yet, stands as a row in `signoff/pending`. No release is cut while that list holds a row.

## Generators

The generators form the Tcl package `leyden` in `layout/leyden/`. Load it in a Magic session and call a generator with named options. Every length is in um on the 5 nm grid.

    lappend auto_path layout
    package require leyden
    leyden::cell_begin my_cell
    set device [leyden::mos -type nfet -w 1.0 -l 0.15 -nf 4]
    set ring [leyden::guard_ring -kind p -box [dict get $device bbox]]
    leyden::cell_end my_cell

Each generator returns a dict with its bounding box (`bbox`) and its pins (`pins`, a box for each pin). The pins of `mos`, `guard_ring` and `resistor` are on met1, those of the other generators on met2, the dummy pin of `mim_array` on met3, and the plates of `mim_plain` on met3 (B) and met4 (T). An unknown option, a missing value, a value off the grid or outside the kit's range stops the call with an error that names the option and the accepted range, and nothing is drawn.

| Generator | Options | Draws |
|---|---|---|
| `mos` | `-type nfet\|pfet`, `-w` (per finger, 0.42 to 100), `-l` (0.15 to 100), `-nf` (1 to 100), `-origin {x y}` | one nfet_01v8 or pfet_01v8 with shared diffusion, the source strap below the diffusion, the drain strap above it and the gate contact row on top, with tap strips where it needs them; a pfet gets its own nwell |
| `guard_ring` | `-kind p\|n`, `-box {x0 y0 x1 y1}`, `-space` (tap to box, 0.27 to 4.88), `-width` (0.23 to 10) | a closed p-tap ring in the substrate or n-tap ring in an nwell, contacted on all four sides and strapped on li1 and met1 |
| `nmos_pair` | `-w` (per finger, 0.42 to 100), `-l` (0.15 to 100), `-nf` (fingers of each device, 2 to 200), `-pattern {row ...}` of A and B, `-origin {x y}` | two nfet_01v8 devices with a shared source, interdigitated in rows, with a dummy finger at both ends of each row, in a p-tap ring |
| `pmos_mirror` | `-w` (per finger, 0.42 to 100), `-l` (source devices, 0.15 to 100), `-lc` (cascodes, 0.15 to 100), `-branches {name units ...}`, `-pattern {row ...}`, `-diode` (a branch name, default `-` for none), `-origin {x y}` | pfet_01v8 cascode mirror branches made of unit cells in a common-centroid pattern, with dummies, in an n-tap ring in its nwell |
| `nmos_mirror` | the options of `pmos_mirror` | the same mirror of nfet_01v8 devices in a p-tap ring in the substrate |
| `switch_tg` | `-wn`, `-wp` (per finger, 0.42 to 100), `-l` (0.15 to 100), `-nf` (1 to 50), `-wni`, `-wpi` (the inverter, 0.42 to 100), `-count` (1 to 8, default 1), `-origin {x y}` | a transmission gate between A and Z driven by CK, with the inverter that makes the pfet's gate, in a p-tap and an n-tap ring; with a `-count` above 1, a bank of that many gates between A1 to An and Z1 to Zn, all driven by CK through one inverter, in one p-tap and one n-tap ring |
| `switch_boot` | `-w` (per finger, 0.42 to 100), `-l` (0.15 to 100), `-nf` (the switch, 1 to 50), `-cunits` (C3 units, 1 to 64), `-cunit` (their side, 2 to 30), `-cplace over\|beside`, `-origin {x y}` | a bootstrapped nfet sampling switch from IN to OUT after Abo and Gray, driven by CK alone, with the bootstrap capacitor C3 as one block of MIM units over the devices (`over`, the default) or right of them (`beside`) |
| `mim_array` | `-caps {name count ...}`, `-pattern {row ...}`, `-unit` (2 to 30, default 3.4), `-origin {x y}` | cap_mim_m3_1 units of two or more capacitors in a common-centroid pattern inside a ring of dummy units, with equal top-plate and bottom-plate wiring for every capacitor |
| `mim_plain` | `-units` (1 to 64, default 1), `-unit` (2 to 30, default 3.4), `-columns` (1 to the units, default 1), `-origin {x y}` | cap_mim_m3_1 units of one capacitor that needs no matching, at the least capm spacing on one met3 bottom plate under one met4 sheet, without dummies |
| `resistor` | `-w` (one of 0.35, 0.69, 1.41, 2.85, 5.73), `-l` (per segment, 0.51 to 100), `-segments` (1 to 50), `-origin {x y}` | sky130_fd_pr__res_xhigh_po segments in series, with a dummy segment at each end, in a p-tap ring |

Widths, spacings and enclosures come from the rules table in `layout/leyden/rules.tcl`, which is keyed by the kit's rule names.

Every diffusion must lie within 15 um of a tap contact (rules LU.2 and LU.3). The generators keep 14.5 um (`leyden::tap_reach`). A ring keeps its contacts within 5 um of its box (`leyden::ring_reach`): `guard_ring` puts them in the middle of a narrow ring and 0.12 um from the inner edge of a wide one, and refuses a `-space` above 4.88 um. Where the ring round a device cannot reach the middle of its diffusion, the generator breaks the diffusion at a source or drain column and draws a contacted tap strip of the body's kind there, spanning the diffusion's height. The column is then drawn on each side of the strip. `mos` counts on a ring at up to `ring_reach` from its box, and the row generators on their own rings. In `nmos_pair` and the mirror generators the strips are mirrored about each row's middle, so every device keeps its centroid. A strip is joined to the ring through the well or substrate it shares with it, and each generator returns its strips (`strips`). A device that the ring reaches, as every sample but `mos_p58` and `pair_long` is, gets no strip.

In `nmos_pair` a unit is an even number of fingers around its drains, so A and B meet at shared source columns, and `-nf` must fill each device's units with an even count each. The gates of A join a bar above the row and those of B one below it. In `pmos_mirror` and `nmos_mirror` a unit is two source-and-cascode stacks sharing their drain, and a branch of n units carries n times the unit current, so a ratio such as 4/3 is drawn as four units against three. `nmos_mirror` runs the same drawing as `pmos_mirror` with nfet devices, no nwell and a p-tap ring, so the two accept the same options and patterns. The pair and mirror generators refuse a pattern whose devices or branches do not share their centroid, and run their nets on met2 straps above and below each row, joined across rows by met3 spines. The drains of the mirror branch named by `-diode` run to the G strap instead of a strap of their own, so that branch is the mirror's input diode and the row has one strap fewer. Above a mirror row the drain straps come in the order of `-branches`, nearest the row first, and then GC; below it the middle straps, then G and S. The strap next to the row picks up most of the coupling to its gates and the one beside GC most of GC's, so the second row, the fourth and so on take the drains and the middles in reverse order. With an even number of rows every branch then has the same strap neighbours, so the mirror's gates couple equally to each drain. `nmos_pair`, the mirror generators and `switch_tg` also return every strap (`straps`, the met2 boxes of each net, top row first), so that a composed cell can land a via anywhere along one and not only on the pin at its left end. In every row generator, the poly contact of each gate bar stops short of the dummy pad at the row's end, so that their nitride poly cuts keep the npc.2 spacing wherever Magic places the cuts in the bar.

The `mim_array` pattern lists the rows of active units from the top, one letter a unit, where the capacitors take the letters A, B, C and so on in the order of `-caps`. The generator refuses a pattern whose unit counts differ from `-caps`, a capacitor whose units do not have their centroid at the array's centre, and a row with more than two capacitors. Each unit's top plate runs on met4 to a track in the channel below its row, if it belongs to the capacitor of the row's first unit, or above it otherwise, so the pattern also decides which top-plate nets share a channel. The top-plate buses are on met2 left of the array, the bottom-plate buses on met2 below it, and the dummy ring is one met3 net. The unit pitch comes from `leyden::mim_pitch` in the rules table (5.15 um by 4.88 um for a 3.4 um unit).

In `switch_tg`, a single gate (`-count 1`) is drawn as four rows with each net joined by a met3 spine right of them. From the top they hold the switch pfet, the inverter's pfet, the inverter's nfet and the switch nfet. A bank is one pfet row in an n-tap ring over one nfet row in a p-tap ring. The inverter stands at the left of both rows with the spines of CK and CKB beside it, and each gate follows as a column of its two devices with the spines of its A and Z on its right. CK runs along the nfet row and CKB along the pfet row on one strap each, so a gate adds only its column to the width and nothing to the height. The spines of the last gate stand over the right side of the rings. The bank draws no tap strips, so the widest device of each row may be 25.28 um, which keeps the middle of its diffusion within `tap_reach` of the rings, and a wider `-wn`, `-wp`, `-wni` or `-wpi` is refused with a `-count` above 1. Besides its straps, `switch_tg` returns its spines (`spines`, the met3 box of each net) and its rings (`rings`, the box of the n-tap ring with its nwell and of the p-tap ring), so that a composed cell can land a via on a spine, join neighbouring wells, or link rings. Gates that share a net in a bank are not joined inside it, and neighbouring gates can be joined on met2 across the gap between their straps.

In `switch_boot`, C3 needs no matching, so its units sit at the least capm spacing on one met3 bottom plate under one met4 sheet, with no dummies. The rows are joined by met1 spines right of their rings, which leaves met3 free over the devices for C3. The generator takes the column count of the block that gives the least bounding box, and returns the device area (`devices`, rows, rings and spines), the units' box (`cap`) and the area of C3 over the devices in um2 (`overlap`). The charging device M3 is a pfet gated by the switch's gate, so the switch needs no clock doubler. The helper devices' sizes are in `layout/leyden/switch_boot_sizes.tcl`, which the generator and the schematic both read.

`mim_plain` draws the same kind of block on its own, with its origin at the plate's lower left corner, and returns the plate (`bbox` and pin B), the sheet (pin T) and the units' box (`cap`). It draws nothing else, so the caller keeps unrelated met3 1.34 um from the capm (capm.11, see the rules table), lands no via2 within capm.8 of it, and joins the plates from outside: on met4 from the sheet, and on met3 from the plate or through a via2 beside the capm, whose met3 pad then merges with the plate.

In `resistor`, `-l` is the length that the kit models and measures, between the inner edges of the two contact slots of a segment. The drawn body (Magic's `xpres`) is 0.16 um shorter, and each contact head (`xpc`) is 2.16 um long, one 2 um slot with its border. The kit's least length is 0.5 um, but it leaves a body of 0.34 um, which Magic's uhrpoly width rule (P+ poly.1a, 0.35 um) refuses, so the generator takes 0.51 um and more. The segments stand side by side, 0.48 um apart (poly.9), and li1 joins their heads at the top and the bottom in turn. Pin A is the first segment's bottom head and pin B the last segment's free head, each a met1 pad over the head. The dummy segment at each end has both heads tied to the ring on li1. The ring lies 0.48 um from every head and body, and its pin is `sub`, which is also the resistor's body terminal. The generator returns the body of each segment in series order (`segments`), those of the dummies (`dummies`) and the box of the heads and bodies (`array`).

Note that Magic's `xhrpoly` is the kit's 300 ohm/sq resistor, sky130_fd_pr__res_high_po, and `xpres` (also called `uhrpoly`) the 2 kOhm/sq sky130_fd_pr__res_xhigh_po that this generator draws.

`signoff`'s LVS adds the lengths of resistors in series and drops a resistor whose ends are on one net, so the schematic of a resistor sample holds one resistor whose length is the sum of its segments, and no dummy. It compares the width and the summed length, and not the body terminal.

### Placing and wiring

A composed cell places generator results beside each other and wires their pins with two procedures from `layout/leyden/compose.tcl`.

`leyden::place` takes a generator call without `-origin`. It draws the call once with every layer locked to learn its bounding box, and then draws it at the origin that puts this box beside a reference box. It returns the generator's dict with the origin used added as `origin`. Any generator that takes `-origin` can be placed, whichever corner of its box the origin stands for. The procedure stops with an error if the result's box does not land where it was asked.

`leyden::wire` runs a wire on one metal between two ends, each a pin box or a point. The wire meets a box at its centre, and it runs straight when the ends are level and with one bend otherwise. Where an end's metal differs from the wire's, a via stack is drawn at that end. It returns the bounding box (`bbox`) and the boxes drawn on each layer (`boxes`, keyed `m1` to `m4` and `via1` to `via3`), all in um.

| Procedure | Option | Default |
|---|---|---|
| `place CALL` | `-beside {x0 y0 x1 y1}`, the reference box | required |
| | `-side right\|above\|left\|below` | `right` |
| | `-space` between the two boxes (0 to 1000) | 0 |
| | `-align bottom\|middle\|top` for a result right or left of the box, `left\|middle\|right` for one above or below it | `middle` |
| `wire` | `-from`, `-to`, each `{x y}` or `{x0 y0 x1 y1}` | required |
| | `-layer m1\|m2\|m3\|m4`, the wire's metal | required |
| | `-from_layer`, `-to_layer`, the metal of each end | required for a box, the wire's metal for a point |
| | `-width` | the metal's least width |
| | `-bend hv\|vh`, the horizontal or the vertical leg first from `-from` | `hv` |
| | `-along x\|y`, the axis of the via pad on a box's own metal | `x` |

For example, this places a second nfet right of the first and joins their sources on met1:

    set a [leyden::mos -type nfet -w 1.0 -nf 2]
    set b [leyden::place {leyden::mos -type nfet -w 1.0 -nf 2} -beside [dict get $a bbox] -side right -space 1.0 -align bottom]
    leyden::wire -from [dict get $a pins S] -from_layer m1 -to [dict get $b pins S] -to_layer m1 -layer m1

A middle alignment rounds down to the grid. The bbox of `mos` leaves out a pfet's own nwell, which reaches beyond it, so choose `-space` with the well in mind.

Magic draws each via as its cut grown by the lower metal's enclosure (0.26 um for via1, 0.28 um for via2 and 0.32 um for via3). Every pad of a stack meets the kit's enclosure rules, and the pads between the two ends meet the area rules, as does the pad on the wire's metal when the wire alone falls short of its area rule. The pad on a pin's own metal grows along `-along`, and across it only as far as a rule asks on every side (m3.4 or m4.3), so that it stays within the strap or bar that the pin belongs to. A pin that is narrower than the contact is overhung by it on both sides. The met1 bars of `mos` are 0.23 um wide, and a via1 centred on a gate bar comes within 0.125 um of the drain strap, which breaks m1.2. In that case pass, instead of the pin, a box of the contact's height that shares one edge with the pin, so that the contact overhangs the pin only on the side where there is room (above a gate bar, below a source strap).

## Adding a cell

A cell has a layout script in `layout/cells/CELL.tcl`, an xschem schematic, in `schematic/CELL.sch` unless its family shares one, and its sizes in a file under `sizing/`. The schematic takes its sizes through `tcleval` attributes (for example `W="tcleval($lib(n1,w))"`), so the layout and the schematic read the same numbers. Add the cell to the cell list in the `Makefile` and to the configuration that judges it: `LIBRARY_CELLS` and `signoff/library.toml` for a sample of a generator, with its sizes in `sizing/library.tcl`, or `INTEGRATOR_CELLS` and `signoff/integrator.toml` for a part of the block, with its sizes in `sizing/integrator.tcl`.

Some families of samples share one schematic, which takes the sizes of the cell's key from `sizing/library.tcl`, so a new size needs only a sizing entry and a layout script:

| Cells | Schematic | Sizes |
|---|---|---|
| `mos_nKEY` | `schematic/mos_nfet.sch` | `lib(nKEY,...)` |
| `mos_pKEY` | `schematic/mos_pfet.sch` | `lib(pKEY,...)` |
| `pair_KEY` | `schematic/nmos_pair.sch` | `pair(KEY,...)` |
| `nmirror_KEY` | `schematic/nmos_mirror.sch` | `nmirror(KEY,...)`, with branches named `ref` and `out` |
| `boot_KEY` | `schematic/switch_boot.sch` | `boot(KEY,...)` for M11 and C3, and the generator's own helper sizes |
| `res_KEY` | `schematic/resistor.sch` | `res(KEY,...)` |

## Own checks

The ring-closure check (`checks/ring_closure.py`) reads a GDS with KLayout and fails when a transistor gate is not enclosed by a closed tap ring of its kind (p-tap around an nfet, n-tap in an nwell around a pfet), or when a ring has a gap. It also fails on a layout with no gate, unless you pass `--min-gates 0` for a cell without transistors. Run it as

    python3 checks/ring_closure.py build/gds/mos_n1.gds

The device-stress check (`checks/device_stress.py`) reads an ngspice raw file, ASCII or binary, with the netlists and the deck of a transient, and reports the largest gate-source, gate-drain or drain-source voltage of each MOSFET of an instance. With `--reference` it also reports each device's excess over the largest voltage of a reference instance. With `--limit` it fails above a voltage, and with `--excess-limit` above an excess. It exits with 1 when a figure misses its limit and with 2 when it cannot run.

`make check-stress` runs it on the extracted `boot_1x`, because `signoff` does not judge voltages across devices. Each case runs in its own folder under `build/stress/`:

| Case | Process | Temperature | Supply |
|---|---|---|---|
| `cold` | ff | -40 C | 1.98 V from the start (a hard start) |
| `hot` | ff | 125 C | 1.62 V from the start |
| `ramp` | ff | -40 C | rising from 0 V to 1.98 V over 10 us, with the clock and input following it |

Even a plain inverter overshoots 1.98 V slightly on its own 0.5 ns edge at ff (design review N5). So each deck also carries a reference, which `checks/reference_inverter.py` copies from the extracted cell: the switch's own inverter, with every device and wiring capacitance on its output CKB, driven by the same CK. The peak and the excess are separate rows, `part:switch_boot:stress` and `part:switch_boot:stress_excess` in `signoff/pending`.

The faults in `tests/faults/` are deliberate test bugs. `signoff run` plants each in a copy of the project and checks that a check or test that passes without it fails with it.

## Resistor temperature

The kit's model of sky130_fd_pr__res_xhigh_po makes the body's resistance depend on its own voltage, so ngspice treats the body as a behavioural resistor and drops the tc1 and tc2 of its model card. Only the contact heads keep their temperature coefficients, and the resistance barely moves with temperature. The resistor figures at ss (125 C) and ff (-40 C) therefore hold the corners' sheet resistance but no temperature drift of the body.

`make resistor-temp` shows the difference on `res_100k`. It runs `benches/resistor_temp.sp` on the schematic netlist in `build/restemp/`, with the kit's combined models at tt, and prints the resistance at -40 C, 27 C and 125 C on the kit's model (`kit_cold_kohm`, `kit_room_kohm`, `kit_hot_kohm`) and on a copy of the model's body and heads that carries tc1 and tc2 through ngspice's `temper` (`copy_cold_kohm` and so on). The target is not part of `make test`, and its figures are in the report Resistor figures.

The bias's current follows its resistor, so its temperature figures from `signoff/integrator.toml` are wrong in the same way. `make bias-temperature` runs `bias_dc` through `benches/bias_temperature.py`, which replaces every res_xhigh_po of the extracted netlist with the copy in `benches/xhigh_po_tc.spice` and then runs the deck. The bias must meet its rows there as well, and the gap stands as the `tool:` row `part:bias:resistor_tc` in `signoff/pending`. The figures are in the report Bias figures.

## Repository layout

| Folder | Contents |
|---|---|
| `layout/leyden/` | the generator package |
| `layout/cells/` | one script per cell |
| `sizing/` | Tcl sizing files, read by the layout scripts and by xschem |
| `schematic/` | xschem schematics |
| `benches/` | ngspice decks for sign-off and own testbenches |
| `checks/` | own layout checks |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | unit tests, `cases/` (inputs written here), `fixtures/` (files from elsewhere), `faults/` |
| `doc/` | the design review table and other documents |
| `runs/` | short reports of measured runs |
| `build/` | everything generated, never committed |
