* Currents, start-up and gm R of the constant-gm bias

* Each sourced branch flows into 0.6 V and each sunk one from vdd less
* 0.75 V, the diode voltages of the users that mirror them, through a
* zero-volt source that measures it; pcmp2 feeds a replica of the
* reference device MN1 instead. A branch of copies_NAME copies (from
* bias_branches in sizing/integrator.tcl) must carry that many reference
* currents. vstart is the start-up circuit's own supply pin. The supply
* steps or ramps for the start-up runs, and every load follows it.
.include $ROOT/build/netlist/bias_branches.spice
Vsup sup 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Bstart bst 0 V = v(sup)
Vstart bst vst 0
Xbias sup 0 vst ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2 bias

Bsourced sourced_load 0 V = min(0.6, v(sup))
Vpcas pcas sourced_load 0
Vpcmp1 pcmp1 sourced_load 0

Bsunk sunk_load 0 V = max(v(sup) - 0.75, 0)
Vntop sunk_load ntop 0
Vncas sunk_load ncas 0
Vncmp1 sunk_load ncmp1 0
Vncmp2 sunk_load ncmp2 0

* Replica of MN1: a diode on pcmp2, and a second replica with its drain at
* the diode's voltage and its gate 5 mV above it, then 5 mV below it
.include $ROOT/build/netlist/bias_replica.spice
Vrep pcmp2 rd 0
XQ rd rd 0 0 bias_replica
Egate gate 0 rd 0 1
Vstep step gate 5m
Edrain drain 0 rd 0 1
Vmeasure drain measured 0
XQstep measured step 0 0 bias_replica

.control
set num_threads=1

* Operating point: the reference current from the supply less every
* sourced branch, and each branch against its copies of it
op
let sourced = i(Vpcas) + i(Vpcmp1) + i(Vrep)
let iref = (-i(Vsup) - sourced) / 2
let ref_ua = iref * 1e6
echo "ref_ua = $&ref_ua"
set iref = "$&iref"
let vfull = v(sup)
set vfull = "$&vfull"
foreach branch ntop ncas pcas pcmp1 ncmp1 ncmp2
    let error = (i(V{$branch}) / (iref * copies_{$branch}) - 1) * 100
    echo "{$branch}_error_pct = $&error"
end
let error = (i(Vrep) / (iref * copies_pcmp2) - 1) * 100
echo "pcmp2_error_pct = $&error"
let supply_ua = (-i(Vsup) + i(Vntop) + i(Vncas) + i(Vncmp1) + i(Vncmp2) + i(Vstart)) * 1e6
echo "supply_ua = $&supply_ua"
let start_na = i(Vstart) * 1e9
echo "startup_na = $&start_na"

* gm of the replica from its two gate voltages, and R from the voltage on
* RS over the reference current. The replica is one copy of MN1, so it
* must carry one reference current; with more copies on pcmp2 no gm_r is
* printed and the row fails.
set plus = "$&i(Vmeasure)"
let r = v(xbias.rs) / iref
set r = "$&r"
alter Vstep dc = -5m
op
let gmr = ($plus - i(Vmeasure)) / 10m * $r
if copies_pcmp2 eq 1
    echo "gm_r = $&gmr"
else
    echo "bias_dc: pcmp2 has $&copies_pcmp2 copies, and the replica of MN1 needs one"
end
alter Vstep dc = 5m

* Line regulation over 1.62 V to 1.98 V against the reference at vdd
alter Vsup dc = 1.62
op
let low = (-i(Vsup) - i(Vpcas) - i(Vpcmp1) - i(Vrep)) / 2
set low = "$&low"
alter Vsup dc = 1.98
op
let high = (-i(Vsup) - i(Vpcas) - i(Vpcmp1) - i(Vrep)) / 2
let line = (high - $low) / $iref * 100
echo "line_reg_pct = $&line"

* Start-up from every node at zero: the supply steps in 1 ns, then ramps
* over 10 us; started when pcmp1 carries more than 0.1 uA at the end.
* Gear's method, because the trapezoidal rule leaves an undamped
* alternation from step to step at ss, -40 C, 1.62 V (a sourced branch of
* one copy swung between 0.289 uA and 0.357 uA about its 0.323 uA
* operating point), which crosses the 90 % level at every step
option method=gear
alter Vsup dc = $vfull
alter @Vsup[pwl] = [ 0 0 1n $vfull ]
tran 5n 20u
meas tran hard find i(Vpcmp1) at=19.9u
let target = 0.9 * $iref * copies_pcmp1
meas tran settle when i(Vpcmp1)=$&target cross=last
let started = hard gt 1e-7
echo "started_hard = $&started"
let time = settle * 1e6
echo "start_time_us = $&time"
alter @Vsup[pwl] = [ 0 0 10u $vfull ]
tran 5n 30u
meas tran ramp find i(Vpcmp1) at=29.9u
let started = ramp gt 1e-7
echo "started_ramp = $&started"
.endc
.end
