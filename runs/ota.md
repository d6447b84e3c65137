# OTA figures

The OTA is a fully differential folded cascode with a switched-capacitor CMFB, the cell `ota`. Its sizes are the array `ota` in `sizing/integrator.tcl`.

## Circuit

| Part | Devices | Current at tt |
|---|---|---|
| Input pair | M1 and M2, nfet_01v8, 4 fingers of 2 um by 1 um each, drawn by `nmos_pair` | 2.94 uA each |
| Top mirror | `pmos_mirror`, units of two stacks of 4 um wide pfets, source L 1 um, cascode L 0.3 um. Branches A and B (6 units each, to outn and outp), R (1 unit, the diode fed by the bias's ntop branch), T (2 units, feeding the tail) | 8.82 uA a side, 1.47 uA in R, 2.94 uA in T |
| Tail | `nmos_mirror`, units of 2 um wide nfets, L 2 um and cascode 0.5 um. D (2 units, diode) and T (4 units) | 5.88 uA |
| Sinks | `nmos_mirror` of the same units, A and B (4 units each), gated by the CMFB | 5.88 uA a side |
| Cascode gates | a diode of two cascode fingers over a res_xhigh_po for each kind, fed by the bias's ncas and pcas branches (0.98 uA each) | |
| CMFB | per side one MIM unit that senses the output and one that is refreshed, four transmission gates from `switch_tg` | |

Every current comes from the bias's ntop, ncas and pcas branches, so it follows the constant-gm reference. The tail takes its current from the top mirror's T branch, so each top source carries 1.5 times the whole tail current however the bias branches are mismatched (design review R14). The tail's diode also gives the refresh voltage of the CMFB, because its units carry the sinks' unit current.

Each source device's drain-source voltage is the drop of the bias current over a resistor of the bias's own material, about 0.2 V for the pfets and 0.25 V for the nfets at tt. The bias current follows T over R (Bias figures, Hand comparisons), so the drop follows T as the saturation voltage of a device in weak inversion does, and it does not move with the resistor corner.

## Gain-drop budget

The gain drop was budgeted before the layout, from R(V) sweeps of candidate output stacks. `make ota-stacks` runs `benches/study/ota_stacks.py`, which builds the OTA from kit devices with ideal bias currents and an ideal CMFB. The currents follow the bias's reference at each condition with the resistor's temperature coefficients kept (1.0, 1.49 and 1.98 times tt, from Bias figures), and the cascode-gate resistors are the copy of res_xhigh_po that keeps them. For each candidate and condition it prints

- `gain_min_db` and `drop_pct` from a DC servo that holds the differential output at the levels of `ota_dc` (the edge and centre pairs 10 mV apart),
- each side's top-stack and bottom-stack resistances (`up_*`, `down_*`) at vocm and 0.25 V either side, swept with the other side and the tail held, and
- `stack_drop_pct`, the drop that one side's resistance (the two stacks in parallel) predicts for the differential gain.

The candidates are changes to the sizes in `sizing/integrator.tcl`.

| Candidate | Change | tt (1.8 V, 27 C) | ss (1.62 V, 125 C, res high) | ff_hot (1.62 V, 125 C, res low) |
|---|---|---|---|---|
| long | cascodes 2 um, pfet source drop 0.25 V | 77.3 dB, 10.6 % | 70.3 dB, 48.1 % | 67.9 dB, 56.0 % |
| medium | cascodes 1 um, pfet source drop 0.25 V | 74.0 dB, 11.7 % | 69.4 dB, 34.3 % | 67.8 dB, 38.7 % |
| short (chosen) | pfet cascode 0.3 um, nfet cascode 0.5 um | 63.0 dB, 4.1 % | 62.3 dB, 10.4 % | 60.9 dB, 10.6 % |
| short_vocm | short, vocm 0.85 V | 62.9 dB, 3.7 % | 62.2 dB, 10.0 % | 60.8 dB, 10.2 % |
| wide_sinks | short, nfet units 4 um wide, nfet source drop 0.2 V | 62.4 dB, 3.6 % | 62.2 dB, 7.9 % | 60.7 dB, 7.9 % |

Each figure is the least gain and the drop from the run of `make ota-stacks` on the commit that added the study. The drop predicted from one side's R(V) agrees with the servo's within 0.9 points everywhere.

Long cascodes give gain to spare but the largest drop. At ss the long pfet cascode's resistance falls from 261 MOhm at vocm to 60 MOhm 0.25 V above it, because its drain-source voltage shrinks to about 0.25 V there, and the nfet stack's falls from 149 MOhm to 62 MOhm 0.25 V below. The short pfet cascode sets a lower resistance at the top (27 MOhm at ss) that changes almost linearly with the output, so it dominates each side and the two sides' changes nearly cancel in the differential gain. What remains is the bottom stack's bow near its saturation edge (56 MOhm to 103 MOhm to 129 MOhm at ss).

`short` is the design. `wide_sinks` takes 2.5 points more off the drop at ss and ff_hot, but doubles the area of the tail and the sinks, and the ota_gain_drop row stays unmet with either.

The 2 % of the ota_gain_drop row is out of reach at ss and at the hot crossing for this topology at 1.62 V. Each side's resistance would have to stay within about 4 % of a straight line over 0.25 V either side of vocm, while the 0.57 V left between the upper edge and vdd (and the 0.55 V below the lower edge) keeps every cascode within about 0.15 V of its saturation edge at one end. Gain-boosted cascodes raise each stack's resistance but not its relative bow, so they help only together with a linear element that then sets the gain. For 60 dB with the input pair's 59 uS that element is about 17 MOhm a side, some 8,000 squares of res_xhigh_po a side, about 5,000 um2 for the two, three times the OTA's area plan.
