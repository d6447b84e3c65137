* Reference current of the bias against the constant-gm formula

* make hand-bias runs this deck at tt on the schematic netlist of bias.
* The formula is I = 2 / (beta R^2) (1 - 1/sqrt(K))^2 with K = 4, where
* beta = mu_n Cox W/L of MN1 is read from its operating point as
* gm^2 / (2 Id), and R is the bias's own resistor read as resistor_dc
* reads its samples, 0.1 V from A to B with B and the substrate at
* ground. R in the circuit, the voltage on RS over the current of MN2,
* is printed beside it, and so are MN1's gate voltage NG and its excess
* over the threshold, the start-up node SU and the current of the injector
* MS3 once the reference runs.
.include models.spice
.include bias.spice
.include bias_resistor.spice
.param vdd=1.8

Vsup sup 0 {vdd}
Xbias sup 0 sup ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2 bias
Vpcas pcas 0 0.6
Vpcmp1 pcmp1 0 0.6
Vpcmp2 pcmp2 0 0.6
Vntop ntop 0 1.05
Vncas ncas 0 1.05
Vncmp1 ncmp1 0 1.05
Vncmp2 ncmp2 0 1.05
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
let ng_v = v(xbias.ng)
let overdrive_mv = (@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vgs] - @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vth]) * 1e3
let su_mv = v(xbias.su) * 1e3
let ms3_fa = @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id] * 1e15
echo "ng_v = $&ng_v"
echo "overdrive_mv = $&overdrive_mv"
echo "su_mv = $&su_mv"
echo "ms3_fa = $&ms3_fa"
.endc
.end
