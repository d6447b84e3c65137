* Input offset of the pair samples

* Each pair carries the OTA's 12 uA tail, with its drains held 0.3 V below
* vdd and GA at the OTA input common mode of 1.2 V. An ideal servo moves
* GB until the two drain currents are equal; the offset is V(GB) - V(GA).
Vga ga 0 1.2

Itail1 s1 0 12u
Vda1 da1 0 {vdd - 0.3}
Vdb1 db1 0 {vdd - 0.3}
Bgb1 gb1 0 V = 1.2 + 1e9 * (i(Vdb1) - i(Vda1))
X1 da1 db1 ga gb1 s1 0 pair_1row

Itail2 s2 0 12u
Vda2 da2 0 {vdd - 0.3}
Vdb2 db2 0 {vdd - 0.3}
Bgb2 gb2 0 V = 1.2 + 1e9 * (i(Vdb2) - i(Vda2))
X2 da2 db2 ga gb2 s2 0 pair_2row

.control
op
let offset1 = (v(gb1) - v(ga)) * 1e3
let offset2 = (v(gb2) - v(ga)) * 1e3
let mismatch1 = (i(Vda1) - i(Vdb1)) / i(Vda1) * 100
let mismatch2 = (i(Vda2) - i(Vdb2)) / i(Vda2) * 100
echo "offset_1row_mv = $&offset1"
echo "offset_2row_mv = $&offset2"
echo "balance_1row_pct = $&mismatch1"
echo "balance_2row_pct = $&mismatch2"
.endc
.end
