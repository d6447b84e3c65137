* OTA incremental gain over the output range, clocked

* The SC CMFB gives the OTA no DC operating point, so the gain is read in a
* clocked transient with the OTA in the integrator's phase-2 connection.
* A servo outside the cells samples the differential output at the end of
* phase 2 and moves the input plates of Cs by the error at the start of
* the next phase 1, so each level is reached in one period and held. The
* gain between two levels is the output change over the summing-node
* change, both sampled at the end of phase 2 in the last period of each.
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

* Periods at the first level, then at each later one
.param warmup = 6
.param dwell = 2
.param levels = 17

* Servo windows; the CMFB gate's and the outputs' starting points, which
* the control block replaces
.param window = 5n
.param track = 0.2n
.param cmfb0 = 0.55
.param cm0 = {vocm}

.param first = {(warmup - 0.5) * period}
.param step = {dwell * period}
.param tstop = {(warmup + (levels - 1) * dwell) * period}
.csparam period = {period}
.csparam phase = {phase}
.csparam gap = {gap}
.csparam warmup = {warmup}
.csparam dwell = {dwell}
.csparam levels = {levels}
.csparam output_cm = {vocm}
.csparam tstop = {tstop}

* Supplies, references and clocks
Vdd vdd 0 {vdd}
Vdda vdd vdda 0
Vocm vocm 0 {vocm}
Vphi1 phi1 0 pulse(0 {vdd} 0 {edge} {edge} {phase - edge} {period})
Vphi2 phi2 0 pulse(0 {vdd} {phase + gap} {edge} {edge} {phase - edge} {period})

* Bias and OTA; the comparators' branches sit at their diode voltages
Xbias vdd 0 vdd ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2 bias
Vpcmp1 pcmp1 0 0.6
Vpcmp2 pcmp2 0 0.6
Bncmp1 ncmp1 0 V = {vdd} - 0.75
Bncmp2 ncmp2 0 V = {vdd} - 0.75
Xota vdda 0 sump sumn outp outn vocm phi1 phi2 ntop ncas pcas ota

* Phase-2 connection of the integrator
Csp xp sumn {cs}
Cfp sumn outp {cf}
Csn xn sump {cs}
Cfn sump outn {cf}
Clp outp 0 {cload}
Cln outn 0 {cload}

* Target levels, each set half a period before its first sample window
Vtarget target 0 pwl(0 -0.51 {first} -0.51 {first + 1n} -0.50
+ {first + step} -0.50 {first + step + 1n} -0.49
+ {first + 2 * step} -0.49 {first + 2 * step + 1n} -0.40
+ {first + 3 * step} -0.40 {first + 3 * step + 1n} -0.30
+ {first + 4 * step} -0.30 {first + 4 * step + 1n} -0.20
+ {first + 5 * step} -0.20 {first + 5 * step + 1n} -0.10
+ {first + 6 * step} -0.10 {first + 6 * step + 1n} -0.01
+ {first + 7 * step} -0.01 {first + 7 * step + 1n} 0
+ {first + 8 * step} 0 {first + 8 * step + 1n} 0.01
+ {first + 9 * step} 0.01 {first + 9 * step + 1n} 0.10
+ {first + 10 * step} 0.10 {first + 10 * step + 1n} 0.20
+ {first + 11 * step} 0.20 {first + 11 * step + 1n} 0.30
+ {first + 12 * step} 0.30 {first + 12 * step + 1n} 0.40
+ {first + 13 * step} 0.40 {first + 13 * step + 1n} 0.49
+ {first + 14 * step} 0.49 {first + 14 * step + 1n} 0.50
+ {first + 15 * step} 0.50 {first + 15 * step + 1n} 0.51)

* Servo: track the error before phi2 falls, then add it to the input
* Sampling the error rather than integrating it while the plates move
* keeps the capacitive feedthrough to the outputs out of the loop.
Vhold hold 0 pulse(0 1 {2 * phase + gap - window - edge} {edge} {edge} {window - edge} {period})
Vapply apply 0 pulse(0 1 {edge} {edge} {edge} {window - edge} {period})
Btrack 0 sampled I = 1p / {track} * v(hold) * (v(outp) - v(outn) - v(target) - v(sampled))
Cerror sampled 0 1p
Bservo 0 servo I = 1p / {window} * v(apply) * v(sampled)
Cservo servo 0 1p
Bxp xp 0 V = {vcm} + v(servo) / 2
Bxn xn 0 V = {vcm} - v(servo) / 2

* Start on the first level; every switch is open at t = 0
.ic v(outp) = {cm0 - 0.255} v(outn) = {cm0 + 0.255} v(sump) = {vcmi} v(sumn) = {vcmi}
.ic v(servo) = 0.51 v(sampled) = 0 v(xota.cmfb) = {cmfb0}
.ic v(xota.crpt) = {vocm} v(xota.crnt) = {vocm} v(xota.crpb) = {cmfb0} v(xota.crnb) = {cmfb0}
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

* Samples at the end of phase 2, exactly at phi2's falling breakpoint
let vout = vector(levels)
let vsum = vector(levels)
let common = vector(levels)
let index = 0
while index lt levels
    let sample_time = (warmup - 1 + index * dwell) * period + 2 * phase + gap
    let distance = abs(time - sample_time)
    let nearest = distance le vecmin(distance)
    let outp_end = mean(nearest * v(outp)) / mean(nearest)
    let outn_end = mean(nearest * v(outn)) / mean(nearest)
    let vout[index] = outp_end - outn_end
    let vsum[index] = mean(nearest * (v(sump) - v(sumn))) / mean(nearest)
    let common[index] = (outp_end + outn_end) / 2 - output_cm
    let index = index + 1
end

* Gains between adjacent levels, and across the pairs 10 mV either side
* of -0.5 V (levels 0 and 2), 0 V (7 and 9) and +0.5 V (14 and 16)
let gain = vector(levels - 1)
let index = 0
while index lt levels - 1
    let gain[index] = (vout[index + 1] - vout[index]) / (vsum[index + 1] - vsum[index])
    let index = index + 1
end
let gain_low = (vout[2] - vout[0]) / (vsum[2] - vsum[0])
let gain_centre = (vout[9] - vout[7]) / (vsum[9] - vsum[7])
let gain_high = (vout[16] - vout[14]) / (vsum[16] - vsum[14])
let least = min(vecmin(gain), min(gain_low, min(gain_centre, gain_high)))
let gain_min_db = 20 * log10(least)
let gain_centre_db = 20 * log10(gain_centre)
let gain_drop_pct = 100 * (1 - min(gain_low, gain_high) / gain_centre)
let cm_error_mv = 1e3 * vecmax(abs(common))

* Mean OTA supply current over the whole periods after the warm-up
let charge = integ(i(Vdda))
let distance = abs(time - warmup * period)
let nearest = distance le vecmin(distance)
let charge_start = mean(nearest * charge) / mean(nearest)
let supply_ua = 1e6 * (charge[length(charge) - 1] - charge_start) / (tstop - warmup * period)

echo "gain_min_db = $&gain_min_db"
echo "gain_centre_db = $&gain_centre_db"
echo "gain_drop_pct = $&gain_drop_pct"
echo "cm_error_mv = $&cm_error_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
