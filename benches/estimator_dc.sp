* Overload estimator thresholds, each found by bisection

* Each trial is one transient. It starts 5 ns before phi1 falls, with the
* bottom plates at the previous levels and the comparators about to make
* the previous decision, and runs a whole phase 2, in which the top plates
* reset, and a phase 1 at the trial's levels, at whose end both
* comparators decide. The previous levels lie at the far side of the range
* in half of the searches and beyond the threshold on the trial's side in
* the other half, so the phase-2 switches settle from their largest step
* either way and each comparator starts from either decision. Each
* threshold is searched in four splits of y + x, and every trial is
* written to trials.txt for the post script.
.param phase = 146.25n
.param gap = 10n
.param delay = 2n
.param edge = 0.5n
.param vcm = 0.9
.param vcmi = 1.2
.param vocm = 0.8
.param vrefn = 0.4

* Edges: phi1 falls at t1f, phi2 rises at t2r and falls at t2f, phi1
* rises at t1r and falls at t1e; decisions are read 10 ns after that
.param t1f = 5n
.param t2r = {t1f + gap}
.param t2f = {t2r + phase}
.param t1r = {t2f + gap}
.param t1e = {t1r + phase}
.param tread = {t1e + 10n}
.csparam tread = {tread}
.csparam vocm = {vocm}
.csparam vcm = {vcm}
.csparam t2 = {t2r}
.csparam t2e = {t2r + edge}
.csparam vcmi = {vcmi}

* Comparator inputs at the first decision, as the previous levels leave
* them, held by switches outside the cells for the first 2 ns; the
* control block sets each level
Vhold hold 0 pwl(0 1 2n 1 2.5n 0)
Vopi opi 0 {vcmi}
Voni oni 0 {vcmi}
Vupi upi 0 {vcmi}
Vuni uni 0 {vcmi}
Sop op opi hold 0 preset
Son on oni hold 0 preset
Sup up upi hold 0 preset
Sun un uni hold 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1k roff=1e15

* Supplies, references and clocks
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Vrefn vrefn 0 {vrefn}
Vphi1 phi1 0 pwl(0 {vdd} {t1f} {vdd} {t1f + edge} 0 {t1r} 0 {t1r + edge} {vdd} {t1e} {vdd} {t1e + edge} 0)
Vphi1d phi1d 0 pwl(0 {vdd} {t1f + delay} {vdd} {t1f + delay + edge} 0 {t1r + delay} 0
+ {t1r + delay + edge} {vdd} {t1e + delay} {vdd} {t1e + delay + edge} 0)
Vphi2 phi2 0 pwl(0 0 {t2r} 0 {t2r + edge} {vdd} {t2f} {vdd} {t2f + edge} 0)
Vphi2d phi2d 0 pwl(0 0 {t2r + delay} 0 {t2r + delay + edge} {vdd} {t2f + delay} {vdd} {t2f + delay + edge} 0)

* Integrator output y and input x, each stepping from the previous level
* to the trial's as phase 2 starts; the control block sets them
Vyp yp 0 pwl(0 {vocm} {t2r} {vocm} {t2r + edge} {vocm})
Vyn yn 0 pwl(0 {vocm} {t2r} {vocm} {t2r + edge} {vocm})
Vxp xp 0 pwl(0 {vcm} {t2r} {vcm} {t2r + edge} {vcm})
Vxn xn 0 pwl(0 {vcm} {t2r} {vcm} {t2r + edge} {vcm})

* Bias, estimator and the two comparators; the bias's other branches sit
* at their users' diode voltages
Xbias vdd 0 vdd ntop ncas pcas pcmp1 pcmp2 ncmp1 ncmp2 bias
Vntop ntop 0 {vdd - 0.75}
Vncas ncas 0 {vdd - 0.75}
Vpcas pcas 0 0.6
Bncmp1 ncmp1 0 V = {vdd} - 0.75
Bncmp2 ncmp2 0 V = {vdd} - 0.75
Xest vdd 0 yp yn xp xn vcm vrefn vcmi phi1d phi2 phi2d op on up un estimator
Xover vdd 0 op on phi1 pcmp1 over comparator
Xunder vdd 0 up un phi1 pcmp2 under comparator

* Breakpoints through phi1's last falling edge, so that the time step
* stays short where the latches regenerate and long elsewhere. A step
* that jumps the regeneration moves the trip point by millivolts.
Vsteps steps 0 pwl(0 0 {t1e - 0.25n} 0 {t1e} 0 {t1e + 0.1n} 0 {t1e + 0.2n} 0 {t1e + 0.3n} 0
+ {t1e + 0.4n} 0 {t1e + 0.5n} 0 {t1e + 0.6n} 0 {t1e + 0.7n} 0 {t1e + 0.8n} 0 {t1e + 0.9n} 0
+ {t1e + 1n} 0 {t1e + 1.2n} 0 {t1e + 1.4n} 0 {t1e + 1.6n} 0 {t1e + 1.8n} 0 {t1e + 2n} 0
+ {t1e + 2.5n} 0 {t1e + 3n} 0)
Rsteps steps 0 1k

* Skip the operating point's first Newton pass: from all nodes at zero it
* drove the body expression of a comparator's res_xhigh_po load out of
* range on one mismatch sample, an error that voids the run, where gmin
* stepping finds the point at once.
.options method=gear noopiter
.tran 0.05n {tread} 0 5n

.control
set num_threads=1
shell rm -f trials.txt

* Searches by number: thresholds +Vref (0 to 3) and -Vref (4 to 7), each
* with y = yfix + yfrac s for the searched sum s and x = s - y: y alone,
* x alone, both of the sum's sign, and y at the far side of the range
* with x beyond the threshold. side is 1 for previous levels at the far
* side and -1 for previous levels on the trial's side. The loop's state
* lives in the const plot, which every simulation's plot can read.
setplot const
compose targets values 0.5 0.5 0.5 0.5 (-0.5) (-0.5) (-0.5) (-0.5)
compose yfix values 0 0 0 (-0.5) 0 0 0 0.5
compose yfrac values 1 0 0.5 0 1 0 0.5 0
compose side values 1 (-1) 1 (-1) 1 (-1) 1 (-1)
let window = 0.1
let halvings = 6
let search = 0
while search lt 8
  let target = targets[search]
  let lo = target - window
  let hi = target + window
  let yprev = -target * side[search]
  let xprev = -1.8 * target * side[search]
  let sprev = yprev + xprev
  let dover = 0.05 * ((sprev gt 0.5) - (sprev le 0.5))
  let dunder = 0.05 * ((sprev lt (-0.5)) - (sprev ge (-0.5)))
  let opi = vcmi + dover / 2
  let oni = vcmi - dover / 2
  let upi = vcmi + dunder / 2
  let uni = vcmi - dunder / 2
  alter @vopi[dc] = $&opi
  alter @voni[dc] = $&oni
  alter @vupi[dc] = $&upi
  alter @vuni[dc] = $&uni
  let ypl = vocm + yprev / 2
  let ynl = vocm - yprev / 2
  let xpl = vcm + xprev / 2
  let xnl = vcm - xprev / 2
  let n = 0
  while n lt halvings
    let s = (lo + hi) / 2
    let y = yfix[search] + yfrac[search] * s
    let x = s - y
    let ypt = vocm + y / 2
    let ynt = vocm - y / 2
    let xpt = vcm + x / 2
    let xnt = vcm - x / 2
    alter @vyp[pwl] = [ 0 $&ypl $&t2 $&ypl $&t2e $&ypt ]
    alter @vyn[pwl] = [ 0 $&ynl $&t2 $&ynl $&t2e $&ynt ]
    alter @vxp[pwl] = [ 0 $&xpl $&t2 $&xpl $&t2e $&xpt ]
    alter @vxn[pwl] = [ 0 $&xnl $&t2 $&xnl $&t2e $&xnt ]
    tran 0.05n $&tread 0 5n
    set simulation = $curplot
    meas tran over_v find v(over) at=$&tread
    meas tran under_v find v(under) at=$&tread
    meas tran vdd_v find v(vdd) at=$&tread
    set over_v = "$&over_v"
    set under_v = "$&under_v"
    set vdd_v = "$&vdd_v"
    setplot const
    destroy $simulation
    echo "trial $&search $&target $&s $&y $&x $over_v $under_v $vdd_v" >> trials.txt
    * The over comparator fires above its threshold, the under one below
    if target gt 0
      let above = $over_v gt ($vdd_v / 2)
    else
      let above = $under_v lt ($vdd_v / 2)
    end
    if above
      let hi = s
    else
      let lo = s
    end
    let n = n + 1
  end
  let search = search + 1
end
.endc
.end
