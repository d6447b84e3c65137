* Second reading of the stress check at ff, 1.98 V and -40 C

* make hand-stress runs this deck in the cold case's folder. It simulates
* a plain inverter of nfet 2 um and pfet 4 um, the switch's own sizes, with
* its output load lumped by hand from the extraction of boot_1x: 14.1 fF of
* wiring and 5 fF for the gates of M10, M12 and M13 to ground, and 3.7 fF
* of wiring to CK. Then it loads that case's waveforms and reads two
* figures of the check from them with ngspice's own arithmetic.
.include corner.spice
Vsup sup 0 {vdd}
Vck ck 0 pulse(0 {vdd} 156.25n 0.5n 0.5n 145.75n 312.5n)
XN y ck 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
XP y ck sup sup sky130_fd_pr__pfet_01v8 w=4 l=0.15
Cground y 0 19.1f
Cck ck y 3.7f

.control
set num_threads=1
option interp
tran 0.05n 700n
let nfet = vecmax(v(y))
let pfet = vecmax(v(sup) - v(y))
echo "inverter_nfet_vds = $&nfet"
echo "inverter_pfet_vsd = $&pfet"

* The reference's nfet drain is node ref; M10 runs from X to vss
load stress.raw
let reference = vecmax(v(ref))
let m10 = vecmax(abs(v(x1.x)))
echo "reference_nfet_vds = $&reference"
echo "m10_vds = $&m10"
.endc
.end
