# OTA figures

The OTA is a fully differential folded cascode with a switched-capacitor CMFB, the cell `ota`. Its sizes are the array `ota` in `sizing/integrator.tcl`.

## Circuit

| Part | Devices | Current at tt |
|---|---|---|
| Input pair | M1 and M2, nfet_01v8, 4 fingers of 2 um by 1 um each, drawn by `nmos_pair` | 3.92 uA each |
| Top mirror | `pmos_mirror`, units of two stacks of 2 um wide pfets, source L 1 um, cascode L 0.3 um. Branches A and B (10 units each, to outn and outp), R (1 unit, the diode fed by the bias's ntop branch), T (2 units, feeding the tail) | 9.8 uA a side, 0.98 uA in R, 1.96 uA in T |
| Tail | `nmos_mirror`, units of 2 um wide nfets, L 2 um and cascode 0.5 um. D (2 units, diode) and T (8 units) | 7.84 uA |
| Sinks | `nmos_mirror` of the same units, A and B (6 units each), gated by the CMFB | 5.88 uA a side |
| Cascode gates | a diode of two cascode fingers over a res_xhigh_po for each kind, fed by the bias's ncas and pcas branches (0.98 uA each) | |
| CMFB | per side one MIM unit that senses the output and one that is refreshed, four transmission gates a phase from `switch_tg -count 4` | |

Every current comes from the bias's ntop, ncas and pcas branches, so it follows the constant-gm reference. The tail takes its current from the top mirror's T branch, so each top source carries 1.25 times the whole tail current however the bias branches are mismatched (design review R14). The tail's diode also gives the refresh voltage of the CMFB, because its units carry the sinks' unit current.

Each source device's drain-source voltage is the drop of the bias current over a resistor of the bias's own material, about 0.2 V for the pfets and 0.25 V for the nfets at tt. The bias current follows T over R (Bias figures, Hand comparisons), so the drop follows T as the saturation voltage of a device in weak inversion does, and it does not move with the resistor corner.

## Gain-drop budget

The gain drop was budgeted before the layout, from R(V) sweeps of candidate output stacks. `make ota-stacks` runs `benches/study/ota_stacks.py`, which builds the OTA from kit devices with ideal bias currents and an ideal CMFB. The currents follow the bias's reference at each condition with the resistor's temperature coefficients kept (1.0, 1.49 and 1.98 times tt, from Bias figures), and the cascode-gate resistors are the copy of res_xhigh_po that keeps them. For each candidate and condition it prints

- `gain_min_db` and `drop_pct` from a DC servo that holds the differential output at the levels of `ota_dc` (the edge and centre pairs 10 mV apart),
- each side's top-stack and bottom-stack resistances (`up_*`, `down_*`) at vocm and 0.25 V either side, swept with the other side and the tail held, and
- `stack_drop_pct`, the drop that one side's resistance (the two stacks in parallel) predicts for the differential gain.

The candidates are changes to the sizes in `sizing/integrator.tcl`.

| Candidate | Change | tt (1.8 V, 27 C) | ss (1.62 V, 125 C, res high) | ff_hot (1.62 V, 125 C, res low) |
|---|---|---|---|---|
| long | cascodes 2 um, pfet source drop 0.25 V | 80.0 dB, 11.1 % | 68.2 dB, 68.9 % | 64.1 dB, 78.2 % |
| medium | cascodes 1 um, pfet source drop 0.25 V | 76.8 dB, 12.1 % | 70.3 dB, 44.3 % | 68.3 dB, 50.7 % |
| short (chosen) | pfet cascode 0.3 um, nfet cascode 0.5 um | 66.2 dB, 4.2 % | 64.9 dB, 11.3 % | 63.5 dB, 11.4 % |
| short_vocm | short, vocm 0.85 V | 66.2 dB, 3.6 % | 64.7 dB, 11.8 % | 63.3 dB, 12.0 % |
| wide_sinks | short, nfet units 4 um wide, nfet source drop 0.2 V | 65.7 dB, 3.6 % | 64.9 dB, 8.6 % | 63.4 dB, 8.4 % |
| small_tail | short with the first currents (ntop 3 copies, A and B 6 units, tail 4, sinks 4, pfets 4 um wide) | 63.0 dB, 4.1 % | 62.3 dB, 10.4 % | 60.9 dB, 10.6 % |

Each figure is the least gain and the drop from `make ota-stacks` on commit 18f384e ("OTA study: the first currents as a candidate; the halved-cascode fault on the gain row"), whose sizes are the design. For every short candidate, the drop predicted from one side's R(V) agrees with the servo's within 1.1 points. For long and medium at ss and ff_hot the prediction reads up to 12 points below the servo's, which was not analysed further.

Long cascodes give gain to spare but the largest drop. At ss the long pfet cascode's resistance falls from 261 MOhm at vocm to 24 MOhm 0.25 V above it, because its drain-source voltage shrinks to about 0.25 V there, and the nfet stack's falls from 162 MOhm to 68 MOhm 0.25 V below. The short pfet cascode sets a lower resistance at the top (29 MOhm at ss) that changes almost linearly with the output, so it dominates each side and the two sides' changes nearly cancel in the differential gain. What remains is the bottom stack's bow near its saturation edge (58 MOhm, 111 MOhm and 138 MOhm at ss).

`short` is the design. `wide_sinks` takes 3 points off the drop at ss and ff_hot, but doubles the area of the tail and the sinks, and the ota_gain_drop row stays unmet with either. `small_tail` was the first design, whose tail of 5.9 uA slewed too slowly for the step rows on the extracted layout (see Step).

The 2 % of the ota_gain_drop row is out of reach at ss and at the hot crossing for this topology at 1.62 V. Each side's resistance would have to stay within about 4 % of a straight line over 0.25 V either side of vocm, while the 0.57 V left between the upper edge and vdd (and the 0.55 V below the lower edge) keeps every cascode within about 0.15 V of its saturation edge at one end. Gain-boosted cascodes raise each stack's resistance but not its relative bow, so they help only together with a linear element that then sets the gain. For 60 dB with the input pair's 59 uS that element is about 17 MOhm a side, some 8,000 squares of res_xhigh_po a side, about 5,000 um2 for the two, three times the OTA's area plan.
