* Output resistance of mirror_4to3 against gm ro^2

.include models.spice
.include mirror_4to3.spice
.param vdd=1.8

Vsup sup 0 {vdd}
Iref dref 0 12u
X1 dref dout mref mout mref dref sup sup mirror_4to3
Eout x 0 dref 0 1
Vdv x y 0
Vout y dout 0

.control
set num_threads=1
op
let gmc = @m.x1.xm4.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gmbc = @m.x1.xm4.msky130_fd_pr__pfet_01v8[gmbs] * 1e6
let roc = 1 / @m.x1.xm4.msky130_fd_pr__pfet_01v8[gds] / 1e6
let ros = 1 / @m.x1.xm3.msky130_fd_pr__pfet_01v8[gds] / 1e6
let hand = (gmc + gmbc) * roc * ros
echo "gm_cascode_us = $&gmc"
echo "gmb_cascode_us = $&gmbc"
echo "ro_cascode_mohm = $&roc"
echo "ro_source_mohm = $&ros"
echo "rout_hand_mohm = $&hand"

* Output resistance from the same netlist over 0.2 V
alter Vdv dc = -0.1
op
let low = -i(Vout)
set low = "$&low"
alter Vdv dc = 0.1
op
let sim = 0.2 / abs(-i(Vout) - $low) / 1e6
echo "rout_schematic_mohm = $&sim"
.endc
.end
