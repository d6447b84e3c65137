# OTA layout

The block's folded-cascode OTA with its switched-capacitor CMFB is the cell `ota`, drawn by `layout/cells/ota.tcl` from the library's generators, with its schematic in `schematic/ota.sch` and its sizes in the array `ota` of `sizing/integrator.tcl`. The figures below come from runs on 2026-12-21 on the working tree of the commit that added the cell. No bench of the OTA exists yet, so this report covers the layout only.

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

Every port is labelled on met2 at the left end of a strap of its net.

## Floorplan

The cell is four rows, from the top:

| Row | Contents, left to right | Height |
|---|---|---|
| 1 | top mirror, `pmos_mirror` with one row of 15 units, branch R drawn as the diode (`-diode R`) | 10.90 um |
| 2 | input pair, `nmos_pair` ABBA, and the tail mirror, `nmos_mirror` BBAABB with its diode branch D | 6.86 um |
| 3 | MNCD in its p-tap ring and the sinks, `nmos_mirror` ABBAABBA | 7.28 um |
| 4 | RN, the eight switches Sn1 Sn3 Sn2 Sn0 Sp0 Sp2 Sp3 Sp1, MPCD in its n-tap ring, and RP | 16.07 um |

A p-tap ring keeps 0.27 um (difftap.3) from another p-tap ring and 0.13 um (difftap.11) from an nwell. Abutting rings are refused by the contact spacing of their taps, so the p-tap rings of rows 2 and 3 and RN's are joined on met1 across their gaps instead.

Each mirror is one row, because a second row would bring a met3 spine for every net. The top mirror takes its branches in the order T, A, B, R, so that the straps of each output and of each folding node have a neighbour of the other side on one edge and a bias net on the other. The switches are placed so that neighbours sharing a net or a clock face each other, and those nets, vdd and vss run straight across on met2.

The four CMFB capacitors are `mim_plain` units of 3.4 um. The sensing capacitors sit over the top of RN and RP, with their sheets on cmfb at the level of the switches' upper Z straps. The refresh capacitors sit over the bottom of RN and RP, with their sheets at the level of the switches' lowest A straps. Vertical runs on met3 carry the nets between the rows. Those that come down to the switches land at the left ends of a switch's straps, one run to a switch, so that no two runs meet. Met4 carries cmfb, the two refresh top plates and the two clocks along the switch row.

## Area

| Figure | Value | Plan |
|---|---|---|
| Area, signoff figure `ota.area_um2` | 2,546.2 um2 (60.97 um by 41.77 um) | 1,500 um2 (architecture, Budgets, Area) |
| Wiring, signoff figure `ota.wiring_fF` | 657.9 fF | |

The cell is 70 % over the plan. The boxes of the blocks, each with its own ring, add up to 94 % of the cell:

| Part | Box | Area | Share of the cell |
|---|---|---|---|
| Switches, eight `switch_tg` with their inverters | 5.69 um by 16.07 um each | 731.2 um2 | 28.7 % |
| Top mirror, 15 units | 60.84 um by 10.90 um | 663.2 um2 | 26.0 % |
| Sinks, 8 units | 55.64 um by 7.28 um | 405.1 um2 | 15.9 % |
| Tail mirror, 6 units | 43.40 um by 6.86 um | 297.7 um2 | 11.7 % |
| Input pair | 14.92 um by 6.86 um | 102.4 um2 | 4.0 % |
| RN and RP | 5.92 um by 14.23 um, 5.09 um by 14.83 um | 159.7 um2 | 6.3 % |
| MNCD and MPCD with their rings | 2.85 um by 4.23 um, 2.81 um by 6.59 um | 30.6 um2 | 1.2 % |
| CMFB capacitors, over RN and RP | 3.68 um by 3.68 um each | none of their own | |
| Gaps between rings, the spare width of rows 2 to 4 and the implant beyond the outer taps | | 156.3 um2 | 6.1 % |

Most of the area is in the generators' blocks, not in the composition. Each switch has its own inverter, two rings and four met3 spines for a transistor row about 2 um wide, so the eight minimum switches alone take half the plan. In the top mirror 4 um of the 10.9 um row height is diffusion, and ten met2 straps take another 4.2 um. A generator that draws several switches with one inverter for each clock inside one pair of rings would be the first place to win area back, and then a mirror that drops the straps of branches absent from a row.

## Wiring

From `signoff extract signoff/integrator.toml ota`, summing every capacitor that touches a net:

| Net | Wiring | Net | Wiring |
|---|---|---|---|
| outp | 54.1 fF | outn | 49.3 fF |
| fp | 37.6 fF | fn | 36.7 fF |
| dt | 63.7 fF | cmfb | 59.4 fF |
| inp | 9.0 fF | inn | 8.9 fF |

The outputs couple to each other by 13.9 fF along their adjacent straps in the top mirror and the sinks. Most of the remaining 4.8 fF between outp and outn comes from the sinks, where outp's strap borders the pcas strap (7.6 fF) and outn's borders the transistor row. Before the top mirror's branches were reordered, outp and outn differed by 9.3 fF and fp and fn by 5.5 fF.

## Schematic against the provisional netlist

The schematic has the devices, sizes and connections of the provisional netlist that the benches started from, with one change. The sensing capacitors CCp and CCn have their top plate (met4) on cmfb and their bottom plate (met3) on the output, because the outputs reach them on met3 from the sinks and cmfb runs along the switches on met4. The bottom plate's parasitic capacitance therefore loads the outputs and not cmfb. The switches' inverters are the generator's default 0.42 um and 0.84 um at 0.15 um, as in the provisional netlist. No size in `sizing/integrator.tcl` had to change.

## Generator changes

Three small extensions were made for this cell, each with tcltests in `tests/leyden/`:

- `pmos_mirror` and `nmos_mirror` take `-diode NAME`, which runs that branch's drains to the G strap and leaves out its drain strap. The top mirror and the tail mirror each lose one strap, about 0.42 um of row height.
- `mim_plain` draws the C3 block of `switch_boot` on its own, placeable by `leyden::place`.
- `nmos_pair`, the mirrors and `switch_tg` return every met2 strap of each net (`straps`).

Every sample cell of the library was rebuilt and compared with its GDS from before the changes by a layer XOR, and all 22 were identical.

## Shorter cascodes

The planned fault that halves the cascode lengths changes the top mirror, the tail, the sinks and both replicas. With `lpc` at 0.15 um and `lnc` at 0.25 um in a scratch copy, the cell still builds and passes DRC, LVS and extraction at 2,499.6 um2 and 637.5 fF. The first drawing did not, because the shorter sinks ended over MPCD and no longer reached RP. MPCD now keeps a p-tap ring's distance from the sinks, and outp reaches its sensing capacitor on a strap run out beyond the sinks.

## What was run

| Run | Result |
|---|---|
| `make layouts netlists`, and a layer XOR of every sample against its GDS from before the generator changes | all identical |
| `make check-rings` | PASS; `ota` has 232 gates, all enclosed, in 24 rings |
| `make unit` | 296 tcltests with 0 failed, 45 Python tests OK |
| `signoff run signoff/integrator.toml --only drc,lvs,pex` | drc, lvs and pex PASS for `bias` and `ota` (58 devices and 12 ports match), SIGNOFF PARTIAL |
| `signoff run signoff/library.toml --only drc,lvs,pex` | drc, lvs and pex PASS, SIGNOFF PARTIAL |
| the same integrator run with `lpc` 0.15 um and `lnc` 0.25 um, in a scratch copy | drc, lvs and pex PASS |

The benches `ota_dc` and `ota_step` are not written yet, so no figure of the OTA's gain, settling or CMFB was measured, and neither the full `signoff run` nor `make test` was run.
