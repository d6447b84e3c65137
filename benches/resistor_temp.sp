* res_100k against temperature, the kit's model and a body that keeps its tc

.include models.spice
.include res_100k.spice
.include geometry.spice

* The kit's body resistor depends on its own voltage, so ngspice makes it
* a behavioural resistor and drops tc1 and tc2 of its model card. This
* copy of the model's body and heads carries the card's tc1 and tc2
* through temper instead. At 0.1 V its voltage terms move the body by
* less than 1e-5, so the copy leaves them out.
.subckt xhigh_po_tc r0 r1 sub w=1 l=1
.param leff = {l - 0.0592}
+ weff = {w - 0.056 + 2 * sw_polycd - 0.0672 * max(0.69 - w, 0)}
+ rhead = {188.2 / (weff + 1.41) * sw_poly_head_res}
+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs * leff / weff}
+ tc1 = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
+ tc2 = 2.7e-6
+ tnom = 25
rend1 r0 t1 headtc r = {rhead}
rend2 t2 r1 headtc r = {rhead}
rbody t1 t2 r = {rbody * (1 + tc1 * (temper - tnom) + tc2 * (temper - tnom) ** 2)}
.model headtc r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends xhigh_po_tc

* Both at 0.1 V, B and the ring at ground; cold is -40 C, room 27 C and
* hot 125 C
Vkit kit 0 0.1
Xkit kit 0 0 res_100k
Vcopy copy 0 0.1
Xcopy copy 0 0 xhigh_po_tc w={w} l={l}

.control
set num_threads=1
option temp=-40
op
let kit = v(kit) / -i(Vkit) / 1e3
let copy = v(copy) / -i(Vcopy) / 1e3
echo "kit_cold_kohm = $&kit"
echo "copy_cold_kohm = $&copy"
option temp=27
op
let kit = v(kit) / -i(Vkit) / 1e3
let copy = v(copy) / -i(Vcopy) / 1e3
echo "kit_room_kohm = $&kit"
echo "copy_room_kohm = $&copy"
option temp=125
op
let kit = v(kit) / -i(Vkit) / 1e3
let copy = v(copy) / -i(Vcopy) / 1e3
echo "kit_hot_kohm = $&kit"
echo "copy_hot_kohm = $&copy"
.endc
.end
