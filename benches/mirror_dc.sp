* Ratio and output resistance of the mirror samples

* Each mirror is a stacked-diode cascode: G on the reference's middle node,
* GC on its drain, and the reference current sunk from D_ref. The output
* follows D_ref through an ideal buffer plus a step dv, and the output
* resistance comes from dv = -0.1 V and +0.1 V.
Vsup sup 0 {vdd}

Iref1 dref1 0 12u
X1 dref1 dout1 mref1 mout1 mref1 dref1 sup sup mirror_4to3
Eout1 x1 0 dref1 0 1
Vdv1 x1 y1 0
Vout1 y1 dout1 0

Iref2 dref2 0 10u
X2 dref2 dout2 mref2 mout2 mref2 dref2 sup sup mirror_3to1
Eout2 x2 0 dref2 0 1
Vdv2 x2 y2 0
Vout2 y2 dout2 0

.control
* Currents out of each output at dv = 0, -0.1 V and +0.1 V
op
let a1 = -i(Vout1)
let a2 = -i(Vout2)
set ratio1 = "$&a1"
set ratio2 = "$&a2"
alter Vdv1 dc = -0.1
alter Vdv2 dc = -0.1
op
let b1 = -i(Vout1)
let b2 = -i(Vout2)
set low1 = "$&b1"
set low2 = "$&b2"
alter Vdv1 dc = 0.1
alter Vdv2 dc = 0.1
op
let c1 = -i(Vout1)
let c2 = -i(Vout2)

let error1 = ($ratio1 / (12e-6 * 4 / 3) - 1) * 100
let error2 = ($ratio2 / (10e-6 * 3) - 1) * 100
let rout1 = 0.2 / abs(c1 - $low1) / 1e6
let rout2 = 0.2 / abs(c2 - $low2) / 1e6
echo "ratio_4to3_error_pct = $&error1"
echo "ratio_3to1_error_pct = $&error2"
echo "rout_4to3_mohm = $&rout1"
echo "rout_3to1_mohm = $&rout2"
.endc
.end
