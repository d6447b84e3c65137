* On-resistance of the switch samples against the passed level

* Transmission gates: CK held at vdd, A at the level, Z 10 mV below it;
* the sweep runs from 0.3 V in steps of 0.05 V, so point 12 is 0.9 V
Vsup sup 0 {vdd}
Vlevel lev 0 0.9
Etg1 etg1 0 lev 0 1
Vmtg1 etg1 ztg1 -0.01
X1 lev ztg1 sup sup 0 tg_1x
Etg2 etg2 0 lev 0 1
Vmtg2 etg2 ztg2 -0.01
X2 lev ztg2 sup sup 0 tg_2x

* Bootstrapped switches: CK at 3.2 MHz, starting low; four periods at 0.3 V
* let the doubler and C3 settle, then IN steps from 0.3 V to 1.5 V by 0.1 V
* each period, with OUT 10 mV below IN
Vck ck 0 pulse(0 {vdd} 156.25n 0.5n 0.5n 145.75n 312.5n)
Vin in 0 pwl(0 0.3 1562.4n 0.3 1562.5n 0.4 1874.9n 0.4 1875.0n 0.5 2187.4n 0.5
+ 2187.5n 0.6 2499.9n 0.6 2500.0n 0.7 2812.4n 0.7 2812.5n 0.8 3124.9n 0.8 3125.0n 0.9
+ 3437.4n 0.9 3437.5n 1.0 3749.9n 1.0 3750.0n 1.1 4062.4n 1.1 4062.5n 1.2 4374.9n 1.2
+ 4375.0n 1.3 4687.4n 1.3 4687.5n 1.4 4999.9n 1.4 5000.0n 1.5)
Eb1 eb1 0 in 0 1
Vmb1 eb1 outb1 -0.01
X3 in outb1 ck sup 0 boot_1x
Eb2 eb2 0 in 0 1
Vmb2 eb2 outb2 -0.01
X4 in outb2 ck sup 0 boot_2x

.control
* Limit of 7 R x 300 fF under 140 ns, in kOhm
let limit = 140e-9 / 7 / 300e-15 / 1e3

dc Vlevel 0.3 1.5 0.05
let r_tg1 = 0.01 / abs(i(Vmtg1)) / 1e3
let r_tg2 = 0.01 / abs(i(Vmtg2)) / 1e3
let levels = v(lev)
foreach name tg1 tg2
    let r = r_{$name}
    let rmax = vecmax(r)
    let variation = vecmax(r) / vecmin(r)
    let settle = 7 * rmax * 1e3 * 300e-15 * 1e9
    let low = -1
    let high = -1
    let k = 0
    while k < length(r)
        if r[k] > limit
            if low < 0
                let low = levels[k]
            end
            let high = levels[k]
        end
        let k = k + 1
    end
    let width = 0
    if low >= 0
        let width = high - low + 0.05
    end
    let mid = r[12]
    echo "{$name}_ron_max_kohm = $&rmax"
    echo "{$name}_ron_mid_kohm = $&mid"
    echo "{$name}_ron_variation = $&variation"
    echo "{$name}_settle_ns = $&settle"
    echo "{$name}_slow_from_v = $&low"
    echo "{$name}_slow_to_v = $&high"
    echo "{$name}_slow_window_v = $&width"
end

* Bootstrapped switches: current 6 ns before the end of each on phase
tran 0.1n 5390n
foreach name b1 b2
    let r = vector(13)
    let k = 0
    while k < 13
        let at = 156.25e-9 + (k + 4) * 312.5e-9 + 140e-9
        meas tran current find i(Vm{$name}) at=$&at
        let r[k] = 0.01 / abs(current) / 1e3
        let k = k + 1
    end
    let rmax = vecmax(r)
    let variation = vecmax(r) / vecmin(r)
    let settle = 7 * rmax * 1e3 * 300e-15 * 1e9
    let over = 0
    let k = 0
    while k < 13
        if r[k] > limit
            let over = over + 0.1
        end
        let k = k + 1
    end
    echo "{$name}_ron_max_kohm = $&rmax"
    echo "{$name}_ron_variation = $&variation"
    echo "{$name}_settle_ns = $&settle"
    echo "{$name}_slow_window_v = $&over"
end
.endc
.end
