* Voltage stress on the devices of the bootstrapped switch

* make check-stress runs this deck once for each case, each in its own
* folder, with the kit's models and the case's temperature, vdd, vstart,
* tramp and tstop in corner.spice, the extracted boot_1x in cells.spice
* and the reference inverter in reference.spice.
.include corner.spice
.include cells.spice
.include reference.spice

* The supply steps from vstart to vdd over tramp; CK at 3.2 MHz and the
* input follow it, so they never exceed it while it ramps
Vsup sup 0 pwl(0 {vstart} {tramp} {vdd})
Vclock clock 0 pulse(0 1 156.25n 0.5n 0.5n 145.75n 312.5n)
Bck ck 0 V = v(clock) * v(sup)

* boot_1x switches a 300 fF load while its input ramps from 0.3 V to
* 1.5 V, the levels it passes in the integrator, and back every 5 us
Vlevel level 0 pwl(0 0.3 2.5u 1.5 5u 0.3 7.5u 1.5 10u 0.3 12.5u 1.5 15u 0.3)
Bin in 0 V = v(level) * v(sup) / {vdd}
X1 in out ck sup 0 boot_1x
Cload out 0 300f

* The switch's own inverter and the load on its output, driven by the
* same CK
X2 ck ref sup 0 reference

* Keep one point each 0.05 ns, in a binary file of up to 100 MB
.options interp
.tran 0.05n {tstop}
.control
set num_threads=1
run
set filetype=binary
write stress.raw
.endc
.end
