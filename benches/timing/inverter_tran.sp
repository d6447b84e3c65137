* Inverter chain transient for timing ngspice

.include models.spice
.param supply=1.8

Vdd vdd 0 {supply}
Vin in 0 pulse(0 {supply} 0 0.5n 0.5n 155.75n 312.5n)

.subckt inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
.ends

X1 in n1 vdd 0 inv
X2 n1 n2 vdd 0 inv
X3 n2 n3 vdd 0 inv
X4 n3 out vdd 0 inv
Cload out 0 50f

.control
set num_threads=1
tran 0.05n 3125n
meas tran delay_ns trig v(in) val=0.9 rise=5 targ v(out) val=0.9 rise=5
let delay = delay_ns * 1e9
echo "delay_ns = $&delay"
.endc
.end
