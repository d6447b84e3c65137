* res_100k against temperature, the kit's model and a body that keeps its tc

.include models.spice
.include res_100k.spice
.include geometry.spice

* The kit's body resistor depends on its own voltage, so ngspice makes it
* a behavioural resistor and drops tc1 and tc2 of its model card; the copy
* in xhigh_po_tc.spice carries them through temper
.include xhigh_po_tc.spice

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
