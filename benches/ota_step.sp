* OTA settling, overshoot, slewing and common mode after a 0.9 V step

* The OTA sits in the integrator's phase-2 connection with its CMFB
* clocked. At the rise of phi2 the input plates of Cs step so that the
* differential output moves from -0.5 V to +0.4 V, as in the block's
* settling case, and phi2 is held for ten phase lengths to give the final
* value. After a few normal periods the output is moved to +0.5 V and a
* second held phase steps it down to -0.4 V.
.param period = 312.5n
.param phase = 146.25n
.param gap = 10n
.param edge = 0.5n
.param vcm = 0.9
.param vcmi = 1.2
.param vocm = 0.8
.param cs = 300f
.param cf = 300f
.param cload = 140f

* Periods before the first step, and normal periods between the steps
.param warmup = 6
.param between = 2
.param held = 10
.param nominal = 146n

* The CMFB gate's and the outputs' starting points, which the control
* block replaces
.param cmfb0 = 0.55
.param cm0 = {vocm}

.param up = {warmup * period + phase + gap}
.param resume = {(warmup + ceil((phase + gap + held * phase) / period)) * period}
.param down = {resume + between * period + phase + gap}
.param tstop = {down + held * phase + period}
.csparam phase = {phase}
.csparam held = {held}
.csparam up = {up}
.csparam down = {down}
.csparam output_cm = {vocm}
.csparam period = {period}
.csparam nominal = {nominal}

* Supplies and references
Vdd vdd 0 {vdd}
Vocm vocm 0 {vocm}

* Clocks: normal periods, each step's held phase 2, and normal periods again
Vphi1a phi1 phi1b pulse(0 {vdd} 0 {edge} {edge} {phase - edge} {period} {warmup + 1})
Vphi1b phi1b 0 pulse(0 {vdd} {resume} {edge} {edge} {phase - edge} {period} {between + 1})
Vphi2a phi2 phi2b pulse(0 {vdd} {phase + gap} {edge} {edge} {phase - edge} {period} {warmup})
Vphi2b phi2b phi2c pulse(0 {vdd} {up} {edge} {edge} {held * phase - edge} {tstop} 1)
Vphi2c phi2c phi2d pulse(0 {vdd} {resume + phase + gap} {edge} {edge} {phase - edge} {period} {between})
Vphi2d phi2d 0 pulse(0 {vdd} {down} {edge} {edge} {held * phase - edge} {tstop} 1)

* Bias and OTA; the comparators' branches sit at their diode voltages
Xbias vdd 0 vdd ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2 bias
Vpcmp1 pcmp1 0 0.6
Vpcmp2 pcmp2 0 0.6
Bncmp1 ncmp1 0 V = {vdd} - 0.75
Bncmp2 ncmp2 0 V = {vdd} - 0.75
Xota vdd 0 sump sumn outp outn vocm phi1 phi2 ntop ncas pcas ota

* Phase-2 connection of the integrator
Csp xp sumn {cs}
Cfp sumn outp {cf}
Csn xn sump {cs}
Cfn sump outn {cf}
Clp outp 0 {cload}
Cln outn 0 {cload}

* Input plates: up by 0.9 V, over to +0.5 V at the first normal phase 2,
* then down by 0.9 V; the flat points put breakpoints at the samples
Vstep x 0 pwl(0 0.5 {up} 0.5 {up + edge} -0.4 {up + nominal} -0.4
+ {resume + phase + gap} -0.4 {resume + phase + gap + edge} -0.5
+ {down} -0.5 {down + edge} 0.4 {down + nominal} 0.4)
Bxp xp 0 V = {vcm} + v(x) / 2
Bxn xn 0 V = {vcm} - v(x) / 2

* Start at -0.5 V; every switch is open at t = 0
.ic v(outp) = {cm0 - 0.25} v(outn) = {cm0 + 0.25} v(sump) = {vcmi} v(sumn) = {vcmi}
.ic v(xota.cmfb) = {cmfb0} v(xota.crpt) = {vocm} v(xota.crnt) = {vocm}
.ic v(xota.crpb) = {cmfb0} v(xota.crnb) = {cmfb0}
.options reltol = 1e-6 vntol = 1e-9
.tran 5n {tstop}

.control
set num_threads=1

* Start the CMFB gate at the tail diode's voltage, which the sinks mirror,
* and run one period, in which the gate settles near its final value.
* Then start again with the gate there and the outputs' common mode where
* the refresh capacitors leave it, so that the warm-up starts converged.
tran 1p 1p
let tail_diode = v(xota.dt)[0]
alterparam cmfb0 = $&tail_diode
reset
tran 5n $&period
let gate = v(xota.cmfb)[length(time) - 1]
let start_cm = output_cm + gate - v(xota.dt)[length(time) - 1]
alterparam cmfb0 = $&gate
alterparam cm0 = $&start_cm
reset
run

let vout = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - output_cm
let error_pct = 0
let overshoot_pct = 0
let slew_ns = 0
let cm_excursion_mv = 0
let cm_final_mv = 0

* Each step: the output just before it, 146 ns after it and at the end of
* its held phase. The slew time is the step over the mean slope between
* its first crossings of 10 % and 90 %, after the dip that the plates'
* edge couples to the outputs.
foreach start up down
    let begin = $start
    let distance = abs(time - begin)
    let nearest = distance le vecmin(distance)
    let before = mean(nearest * vout) / mean(nearest)
    let distance = abs(time - (begin + nominal))
    let nearest = distance le vecmin(distance)
    let settled = mean(nearest * vout) / mean(nearest)
    let cm_end = mean(nearest * common) / mean(nearest)
    let distance = abs(time - (begin + held * phase))
    let nearest = distance le vecmin(distance)
    let final = mean(nearest * vout) / mean(nearest)
    let size = final - before
    let direction = size / abs(size)
    let settle = (time ge begin) * (time le begin + held * phase)
    let phase_window = (time ge begin) * (time le begin + phase)
    let late = settle * ((vout - before - 0.1 * size) * direction ge 0)
    let cross_low = vecmin(late * time + (1 - late) * 1)
    let late = settle * ((vout - before - 0.9 * size) * direction ge 0)
    let cross_high = vecmin(late * time + (1 - late) * 1)
    let error_pct = max(error_pct, 100 * abs(settled - final) / abs(size))
    let overshoot_pct = max(overshoot_pct, 100 * vecmax(settle * (vout - final) * direction) / abs(size))
    let slew_ns = max(slew_ns, 1e9 * (cross_high - cross_low) / 0.8)
    let cm_excursion_mv = max(cm_excursion_mv, 1e3 * vecmax(phase_window * abs(common)))
    let cm_final_mv = max(cm_final_mv, 1e3 * abs(cm_end))
end

echo "error_pct = $&error_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "slew_ns = $&slew_ns"
echo "cm_excursion_mv = $&cm_excursion_mv"
echo "cm_final_mv = $&cm_final_mv"
.endc
.end
