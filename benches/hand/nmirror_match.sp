* Ratio spread of the nfet mirror samples from Pelgrom's law

* The samples are biased as in the mirror_dc bench. The model gives each
* finger a threshold spread of its matching constant over the square root
* of the finger's area, times the size factor of its delvto expression, and
* no other mismatch. The extracted netlist holds every finger as its own
* device, so a source device of n fingers has the finger's spread over the
* square root of n. The cascodes are left out, because their spread reaches
* the output only through the source devices' small gds.
.include models.spice
.include nmirror_4to1.spice
.include nmirror_2to1.spice
.param vdd=1.8
.csparam avt = {sw_mm_vth0_sky130_fd_pr__nfet_01v8}

Vsup sup 0 {vdd}
Iref3 sup dref3 3u
Xn4to1 dref3 dout3 mref3 mout3 mref3 dref3 0 0 nmirror_4to1
Vout3 dout3 0 {vdd - 0.7}
Iref4 sup dref4 5u
Xn2to1 dref4 dout4 mref4 mout4 mref4 dref4 0 0 nmirror_2to1
Vout4 dout4 0 {vdd / 2}

.control
set num_threads=1
op
let avt_mv = avt * 1e3
echo "avt_mv_um = $&avt_mv"

* Finger size from the reference's source device, finger counts of both
foreach name n4to1 n2to1
  let nref = @m.x{$name}.xm1.msky130_fd_pr__nfet_01v8[nf]
  let nout = @m.x{$name}.xm3.msky130_fd_pr__nfet_01v8[nf]
  let w = @m.x{$name}.xm1.msky130_fd_pr__nfet_01v8[w] * 1e6 / nref
  let l = @m.x{$name}.xm1.msky130_fd_pr__nfet_01v8[l] * 1e6
  let size = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
  let finger = avt_mv / sqrt(w * l) * size
  let gmid = @m.x{$name}.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.x{$name}.xm1.msky130_fd_pr__nfet_01v8[id]
  let hand = gmid * finger * 1e-3 * sqrt(1 / nref + 1 / nout) * 100
  echo "size_factor_$name = $&size"
  echo "finger_sigma_mv_$name = $&finger"
  echo "gm_id_per_v_$name = $&gmid"
  echo "ratio_sigma_hand_pct_$name = $&hand"
end
.endc
.end
