* Reference current of the bias against the constant-gm formula

* make hand-bias runs this deck at tt on the schematic netlist of bias.
* The formula is I = 2 / (beta R^2) (1 - 1/sqrt(K))^2 with K = 4, where
* beta = mu_n Cox W/L of MN1 is read from its operating point as
* gm^2 / (2 Id), and R is the bias's own resistor read as resistor_dc
* reads its samples, 0.1 V from A to B with B and the substrate at
* ground. R in the circuit, the voltage on RS over the current of MN2,
* is printed beside it.
.include models.spice
.include bias.spice
.include bias_resistor.spice
.param vdd=1.8

Vsup sup 0 {vdd}
Xbias sup 0 sup p1 p2 p3 p4 p5 n1 n2 n3 n4 n5 bias
Vp1 p1 0 0.6
Vp2 p2 0 0.6
Vp3 p3 0 0.6
Vp4 p4 0 0.6
Vp5 p5 0 0.6
Vn1 n1 0 1.05
Vn2 n2 0 1.05
Vn3 n3 0 1.05
Vn4 n4 0 1.05
Vn5 n5 0 1.05
Vr ra 0 0.1
Xr ra 0 0 bias_resistor

.control
set num_threads=1
op
let id1 = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let gm1 = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[gm]
let beta = gm1 * gm1 / (2 * id1)
let r = v(ra) / -i(Vr)
let r_circuit = v(xbias.rs) / @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let hand = 2 / (beta * r * r) * (1 - 1 / sqrt(4))^2
let sim = id1
let ratio = sim / hand
let beta_ua = beta * 1e6
let r_kohm = r / 1e3
let r_circuit_kohm = r_circuit / 1e3
let hand_ua = hand * 1e6
let sim_ua = sim * 1e6
echo "beta_ua_v2 = $&beta_ua"
echo "r_kohm = $&r_kohm"
echo "r_circuit_kohm = $&r_circuit_kohm"
echo "iref_hand_ua = $&hand_ua"
echo "iref_sim_ua = $&sim_ua"
echo "sim_over_hand = $&ratio"
.endc
.end
