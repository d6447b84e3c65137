* res_xhigh_po with the temperature coefficients of its model card

* A copy of the kit's sky130_fd_pr__res_xhigh_po whose body value carries
* the card's tc1 and tc2 through temper. The kit's body depends on its own
* voltage, so ngspice makes it a behavioural resistor and drops tc1 and
* tc2. The voltage term here is held below 10 V across the body, where the
* kit's overflows while ngspice searches for a transient point; otherwise
* the copy is as the kit writes it. One wrapper for each of the kit's
* widths takes the place of sky130_fd_pr__res_xhigh_po_WIDTH.
.subckt xhigh_po_tc r0 r1 sub mult=1 w=1 l=1
.param leff = {l - 0.0592}
+ weff = {w - 0.056 + 2 * sw_polycd}
+ bp2 = -0.1228 bq2 = 1.304 bp22 = -0.2874 bp23 = 0.5252
+ sub1 = 1.2 sub2 = 41.26e-3 sub3 = 8.697e-3 sub4 = 24 sub5 = 39.86
+ rhead0 = {188.2 / (weff - 0.0672 * max(0.69 - w, 0) + 1.41)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs * leff / (weff - 0.0672 * max(0.69 - w, 0))}
+ efac = {1 / leff * (1 + bp22 / w + bp23 * min(0.2, leff - 0.5) * log(leff / w))}
+ rhead = {rhead0 * sw_poly_head_res * (1 + sw_mm_sky130_fd_pr__res_generic_po_head * mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1.0, 1) / sqrt(w * mult))}
+ rbody = {rbody0 * (1 + sw_mm_sky130_fd_pr__res_xhigh_po * mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1.0, 1) / sqrt(w * l * mult))}
+ tc1 = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
+ tc2 = 2.7e-6
+ tnom = 25
rend1 r0 t1 headtc r = {rhead}
rend2 t2 r1 headtc r = {rhead}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l + 2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l + 2.08} m = 0.5
rbody t1 t2 r = {rbody * (1 + tc1 * (temper - tnom) + tc2 * (temper - tnom) ** 2)
+ * (1 - bp2 + bp2 * sqrt(1 + (bq2 * min(abs(v(t1, t2)), 10) * efac) ** 2))
+ * (sub1 + sub2 * tanh(sub3 * (min(v(sub, r1) + v(sub, r1), sub4) + sub5))) / (sub1 + sub2 * tanh(sub3 * sub5))}
.model headtc r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends xhigh_po_tc

.subckt xhigh_po_tc_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub xhigh_po_tc l={l} w=0.35 mult={mult}
.ends xhigh_po_tc_0p35

.subckt xhigh_po_tc_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub xhigh_po_tc l={l} w=0.69 mult={mult}
.ends xhigh_po_tc_0p69

.subckt xhigh_po_tc_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub xhigh_po_tc l={l} w=1.41 mult={mult}
.ends xhigh_po_tc_1p41

.subckt xhigh_po_tc_2p85 r0 r1 sub mult=1 l=1
x0 r0 r1 sub xhigh_po_tc l={l} w=2.85 mult={mult}
.ends xhigh_po_tc_2p85

.subckt xhigh_po_tc_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub xhigh_po_tc l={l} w=5.73 mult={mult}
.ends xhigh_po_tc_5p73
