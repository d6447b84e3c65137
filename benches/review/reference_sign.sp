* Reference sign of the local feedback

.param cs=300f cf=300f gain=1e6

* Supplies and references
vvcm   vcm   0 0.9
vvcmi  vcmi  0 1.2
vvocm  vocm  0 0.8
vvrefp vrefp 0 1.4
vvrefn vrefn 0 0.4

* Input x = 0.3 V about vcm
vinp inp 0 1.05
vinn inn 0 0.75

* Clock phases
vphi1  phi1  0 pulse(0 1.8 0       0.5n 0.5n 145.75n 312.5n)
vphi1d phi1d 0 pulse(0 1.8 2n      0.5n 0.5n 145.75n 312.5n)
vphi2  phi2  0 pulse(0 1.8 156.25n 0.5n 0.5n 145.75n 312.5n)
vphi2d phi2d 0 pulse(0 1.8 158.25n 0.5n 0.5n 145.75n 312.5n)

.model switch sw vt=0.9 vh=0 ron=100 roff=1e12

* Ideal integrator
* refa and refb are the phase-2 levels of the plates that sampled inp and inn.
* The OTA input sm takes the inp half and its Cf goes to outp, so a positive x
* raises outp - outn, as the +x term of y[n+1] = y[n] + x - 2Vref c requires.
.subckt integrator inp inn refa refb outp outn vcmi vocm phi1 phi1d phi2 phi2d

* Input and reference switches
s1a inp  platea phi1d 0 switch
s1b inn  plateb phi1d 0 switch
s2a refa platea phi2d 0 switch
s2b refb plateb phi2d 0 switch

csa platea otaa {cs}
csb plateb otab {cs}

* OTA-plate switches
s3a otaa vcmi phi1 0 switch
s3b otab vcmi phi1 0 switch
s4a otaa sm   phi2 0 switch
s4b otab sp   phi2 0 switch

* Preset y = 0.4 V with the OTA inputs at vcmi
cfa sm outp {cf} ic=0.2
cfb sp outn {cf} ic=0.6

* Ideal OTA
eoutp outp vocm sp sm {gain/2}
eoutn outn vocm sm sp {gain/2}
.ends

* Over with the plan's crossed connection, over straight, and a zero decision
xcrossed  inp inn vrefn vrefp outp_crossed  outn_crossed  vcmi vocm phi1 phi1d phi2 phi2d integrator
xstraight inp inn vrefp vrefn outp_straight outn_straight vcmi vocm phi1 phi1d phi2 phi2d integrator
xzero     inp inn vcm   vcm   outp_zero     outn_zero     vcmi vocm phi1 phi1d phi2 phi2d integrator

.options reltol=1e-6 vntol=1e-9

.control
set num_threads=1
echo "reference_sign: one period at 3.2 MHz, x = 0.3 V, y = 0.4 V at the start"

* The ideal OTA output cannot be held by .ic, so the Cf preset needs uic.
tran 0.05n 312.5n uic

* Output at the end of phase 1 and of phase 2
let y_crossed  = v(outp_crossed) - v(outn_crossed)
let y_straight = v(outp_straight) - v(outn_straight)
let y_zero     = v(outp_zero) - v(outn_zero)
meas tran y0_crossed  find y_crossed  at=150n
meas tran y1_crossed  find y_crossed  at=302n
meas tran y0_straight find y_straight at=150n
meas tran y1_straight find y_straight at=302n
meas tran y0_zero     find y_zero     at=150n
meas tran y1_zero     find y_zero     at=302n

let dy_crossed  = y1_crossed - y0_crossed
let dy_straight = y1_straight - y0_straight
let dy_zero     = y1_zero - y0_zero
let dy_plan_over = 0.3 - 1.0
let dy_plan_zero = 0.3

* Read with the output names swapped
let dy_crossed_swapped = -dy_crossed
let dy_zero_swapped    = -dy_zero

echo "results"
print dy_crossed
print dy_straight
print dy_zero
print dy_plan_over
print dy_plan_zero
print dy_crossed_swapped
print dy_zero_swapped
.endc

.end
