* Ratio and output resistance of the mirror samples

* Each mirror is a stacked-diode cascode: G on the reference's middle node,
* GC on its drain, and the reference current fed to D_ref. A pfet mirror's
* output follows D_ref through an ideal buffer plus a step dv. An nfet
* mirror's output is held where its load would hold it, plus dv:
*   nmirror_4to1, a bias branch, makes 12 uA from the bias core's 3 uA into
*   the diode-connected pfet of a branch it feeds, at vdd - 0.7 V
*   nmirror_2to1, an OTA sink, makes the folded branch's 10 uA (a 16 uA top
*   source less half the 12 uA tail) from 5 uA, at the OTA's output common
*   mode, vdd / 2
* The output resistance comes from dv = -0.1 V and +0.1 V.
.param iref_4to3 = 12u  iref_3to1 = 10u  iref_n4to1 = 3u  iref_n2to1 = 5u
.csparam iref_4to3 = {iref_4to3}
.csparam iref_3to1 = {iref_3to1}
.csparam iref_n4to1 = {iref_n4to1}
.csparam iref_n2to1 = {iref_n2to1}
Vsup sup 0 {vdd}

Iref1 dref1 0 {iref_4to3}
X1 dref1 dout1 mref1 mout1 mref1 dref1 sup sup mirror_4to3
Eout1 x1 0 dref1 0 1
Vdv1 x1 y1 0
Vout1 y1 dout1 0

Iref2 dref2 0 {iref_3to1}
X2 dref2 dout2 mref2 mout2 mref2 dref2 sup sup mirror_3to1
Eout2 x2 0 dref2 0 1
Vdv2 x2 y2 0
Vout2 y2 dout2 0

Iref3 sup dref3 {iref_n4to1}
X3 dref3 dout3 mref3 mout3 mref3 dref3 0 0 nmirror_4to1
Vout3 x3 0 {vdd - 0.7}
Vdv3 dout3 x3 0

Iref4 sup dref4 {iref_n2to1}
X4 dref4 dout4 mref4 mout4 mref4 dref4 0 0 nmirror_2to1
Vout4 x4 0 {vdd / 2}
Vdv4 dout4 x4 0

.control
* Currents out of each pfet output and into each nfet output at dv = 0,
* -0.1 V and +0.1 V. Each is read from its own plot, because a current
* passed on as text keeps only six digits, which moves an output
* resistance by up to 8 %.
op
let a1 = -i(Vout1)
let a2 = -i(Vout2)
let a3 = -i(Vdv3)
let a4 = -i(Vdv4)
set middle = $curplot
alter Vdv1 dc = -0.1
alter Vdv2 dc = -0.1
alter Vdv3 dc = -0.1
alter Vdv4 dc = -0.1
op
let b1 = -i(Vout1)
let b2 = -i(Vout2)
let b3 = -i(Vdv3)
let b4 = -i(Vdv4)
set low = $curplot
alter Vdv1 dc = 0.1
alter Vdv2 dc = 0.1
alter Vdv3 dc = 0.1
alter Vdv4 dc = 0.1
op
let c1 = -i(Vout1)
let c2 = -i(Vout2)
let c3 = -i(Vdv3)
let c4 = -i(Vdv4)

let error1 = ({$middle}.a1 / (iref_4to3 * 4 / 3) - 1) * 100
let error2 = ({$middle}.a2 / (iref_3to1 * 3) - 1) * 100
let error3 = ({$middle}.a3 / (iref_n4to1 * 4) - 1) * 100
let error4 = ({$middle}.a4 / (iref_n2to1 * 2) - 1) * 100
let rout1 = 0.2 / abs(c1 - {$low}.b1) / 1e6
let rout2 = 0.2 / abs(c2 - {$low}.b2) / 1e6
let rout3 = 0.2 / abs(c3 - {$low}.b3) / 1e6
let rout4 = 0.2 / abs(c4 - {$low}.b4) / 1e6
echo "ratio_4to3_error_pct = $&error1"
echo "ratio_3to1_error_pct = $&error2"
echo "ratio_n4to1_error_pct = $&error3"
echo "ratio_n2to1_error_pct = $&error4"
echo "rout_4to3_mohm = $&rout1"
echo "rout_3to1_mohm = $&rout2"
echo "rout_n4to1_mohm = $&rout3"
echo "rout_n2to1_mohm = $&rout4"
.endc
.end
