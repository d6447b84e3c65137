# OTA layout

The block's folded-cascode OTA with its switched-capacitor CMFB is the cell `ota`, drawn by `layout/cells/ota.tcl` from the library's generators, with its schematic in `schematic/ota.sch` and its sizes in the array `ota` of `sizing/integrator.tcl`. The figures below come from runs on 2026-12-22 on the working tree of the commit that drew the CMFB switches as two banks of `switch_tg -count 4` (branch h_sw). The cell was first drawn with eight single switches, at 2,546.2 um2. No bench of the OTA exists yet, so this report covers the layout only.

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

The cell is four rows, from the top, with RN and RP standing right of rows 2 and 3:

| Row | Contents, left to right | Height |
|---|---|---|
| 1 | top mirror, `pmos_mirror` with one row of 15 units, branch R drawn as the diode (`-diode R`), and MPCD in its n-tap ring | 10.90 um |
| 2 | tail mirror, `nmos_mirror` BBAABB with its diode branch D, and MNCD in its p-tap ring | 6.86 um |
| 3 | input pair, `nmos_pair` ABBA, the phi1 bank and the phi2 bank | 9.19 um |
| 4 | sinks, `nmos_mirror` ABBAABBA | 7.28 um |
| 2 and 3 | RN and RP, level with the banks' bottom | 14.23 um and 14.83 um |

Each bank is one `switch_tg -count 4` with its own inverter. Its columns, left to right, are the switches below, with the nets of their A and Z:

| Bank | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|
| phi1 | Sp1: crpb, dt | Sp0: crpt, vocm | Sn0: crnt, vocm | Sn1: crnb, dt |
| phi2 | Sp2: crpt, outp | Sp3: crpb, cmfb | Sn3: crnb, cmfb | Sn2: crnt, outn |

A p-tap ring keeps 0.27 um (difftap.3) from another p-tap ring and 0.13 um (difftap.11) from an nwell. The banks' boxes end in the nwell of their n-tap ring at the top and at the left, so they sit 0.13 um from the tail and the pair. Abutting rings are refused by the contact spacing of their taps, so the p-tap rings are joined on met1 across their gaps instead. Every nwell within 1.27 um (nwell.2a) of another is joined to it: MPCD's to the top mirror's, and the two banks' by an nwell between them.

RN and RP are 14.2 um and 14.8 um tall, so they only fit beside two rows, and rows 2 and 3 are the only pair of rows whose other parts leave room for them. Row 1, the top mirror with MPCD at its right, sets the width at 63.65 um, 0.28 um more than row 3. Row 4 has 8 um to spare at the right.

In each bank the two switches on vocm or on cmfb are neighbours, joined on met2 across the gap between their straps. dt runs from the top mirror's T drain down through the tail's G strap to phi1's first Z spine, and phi1's fourth Z spine rises to the same strap. The outputs run from the top mirror's drains down phi2's outer Z spines to the sinks' drains, and cmfb runs down phi2's second Z spine to the sinks' gates. The sensing capacitors sit low over RN and RP, reached from below by the sinks' drain straps run out to the right, and joined to cmfb by one met4 track from phi2. The refresh capacitors sit above them. Each refresh net joins the A spines of the two banks on a met4 track, and rises from its phi1 spine on met4 to its capacitor. The four tracks rise in turn from left to right, each to a lower level than the last, so that none crosses another. vdd reaches RP's bottom on met4 down the right edge of RP, 0.4 um (met4.5b) from the capacitors' sheets.

## Area

| Figure | Value | Plan |
|---|---|---|
| Area, signoff figure `ota.area_um2` | 2,224.8 um2 (63.78 um by 34.89 um) | 1,500 um2 (architecture, Budgets, Area) |
| Wiring, signoff figure `ota.wiring_fF` | 570.7 fF | |

The cell is 48 % over the plan, and 321.4 um2 (12.6 %) smaller than with eight single switches. The boxes of the blocks, each with its own ring, add up to 90 % of the cell:

| Part | Box | Area | Share of the cell |
|---|---|---|---|
| Top mirror, 15 units | 60.84 um by 10.90 um | 663.2 um2 | 29.8 % |
| Sinks, 8 units | 55.64 um by 7.28 um | 405.1 um2 | 18.2 % |
| Switches, two banks of four with one inverter each | 18.25 um by 9.19 um each | 335.4 um2 | 15.1 % |
| Tail mirror, 6 units | 43.40 um by 6.86 um | 297.7 um2 | 13.4 % |
| RN and RP | 5.92 um by 14.23 um, 5.09 um by 14.83 um | 159.7 um2 | 7.2 % |
| Input pair | 14.92 um by 6.86 um | 102.4 um2 | 4.6 % |
| MNCD and MPCD with their rings | 2.85 um by 4.23 um, 2.81 um by 6.59 um | 30.6 um2 | 1.4 % |
| CMFB capacitors, over RN and RP | 3.68 um by 3.68 um each | none of their own | |
| Gaps between rings, the room to spare in rows 1, 2 and 4 and beside the pair, and the implant beyond the outer taps | | 230.7 um2 | 10.4 % |

The switches' share fell from 731.2 um2 to 335.4 um2. A bank of four is 2.2 times smaller than four single switches, because it has one inverter, two rings, and two spines a switch instead of four. The cell is now set by the top mirror, the sinks and the tail, which take 61 % of it, and by the height of RN and RP. In the top mirror 4 um of the 10.9 um row height is diffusion, and ten met2 straps take another 4.2 um, so a mirror that drops the straps of branches absent from a row is the next place to win area back.

## Wiring

From `signoff extract signoff/integrator.toml ota`, summing every capacitor that touches a net:

| Net | Wiring | Net | Wiring |
|---|---|---|---|
| outp | 51.2 fF | outn | 45.4 fF |
| fp | 38.5 fF | fn | 37.8 fF |
| dt | 54.7 fF | cmfb | 50.0 fF |
| inp | 9.0 fF | inn | 8.7 fF |
| crpt | 17.4 fF | crnt | 15.5 fF |
| crpb | 18.1 fF | crnb | 13.8 fF |
| phi1 | 8.2 fF | phi2 | 8.3 fF |

The outputs couple to each other by 14.2 fF along their adjacent straps in the top mirror and the sinks. outp carries 5.8 fF more than outn, mostly from its neighbours ncas (8.6 fF) in the top mirror and pcas (7.4 fF) in the sinks, against 7.2 fF from dt on outn. The refresh nets of the p side carry 1.9 fF (top plates) and 4.3 fF (bottom plates) more than those of the n side, because their tracks run on to RP, past RN. With eight single switches the outputs carried 54.1 fF and 49.3 fF, dt 63.7 fF and cmfb 59.4 fF.

## Schematic against the provisional netlist

The schematic has the devices, sizes and connections of the provisional netlist that the benches started from, with two changes. The sensing capacitors CCp and CCn have their top plate (met4) on cmfb and their bottom plate (met3) on the output, because the outputs reach them on met3 from the sinks and cmfb reaches them on met4. The bottom plate's parasitic capacitance therefore loads the outputs and not cmfb. The four switches of each clock share one inverter, I1N and I1P for phi1 with its output phi1b, and I2N and I2P for phi2 with phi2b, in place of one inverter a switch. The inverters are the generator's default 0.42 um and 0.84 um at 0.15 um, and each now drives the gates of four 0.84 um pfets. The switches keep their names and their connections. No size in `sizing/integrator.tcl` had to change.

## Generator changes

Three small extensions were made when the cell was added, each with tcltests in `tests/leyden/`:

- `pmos_mirror` and `nmos_mirror` take `-diode NAME`, which runs that branch's drains to the G strap and leaves out its drain strap. The top mirror and the tail mirror each lose one strap, about 0.42 um of row height.
- `mim_plain` draws the C3 block of `switch_boot` on its own, placeable by `leyden::place`.
- `nmos_pair`, the mirrors and `switch_tg` return every met2 strap of each net (`straps`).

For the banks, `switch_tg` takes `-count` (1 to 8) and returns its spines and rings. A count of 1 draws the same single switch as before. With 2 to 8 it draws a bank, and it refuses a device wider than 25.28 um in a bank, whose rings must reach the middle of every diffusion. Every sample cell of the library was rebuilt and compared with its GDS from before the change by a layer XOR, and all 21 were identical, as was `bias`.

## Shorter cascodes

The planned fault that halves the cascode lengths changes the top mirror, the tail, the sinks and both replicas. With `lpc` at 0.15 um and `lnc` at 0.25 um in a scratch copy, the cell still builds and passes DRC, LVS and extraction at 2,219.4 um2 and 551.7 fF. The sinks then end 4 um sooner, short of phi2's outn spine, so outn lands on the sinks' drain strap where it is run out to the right. RN's ring joins the sinks' ring round their corner on met1 for the same reason.

## What was run

| Run | Result |
|---|---|
| `make layouts netlists`, and a layer XOR of every sample and `bias` against its GDS from before the change | all identical |
| `make check-rings` | PASS; `ota` has 196 gates, all enclosed, in 12 rings |
| `make unit` | 315 tcltests with 0 failed, 55 Python tests OK |
| `signoff run signoff/integrator.toml --only drc,lvs,pex` | drc, lvs and pex PASS for `bias` and `ota` (46 devices and 12 ports match), SIGNOFF PARTIAL |
| `signoff run signoff/library.toml --only drc,lvs,pex` | drc, lvs and pex PASS for all 21 samples, SIGNOFF PARTIAL |
| the same integrator run with `lpc` 0.15 um and `lnc` 0.25 um, in a scratch copy | drc, lvs and pex PASS |
| in a scratch copy, banks of 2 (`-nf 2 -l 0.3`), 8, and 8 at the widest devices (25.28 um, `-nf 3`), each against a hand-written netlist, and the ring-closure check on them | drc, lvs and pex PASS, rings PASS |

The benches `ota_dc` and `ota_step` are not written yet, so no figure of the OTA's gain, settling or CMFB was measured, and neither the full `signoff run` nor `make test` was run.
