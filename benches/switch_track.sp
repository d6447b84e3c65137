* Tracking error of the bootstrapped switch on a differential sine

* Two boot_1x switches sample a 100 kHz sine of 1 V peak differential about
* 0.9 V onto 300 fF each at 3.2 MHz. After four periods to settle, 32 held
* differences, one period of the sine, are read 5 ns after CK falls. The
* error against the input at the falling edge holds the switch's delay;
* the residual after the best sine through the samples is what the delay
* and a gain error cannot explain.
Vsup sup 0 {vdd}
Vck ck 0 pulse(0 {vdd} 156.25n 0.5n 0.5n 145.75n 312.5n)
Vinp inp 0 sin(0.9 0.5 100k)
Vinn inn 0 sin(0.9 -0.5 100k)
X1 inp outp ck sup 0 boot_1x
X2 inn outn ck sup 0 boot_1x
Cp outp 0 300f
Cn outn 0 300f

.control
tran 0.1n 11.5u
let held = vector(32)
let phase = vector(32)
let worst = 0
let k = 0
while k < 32
    let edge = (k + 4) * 312.5e-9 + 302.75e-9
    let at = edge + 5e-9
    meas tran vp find v(outp) at=$&at
    meas tran vn find v(outn) at=$&at
    let held[k] = vp - vn
    let phase[k] = 2 * pi * 1e5 * edge
    let error = abs(vp - vn - sin(phase[k])) * 1e3
    if error > worst
        let worst = error
    end
    let k = k + 1
end

* Best sine through the samples, which span one period
let dc = mean(held)
let a = 2 * mean(held * cos(phase))
let b = 2 * mean(held * sin(phase))
let residual = abs(held - dc - a * cos(phase) - b * sin(phase)) * 1e3
let rms = sqrt(mean(residual * residual))
let peak = vecmax(residual)
let gain = sqrt(a * a + b * b)
echo "track_error_mv = $&worst"
echo "track_residual_mv = $&peak"
echo "track_residual_rms_mv = $&rms"
echo "track_gain = $&gain"
.endc
.end
