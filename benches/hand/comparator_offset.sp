* Comparator offset spread from Pelgrom's law

* The comparator's tail is fed by the bias's pcmp1 branch and both inputs
* sit at 1.2 V, with phi1 high, so the latch is reset and only the
* preamplifier conducts. The model gives each nfet finger a threshold
* spread of its matching constant over the square root of the finger's
* area, times the size factor of its delvto expression, and each
* res_xhigh_po a relative spread of its own constant over the square root
* of its area. The extracted netlist holds every finger as its own device,
* so a device of n fingers has the finger's spread over the square root of
* n; the loads' segments in series add up to one resistor's spread. Each
* spread reaches the input as follows: the pair's directly, a load's as its
* relative change times the side's current over the pair's gm, and the
* latch's input devices' through the preamplifier's gain. The latch's
* cross-coupled devices are left out, since their part depends on the
* regeneration and not on an operating point. make hand-comparator writes
* the loads' width and summed length to comparator_load.spice.
.include models.spice
.include bias.spice
.include comparator.spice
.include comparator_load.spice
.param vdd = 1.8
.param vcmi = 1.2
.csparam avt_n = {sw_mm_vth0_sky130_fd_pr__nfet_01v8}
.csparam ar = {sw_mm_sky130_fd_pr__res_xhigh_po}
.csparam load_area = {load_w * load_l}

Vdd vdd 0 {vdd}
Vphi1 phi1 0 {vdd}
Vinp inp 0 {vcmi}
Vinn inn 0 {vcmi}
Xbias vdd 0 vdd ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2 bias
Vpcas pcas 0 0.6
Vpcmp2 pcmp2 0 0.6
Vntop ntop 0 {vdd - 0.75}
Vncas ncas 0 {vdd - 0.75}
Vncmp1 ncmp1 0 {vdd - 0.75}
Vncmp2 ncmp2 0 {vdd - 0.75}
Xcmp vdd 0 inp inn phi1 pcmp1 out comparator

.control
set num_threads=1

* Preamplifier gain from 1 mV of differential input
alter Vinp dc = 1.2005
alter Vinn dc = 1.1995
op
let gain = (v(xcmp.pb) - v(xcmp.pa)) / 1e-3
set gain = "$&gain"
alter Vinp dc = 1.2
alter Vinn dc = 1.2
op
let gain = $gain
echo "preamp_gain = $&gain"

* Spread of one finger of each device, in mV, and of each device referred
* to the input; both sides of the comparator count alike
let avt_n_mv = avt_n * 1e3
let gm_in = @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm_in_us = gm_in * 1e6
echo "gm_input_us = $&gm_in_us"
let sigma_sq = 0

* The pair and the latch's input devices, the latter through the gain
let reach = vector(2)
let reach[0] = 1
let reach[1] = 1 / gain
let index = 0
foreach device m1 mna
    let w = @m.xcmp.x{$device}.msky130_fd_pr__nfet_01v8[w] * 1e6
    let l = @m.xcmp.x{$device}.msky130_fd_pr__nfet_01v8[l] * 1e6
    let fingers = @m.xcmp.x{$device}.msky130_fd_pr__nfet_01v8[m]
    let size = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    let finger = avt_n_mv / sqrt(w * l) * size
    let part = finger / sqrt(fingers) * reach[index]
    echo "finger_sigma_mv_{$device} = $&finger"
    echo "input_sigma_mv_{$device} = $&part"
    let sigma_sq = sigma_sq + 2 * part * part
    let index = index + 1
end

* The loads, each as its relative spread times the side's current over gm
let relative = ar / sqrt(load_area)
let part = relative * @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[id] / gm_in * 1e3
let relative_pct = relative * 100
echo "load_sigma_pct = $&relative_pct"
echo "input_sigma_mv_load = $&part"
let sigma_sq = sigma_sq + 2 * part * part
let offset_sigma_hand_mv = sqrt(sigma_sq)
echo "offset_sigma_hand_mv = $&offset_sigma_hand_mv"
.endc
.end
