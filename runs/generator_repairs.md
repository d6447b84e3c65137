# Generator repairs: tap strips and row ends

A review built six random in-range draws of every generator with `signoff run --only drc,lvs,pex` on a copy of the project. All 42 passed LVS, extraction and the ring-closure check, and six failed DRC. The repairs below were judged on the commit that made them ("Generators: tap strips where latch-up needs them, ring reach, and row ends clear of npc.2") with `signoff run signoff/library.toml`, which ended SIGNOFF PASS, and with the generator tests of `make unit`.

## The failing draws

| Generator | Options | Rule | Now |
|---|---|---|---|
| `mos` | `-type pfet -w 58.095 -l 5.915 -nf 6` | LU.3 | one tap strip; the sample cell `mos_p58` |
| `mos` in `guard_ring` | mos `-type pfet -w 0.46 -l 2.545 -nf 54`, ring `-space 19.635 -width 2.09` | LU.3 | refused, `-space` above 4.88 um (tcltest `latchup-ring-far`) |
| `mos` in `guard_ring` | mos `-type nfet -w 0.42 -l 1.52 -nf 11`, ring `-space 12.04 -width 10` | LU.2 | refused, as above (tcltest `latchup-ring-wide`) |
| `nmos_pair` | `-w 39.47 -l 0.15 -nf 88 -pattern {ABBA BAAB}` | LU.2 | two strips a row; the sample cell `pair_long` |
| `nmos_pair` | `-w 36.31 -l 0.47 -nf 84 -pattern {BAB AAB BAA BAB}` | LU.2 | two strips a row (tcltests `latchup-strips-pair_tall` and `latchup-pair-symmetry-tall`) |
| `nmos_pair` | `-w 2.275 -l 0.15 -nf 64 -pattern {BBAAABAB BABAAABB} -origin {22.505 -66.255}` | npc.2 | row ends repaired; the sample cell `pair_npc` |

The two refused rings would have their contacts more than 5 um from their box, and no generator can count on such a ring to reach its diffusion. Both draws were rebuilt with their rings at `-space 4.88`, one with its width of 10 um, and passed DRC.

## Row ends

The dummy pad at each row end holds exactly one contact cut, 0.28 um of poly from the gate bar. The bar's contact cuts fall on Magic's grid, so the gap between the two nitride poly cuts was 0.24 um plus 0 to 0.03 um, and a gap from 0.26 um to 0.27 um is neither merged by Magic nor legal under npc.2. Each bar's contact now stops 0.03 um short at the end that faces a pad, so the gap is at least 0.27 um wherever the cuts fall. A bar as short as its contact grows by the same 0.03 um away from the pad.

This moves the contact cuts in the gate bars of every row cell. In the sample cells `pair_1row`, `pair_2row`, `mirror_4to3`, `mirror_3to1`, `tg_1x`, `tg_2x`, `boot_1x` and `boot_2x`, the GDS written by the commit before differs from the new one only in licon cuts on poly and in the nitride poly cut, and in `tg_1x`, `tg_2x`, `boot_1x` and `boot_2x` also in the poly of the bars as short as their contact. The `mos` and `mim_array` samples are unchanged. Both GDS files were compared layer by layer with KLayout.

## What the strips cost

A strip adds 1.24 um to the width of its row (the column drawn twice, two diffusion-to-tap spaces and the tap), and nothing to its height, so the area without strips is the area with them less 1.24 um times the strips a row and the cell's height. The areas of the two samples are `CELL.area_um2` of the library run; the third draw is not a sample, and its area is the ring's bounding box that `nmos_pair` returns.

| Draw | Strips | Area with them | Area without them | Cost |
|---|---|---|---|---|
| `mos_p58`, pfet 6 x 58.095 um / 5.915 um | 1 | 2431.0 um2 | 2355.8 um2 | 75 um2, 3.2 % |
| `pair_long`, 2 rows of 44 fingers of 39.47 um | 4 | 4113.7 um2 | 3895.9 um2 | 218 um2, 5.3 % |
| `nmos_pair` of 36.31 um / 0.47 um, 4 rows | 8 | 6608.8 um2 | 6206.8 um2 | 402 um2, 6.1 % |

Every other sample cell has no strip, because its ring reaches all of its diffusion. The tcltests `latchup-strips-mos_short`, `latchup-strips-mos_small`, `latchup-strips-pair_wide` and `latchup-strips-pair_small` hold that for draws that need none.

## Ranges that the draws never reached

| Range end | Case |
|---|---|
| `mos -nf` 100 | tcltests `mos-limit-nf_most` (0.42 um) and `latchup-strips-mos_wide` (100 um, with strips) |
| `switch_tg -nf` 50 | tcltest `latchup-upper-tg_nf50` |
| `switch_boot -nf` 50 | tcltest `latchup-upper-boot_nf50` |
| `switch_boot -cunit` 30 | tcltests `latchup-upper-boot_cunit30` and `switch-bbox-big` (64 units of 30 um) |
| `mim_array -unit` 30 | tcltest `latchup-upper-mim_unit30` |
| `nmos_pair -nf` 200 | tcltest `latchup-upper-pair_nf200` |

The tcltests check what is drawn and where, not the rules. DRC of such sizes was run apart, outside CI: 35 random draws of `mos` in `guard_ring`, `nmos_pair`, `pmos_mirror`, `switch_tg` and `switch_boot` with `signoff run --only drc` on the repairing commit. Every valid draw passed. Two draws of `pmos_mirror` were not drawn, because the draw script asked for a pattern whose unit counts did not match its branches and the generator refused it.
