* Library sample on-currents

* nfets: gate and drain at vdd
Vdn1 dn1 0 {vdd}
Xn1 dn1 dn1 0 0 mos_n1
Vdn4 dn4 0 {vdd}
Xn4 dn4 dn4 0 0 mos_n4

* pfets: gate and drain at ground, source and body at vdd
Vsup sup 0 {vdd}
Vdp1 dp1 0 0
Xp1 dp1 dp1 sup sup mos_p1
Vdp4 dp4 0 0
Xp4 dp4 dp4 sup sup mos_p4

.control
* Total widths in um, as in sizing/library.tcl
let wn1 = 1.0
let wn4 = 4.0
let wp1 = 2.0
let wp4 = 4.0
op
let n1 = -i(Vdn1) * 1e6 / wn1
let n4 = -i(Vdn4) * 1e6 / wn4
let p1 = i(Vdp1) * 1e6 / wp1
let p4 = i(Vdp4) * 1e6 / wp4
echo "n1_on_ua_um = $&n1"
echo "n4_on_ua_um = $&n4"
echo "p1_on_ua_um = $&p1"
echo "p4_on_ua_um = $&p4"
.endc
.end
