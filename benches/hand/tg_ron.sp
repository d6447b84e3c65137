* On-resistance of tg_1x at 0.9 V against its operating point

.include models.spice
.include tg_1x.spice
.param vdd=1.8

Vsup sup 0 {vdd}
Vlevel lev 0 0.9
E1 e1 0 lev 0 1
Vm e1 z -0.01
X1 lev z sup sup 0 tg_1x

.control
set num_threads=1
op
let gn = @m.x1.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.x1.xmn.msky130_fd_pr__nfet_01v8[gm]
let gp = @m.x1.xmp.msky130_fd_pr__pfet_01v8[gds] + @m.x1.xmp.msky130_fd_pr__pfet_01v8[gm]
let hand = 1 / (gn + gp) / 1e3
let sim = 0.01 / abs(i(Vm)) / 1e3
let nfet = 1 / gn / 1e3
let pfet = 1 / gp / 1e3
echo "nfet_kohm = $&nfet"
echo "pfet_kohm = $&pfet"
echo "ron_hand_kohm = $&hand"
echo "ron_schematic_kohm = $&sim"
.endc
.end
