* Comparator offset, delay, current and kickback

* The comparator takes its tail current from the bias's pcmp1 branch. Each
* input is the top plate of the estimator's capacitors, a floating node of
* about 52 fF of MIM, so the bench models it as 50 fF that an ideal switch
* charges to the input level while phi1 is low, from 25 ns after phi1
* falls to 5 ns before it rises, and leaves floating through phase 1 until
* the decision, as phi2 does in the estimator. A kick from the latch's
* reset at phi1's rise therefore stays on the input. The comparator's own
* input capacitance adds to it.
*
* A successive-approximation servo outside the cell finds the input
* offset: after each decision it moves the differential input against
* that decision by a step that halves every period, from 25.6 mV down to
* 25 uV, so it finds an offset within 51.175 mV either way to 25 uV. After
* the search the input is set 10 mV either side of the offset found, in
* the order below, up, down, so that the output toggles in both
* directions. A decision that does not toggle runs a measure that must
* fail, which voids the run, and prints no delay. The kickback is the
* largest change of the floating differential input within 20 ns after
* phi1 falls, against its value 1 ns before.
*
* The hysteresis is the offset found after a decision of 1 less the offset
* found after a decision of 0. After the delay periods, rounds of four
* decisions follow: a test of search B, 10 mV above the offset found, a
* test of search A and 10 mV below it, so that A's tests follow a 1 and
* B's a 0. Each search starts at the offset found and moves by a step that
* halves every round, from 0.8 mV down to 25 uV, so it reaches 1.575 mV
* either way. A search that ends at the edge of its reach fails as above.
.param period = 312.5n
.param phase = 146.25n
.param edge = 0.5n
.param vcmi = 1.2
.param cin = 50f
.param gsw = 100u
.param opens = 25n
.param closes = 5n

* Decisions of the search after one period of warm-up, its first step,
* and the overdrive of the delay periods
.param search = 11
.param span = 25.6m
.param overdrive = 10m
.param rounds = 6
.param hspan = 0.8m

* The servo moves the input this long after phi1 falls, over a window
.param settle = 100n
.param window = 5n

.param first = {search + 4}
.param tstop = {(first + 4 * rounds) * period}
.csparam period = {period}
.csparam phase = {phase}
.csparam search = {search}
.csparam half = {vdd / 2}
.csparam reach = {span * (2 - pow(2, 1 - search))}
.csparam resolution = {span * pow(2, 1 - search)}
.csparam hreach = {hspan * (2 - pow(2, 1 - rounds))}
.csparam hresolution = {hspan * pow(2, 1 - rounds)}

* Supplies and clock; the comparator's supply runs through Vmeter
Vdd vdd 0 {vdd}
Vmeter vdd vddc 0
Vphi1 phi1 0 pulse(0 {vdd} 0 {edge} {edge} {phase - edge} {period})

* Bias: pcmp1 feeds the comparator, the other branches sit at their
* users' diode voltages
Xbias vdd 0 vdd ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2 bias
Vpcas pcas 0 0.6
Vpcmp2 pcmp2 0 0.6
Bntop ntop 0 V = {vdd} - 0.75
Bncas ncas 0 V = {vdd} - 0.75
Bncmp1 ncmp1 0 V = {vdd} - 0.75
Bncmp2 ncmp2 0 V = {vdd} - 0.75
Xcmp vddc 0 inp inn phi1 pcmp1 out comparator

* Servo: the search's input difference, and the delay periods' overdrive
Vactive active 0 pwl(0 0 {period} 0 {period + 1n} 1 {(search + 1) * period} 1 {(search + 1) * period + 1n} 0)
Vupdate update 0 pulse(0 1 {phase + settle} {edge} {edge} {window - edge} {period})
Bstep 0 servo I = 1p / {window} * v(update) * v(active) * (v(out) > {vdd / 2} ? -1 : 1)
+ * {span} * pow(0.5, floor(time / {period}) - 1)
Cservo servo 0 1p

* Decision that the input charged now is for, and the rounds' decisions:
* round of decision d, its place in the round, and those of the decision
* last made. A node holds an integer only to within its tolerance, so
* each floor is taken half a count up.
.param lead = {period - phase - opens + 1n}
Bnext next 0 V = floor((time + {lead}) / {period})
Bplace place 0 V = v(next) - {first} - 4 * floor((v(next) - {first} + 0.5) / 4)
Bmade made 0 V = floor(time / {period})
Bmadeplace madeplace 0 V = v(made) - {first} - 4 * floor((v(made) - {first} + 0.5) / 4)
Bround round 0 V = floor((v(made) - {first} + 0.5) / 4)

* Overdrive of the delay periods (below, above, below) and of the rounds
Btest test 0 V = v(next) < {search + 0.5} ? 0 : (v(next) < {search + 1.5} ? {-overdrive} : (v(next) < {search + 2.5} ? {overdrive}
+ : (v(next) < {search + 3.5} ? {-overdrive} : (abs(v(place) - 1) < 0.5 ? {overdrive} : (abs(v(place) - 3) < 0.5 ? {-overdrive} : 0)))))

* Searches A (places 2, after a 1) and B (places 0, after a 0)
Bstepa 0 servoa I = 1p / {window} * v(update) * (v(made) > {first - 0.5} && abs(v(madeplace) - 2) < 0.5 ? 1 : 0)
+ * (v(out) > {vdd / 2} ? -1 : 1) * {hspan} * pow(0.5, v(round))
Bstepb 0 servob I = 1p / {window} * v(update) * (v(made) > {first - 0.5} && abs(v(madeplace)) < 0.5 ? 1 : 0)
+ * (v(out) > {vdd / 2} ? -1 : 1) * {hspan} * pow(0.5, v(round))
Cservoa servoa 0 1p
Cservob servob 0 1p
Bhyst hyst 0 V = v(next) < {first - 0.5} ? 0 : (abs(v(place) - 2) < 0.5 ? v(servoa) : (abs(v(place)) < 0.5 ? v(servob) : 0))

* Inputs: 50 fF each, charged while phi1 is low and then floating
Vsample sample 0 pulse(0 1 {phase + opens} {edge} {edge} {period - phase - opens - closes - 2 * edge} {period})
Cinp inp 0 {cin}
Cinn inn 0 {cin}
Bchargep 0 inp I = {gsw} * v(sample) * ({vcmi} + (v(servo) + v(test) + v(hyst)) / 2 - v(inp))
Bchargen 0 inn I = {gsw} * v(sample) * ({vcmi} - (v(servo) + v(test) + v(hyst)) / 2 - v(inn))

* Breakpoints through phi1's falling edge and the decision, so that the
* time step stays short where the latch regenerates and long elsewhere.
* With the trapezoidal rule and 0.2 ns steps throughout, the search ended
* up to 7 mV off on an early netlist of the comparator, because the
* regeneration fell between two steps; Gear's method with these
* breakpoints agreed within 0.15 mV and 3 % of delay with a run of 20 ps
* steps at tt, ss and ff.
Vsteps steps 0 pwl(0 0 {phase - 0.25n} 0 {phase} 0 {phase + 0.1n} 0 {phase + 0.2n} 0 {phase + 0.3n} 0
+ {phase + 0.4n} 0 {phase + 0.5n} 0 {phase + 0.6n} 0 {phase + 0.7n} 0 {phase + 0.8n} 0 {phase + 0.9n} 0
+ {phase + 1n} 0 {phase + 1.2n} 0 {phase + 1.4n} 0 {phase + 1.6n} 0 {phase + 1.8n} 0 {phase + 2n} 0
+ {phase + 2.5n} 0 {phase + 3n} 0 {period} 0 r=0)
Rsteps steps 0 1k

.ic v(servo) = 0 v(servoa) = 0 v(servob) = 0 v(inp) = {vcmi} v(inn) = {vcmi}
.options method=gear
.tran 0.05n {tstop} 0 1n

.control
set num_threads=1
run

* Offset: where the search ended. A search that ends at the edge of its
* range has not found the offset, so it runs a measure that must fail,
* which voids the run.
let last = length(time) - 1
let found = v(servo)[last]
if abs(found) gt reach - resolution / 2
    echo "the search ended at the edge of its range, so the offset lies beyond it"
    meas tran beyond when v(servo)=1 cross=1
    let offset_mv = beyond * 1e3
else
    let offset_mv = found * 1e3
end
echo "offset_mv = $&offset_mv"

* Hysteresis: where searches A and B ended, each about the offset found
let after_one = v(servoa)[last]
let after_zero = v(servob)[last]
if abs(after_one) gt hreach - hresolution / 2 or abs(after_zero) gt hreach - hresolution / 2
    echo "a hysteresis search ended at the edge of its reach"
    meas tran unreached when v(servo)=1 cross=1
else
    let hysteresis_mv = (after_one - after_zero) * 1e3
    echo "hysteresis_mv = $&hysteresis_mv"
end

* Delay and kickback in the periods that decide up (search + 2) and down
* (search + 3); phi1 falls for the (k + 1)th time in period k
let vdiff = v(inp) - v(inn)
let delay = vector(2)
let kick = vector(2)
let index = 0
foreach direction rise fall
    let count = search + 3 + index
    meas tran t_clock when v(phi1)=$&half fall=$&count
    let from = t_clock - 1n
    let to = t_clock + 20n
    let t_out = 0
    meas tran t_out when v(out)=$&half $direction=1 td=$&t_clock
    if t_out le t_clock
        echo "out did not toggle in the $direction period"
        meas tran toggled when v(servo)=1 cross=1
    end
    meas tran before find vdiff at=$&from
    meas tran highest max vdiff from=$&from to=$&to
    meas tran lowest min vdiff from=$&from to=$&to
    let up = highest - before
    let down = before - lowest
    let delay[index] = t_out - t_clock
    let kick[index] = (up + down + abs(up - down)) / 2
    let index = index + 1
end
let kickback_mv = vecmax(kick) * 1e3
if vecmin(delay) gt 0
    let delay_ns = vecmax(delay) * 1e9
    echo "delay_ns = $&delay_ns"
end
echo "kickback_mv = $&kickback_mv"

* Supply current of the cell over the whole periods after the warm-up,
* and its static part, the preamplifier's, late in phase 1
let start = period
let stop = (search + 3) * period
meas tran supply avg i(Vmeter) from=$&start to=$&stop
let quiet_from = period + phase - 40n
let quiet_to = period + phase - 10n
meas tran static avg i(Vmeter) from=$&quiet_from to=$&quiet_to
let current_ua = supply * 1e6
let preamp_ua = static * 1e6
echo "current_ua = $&current_ua"
echo "preamp_ua = $&preamp_ua"
.endc
.end
