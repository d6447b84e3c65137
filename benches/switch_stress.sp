* Voltage stress on the devices of the bootstrapped switch

* make check-stress runs this deck at ff, 1.98 V and -40 C with the kit's
* models in corner.spice and the extracted boot_1x in cells.spice.
.include corner.spice
.include cells.spice

* boot_1x switches a 300 fF load while its input ramps from 0.3 V to 1.5 V,
* the levels it passes in the integrator, and back over sixteen periods.
* checks/device_stress.py then reads every node of the switch from
* stress.raw and finds the largest gate-source, gate-drain or drain-source
* voltage of any MOSFET.
Vsup sup 0 {vdd}
Vck ck 0 pulse(0 {vdd} 156.25n 0.5n 0.5n 145.75n 312.5n)
Vin in 0 pwl(0 0.3 2.5u 1.5 5u 0.3)
X1 in out ck sup 0 boot_1x
Cload out 0 300f

.control
set num_threads=1

* Keep one point each 0.05 ns, in a binary file, which holds some 100 MB
option interp
tran 0.05n 5u
set filetype=binary
write stress.raw
.endc
.end
