# OTA layout

The block's folded-cascode OTA with its switched-capacitor CMFB is the cell `ota`, drawn by `layout/cells/ota.tcl` from the library's generators, with its schematic in `schematic/ota.sch` and its sizes in the array `ota` of `sizing/integrator.tcl`. The figures below come from runs on 2026-12-22 on the working tree of the commit that redrew the cell for the larger tail and the 2 um pfet units (branch h_ota2). The benches were not run on this layout, so this report covers the layout and its extraction only.

## Ports

| Port | Use |
|---|---|
| vdd, vss | supplies |
| inp, inn | gates of the input pair M1 and M2 |
| outp, outn | outputs, the drains of the top mirror's branches B and A |
| vocm | output common mode that the refresh capacitors sample in phase 1 |
| phi1, phi2 | clocks of the CMFB switches, active high |
| ntop | current in from the bias into the top mirror's diode |
| ncas, pcas | currents in from the bias into the cascode-gate replicas MPCD and MNCD |

Every port is labelled on met2 at the left end of a strap of its net. The internal nets that the benches probe (dt, cmfb, crpt, crpb, crnt, crnb) keep the schematic's names in the extracted netlist.

## Floorplan

The cell is a row of 8.90 um over a row of 6.86 um over a band of 13.70 um:

| Row | Contents, left to right |
|---|---|
| 1 | top mirror, `pmos_mirror` with one row of 23 units, branch R drawn as the diode, and MPCD in its n-tap ring |
| 2 | tail mirror, `nmos_mirror` with one row of 10 units and its diode branch D, the input pair `nmos_pair` ABBA, and MNCD in its p-tap ring |
| 3 | the phi2 bank and the phi1 bank, each `switch_tg -count 4`, with the four CMFB capacitors under them, then the sinks, `nmos_mirror` with two rows of six units, and RN and RP |

RN and RP are 14.2 um and 14.8 um tall, so they stand level with the band's bottom and reach 0.3 um and 0.9 um into row 2, where nothing else stands at their x. The band is set by the sinks. The banks are 9.19 um tall, and the 4.65 um under them holds the capacitors in one row. Row 1 is 93.4 um wide with MPCD, and the band sets the cell's width at 96.7 um.

The mirror patterns list the units of each row from the left, with the branches lettered in the order of `-branches`:

| Mirror | Branches | Pattern | Size |
|---|---|---|---|
| top | T 2, A 10, B 10, R 1 | BCCBBCCBCABDBACBCCBBCCB | 90.60 um by 8.90 um |
| tail | D 2, T 8 | BBABBBBABB | 67.88 um by 6.86 um |
| sinks | A 6, B 6 | ABABBA over BABAAB | 47.83 um by 13.70 um |

Every branch of each pattern has its centroid at the mirror's centre. The top mirror's 23 units allow only one row. In it, A and B also have the same mean square distance from the centre, so a quadratic gradient moves them alike. The tail's D units stand 2.5 units either side of the centre, where their mean square distance (25 in half-unit steps squared) comes closest to T's (35) of all one-row patterns. With D in the middle, as in BBBBAABBBB, the two are 1 and 41. The sinks' two rows are complements of each other, and A and B have equal second moments along the row. Drawn as one row of 12, the sinks would be 80.12 um by 7.28 um, which is smaller on its own but needs a fourth row. From the blocks' sizes that floorplan comes to about 90.6 um by 32.9 um (2,981 um2), against 2,898.6 um2 drawn here. This estimate was not drawn.

Each bank is one `switch_tg -count 4` with its own inverter. Its columns, left to right, are the switches below, with the nets of their A and Z:

| Bank | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|
| phi2 (left) | Sp2: crpt, outp | Sp3: crpb, cmfb | Sn3: crnb, cmfb | Sn2: crnt, outn |
| phi1 (right) | Sp1: crpb, dt | Sp0: crpt, vocm | Sn0: crnt, vocm | Sn1: crnb, dt |

A p-tap ring keeps 0.27 um (difftap.3) from another p-tap ring and 0.13 um (difftap.11) from an nwell. The banks' boxes end in the nwell of their n-tap ring at the top, so they sit 0.13 um below the tail. Abutting rings are refused by the contact spacing of their taps, so the p-tap rings are joined on met1 across their gaps instead. MPCD's nwell abuts the top mirror's, and the two banks' nwells are joined by an nwell between them.

## CMFB routing

Each capacitor sits under two spines of a bank that are 3.53 um apart, one on its bottom plate's net and one on its top plate's. The plate spine runs down on met3 into the plate, and the sheet spine reaches the sheet through a via3 at its foot and a met4 leg. Every capm keeps capm.11 below the foot of the banks' A spines, which reach lowest.

| Capacitor | Bank | Plate spine (met3 plate) | Sheet spine (met4 sheet) |
|---|---|---|---|
| CCp | phi2 | Z1, outp | Z2, cmfb |
| CCn | phi2 | Z4, outn | Z3, cmfb |
| CRp | phi1 | A1, crpb | A2, crpt |
| CRn | phi1 | A4, crnb | A3, crnt |

In phi2 the spines of outp, cmfb, cmfb and outn stand at -1.5, -0.5, 0.5 and 1.5 column pitches from the bank's middle, so CCp and CCn are drawn as mirror images about that middle. A met4 bar joins the two sensing sheets there, and a via stack on the axis takes cmfb down to a met2 run to the sinks' lower G strap. The run starts at phi2's left edge, so it passes under both sensing plates and both refresh plates alike. The cmfb spines of phi2 are not joined inside the bank, since the bar joins them. CRp and CRn are mirror images of each other about the middle of phi1.

The bank repeats one column with its A and Z spines at its right. So the p and n halves of phi2 do not mirror each other but follow each other, and each half has the same neighbours: Z1 (outp) stands beside Sp3's straps of crpb and cmfb, and Z3 (cmfb) beside Sn2's straps of crnt and outn. So cmfb couples to outn there as outp couples to cmfb. The same order leaves cmfb about 0.22 fF more to crnt and to crnb than to crpt and crpb, and crpb 0.50 fF more to outp than crnb has to outn. In phase 1 the refresh nets sit at vocm and dt, so the former only loads cmfb. In phase 2 crpt and crnt carry the outputs and crpb and crnb are cmfb, and the two then cancel (phase 2 row of the table below).

phi2 stands at the left so that the sinks' gates face phi1 and no output. With phi2 beside the sinks, the outn spine and plate at phi2's right edge added 0.08 fF to cmfb's coupling to outn.

The refresh nets join the A spines of the two banks on met4 tracks over the tail. Every A spine of both banks rises to the same height and every track crosses both banks, so each refresh net crosses the same spines and both outputs' spines once. crpb and crpt lie below crnt and crnb, so each top-plate track has its own bottom-plate track beside it. phi1's second vocm spine rises with the A spines, so that crnt and crnb have a spine between them as crpb and crpt have dt's.

The two-row sinks first coupled cmfb to outn 0.97 fF more than to outp, because the drain strap next to a mirror row picks up most of the coupling to that row's gates. `nmos_mirror` and `pmos_mirror` now take the drains and the middles in reverse order in every other row (see Generator change).

## Coupling of the CMFB nets

From `signoff extract signoff/integrator.toml ota`, summing every capacitor of `build/extracted/ota.spice` between the two nets. The cell before the resize is the tip of branch i12 before its sizing commit (bd2d519), extracted the same way in a scratch copy.

| Coupling | Before, p side | Before, n side | Now, p side | Now, n side |
|---|---|---|---|---|
| cmfb to outp, to outn | 1.550 fF | 2.251 fF | 2.423 fF | 2.427 fF |
| cmfb to crpt, to crnt | 0.098 fF | 0.741 fF | 0.128 fF | 0.345 fF |
| cmfb to crpb, to crnb | 1.087 fF | 1.758 fF | 1.611 fF | 1.828 fF |
| crpt to crpb, crnt to crnb | 6.785 fF | 4.548 fF | 4.911 fF | 5.020 fF |
| crpb to outp, crnb to outn | 0.461 fF | 0.442 fF | 0.564 fF | 0.066 fF |
| crpt to outp, crnt to outn | 1.027 fF | 1.096 fF | 1.932 fF | 2.009 fF |
| phase 2: cmfb, crpb and crnb to outp and crpt, to outn and crnt | 9.309 fF | 8.451 fF | 8.273 fF | 8.209 fF |

cmfb now couples to the two outputs within 0.004 fF, against 0.70 fF before. In phase 2, where the refresh capacitors stand in parallel with the sensing ones, the whole cmfb node couples to the two outputs within 0.064 fF, against 0.86 fF before. The refresh top and bottom plates differ by 0.11 fF, against 2.24 fF before. The same cell drawn with the mirrors' former strap order reads 1.943 fF and 2.912 fF from cmfb to outp and outn. With the cascodes halved (see Shorter cascodes), cmfb reads 2.424 fF and 2.427 fF.

## Area

| Figure | Value | Plan |
|---|---|---|
| Area, signoff figure `ota.area_um2` | 2,898.6 um2 (96.67 um by 29.99 um) | 1,500 um2 (architecture, Budgets, Area) |
| Wiring, signoff figure `ota.wiring_fF` | 744.0 fF | |

The cell is 93 % over the plan. It grew by 673.8 um2 from 2,224.8 um2 because the top mirror went from 15 to 23 units, the tail from 6 to 10 and the sinks from 8 to 12. The boxes of the blocks, each with its own ring, add up to 88 % of the cell:

| Part | Box | Area | Share of the cell |
|---|---|---|---|
| Top mirror, 23 units | 90.60 um by 8.90 um | 806.3 um2 | 27.8 % |
| Sinks, 12 units in two rows | 47.83 um by 13.70 um | 655.3 um2 | 22.6 % |
| Tail mirror, 10 units | 67.88 um by 6.86 um | 465.7 um2 | 16.1 % |
| Switches, two banks of four with one inverter each | 18.25 um by 9.19 um each | 335.4 um2 | 11.6 % |
| RN and RP | 5.92 um by 14.23 um, 5.09 um by 14.83 um | 159.7 um2 | 5.5 % |
| Input pair | 14.92 um by 6.86 um | 102.4 um2 | 3.5 % |
| MNCD and MPCD with their rings | 2.85 um by 4.23 um, 2.81 um by 4.59 um | 25.0 um2 | 0.9 % |
| CMFB capacitors, under the banks | 3.68 um by 3.68 um each | none of their own | |
| The band under the banks, gaps between rings, the room right of MNCD and MPCD, and the implant beyond the outer taps | | 348.8 um2 | 12.0 % |

The three mirrors take 67 % of the cell. The top mirror alone sets the width of row 1, and its 10 met2 straps take 4.2 um of its 8.9 um height.

## Wiring

From the same extraction, summing every capacitor that touches a net:

| Net | Wiring | Net | Wiring |
|---|---|---|---|
| outp | 68.6 fF | outn | 67.9 fF |
| fp | 45.6 fF | fn | 44.5 fF |
| dt | 78.7 fF | cmfb | 75.7 fF |
| inp | 9.0 fF | inn | 8.8 fF |
| crpt | 17.9 fF | crnt | 18.4 fF |
| crpb | 16.8 fF | crnb | 16.7 fF |
| phi1 | 8.1 fF | phi2 | 8.1 fF |

The outputs couple to each other by 23.1 fF. In the top mirror the drain straps come in the order D_T, D_A, D_B, GC, so outn has 11.3 fF to dt and outp 12.2 fF to ncas. cmfb carries 25.7 fF more than before, and its new parts are the larger sinks, the met2 run under the capacitors to the sinks and the bar between the sensing sheets.

## Generator change

In `pmos_mirror` and `nmos_mirror` the drain straps above a row come in the order of `-branches`, nearest the row first, and the middle straps below it likewise. The strap next to a row picks up most of the coupling to the row's gates, and the one beside GC most of GC's. The second row, the fourth and so on now take the drains and the middles in reverse order, so that with an even number of rows every branch has the same strap neighbours. Drawn alone, the OTA's sinks had 0.24 fF from G to D_B and 1.21 fF to D_A before the change, and 0.72 fF to each after it. This figure comes from Magic's extraction with signoff's settings on the sinks drawn without the rest of the cell. One-row mirrors are unchanged. Of the library's samples, `mirror_3to1` and `nmirror_2to1` have two rows and changed, and both pass DRC, LVS and extraction again. Three tcltests in `tests/leyden/nmos_mirror.test` check the order of the nearest straps in each row for both branch orders and for three rows, and they fail on the former generator.

## Shorter cascodes

The planned fault `tests/faults/ota_cascode_half_length.patch` no longer applied after the sizing commit, because its context held the former sizes. Its context now holds the current ones, and it still halves `lpc` to 0.15 um and `lnc` to 0.25 um. Applied to a scratch copy, the cell builds and passes DRC, LVS and extraction at 2,808.7 um2 and 713.4 fF, and its 262 gates are enclosed in 12 rings. RP's far end then lies right of MPCD, so vdd reaches it from MPCD's ring across and down rather than straight down.

## Schematic

No change to `schematic/ota.sch` was needed: it takes every count and size from `sizing/integrator.tcl`, and LVS matches it.

## What was run

| Run | Result |
|---|---|
| `signoff run signoff/integrator.toml --only drc,lvs,pex` | drc, lvs and pex PASS for `bias` and `ota`, SIGNOFF PARTIAL |
| `signoff run signoff/library.toml --only drc,lvs,pex` | drc, lvs and pex PASS for all 21 samples, SIGNOFF PARTIAL |
| `make check-rings` | PASS, and `ota` has 262 gates, all enclosed, in 12 rings |
| `make unit` | 318 tcltests with 0 failed, 55 Python tests OK |
| `signoff extract signoff/integrator.toml ota`, on this cell, on bd2d519 and on this cell with the former mirror generator, in scratch copies for the last two | the coupling tables above |
| the integrator run above with the cascode fault applied, in a scratch copy | drc, lvs and pex PASS, rings PASS |

The benches `ota_dc` and `ota_step` were not run on this layout, so the effect of the coupling on the output common mode was not measured, and neither the full `signoff run` nor `make test` was run.
