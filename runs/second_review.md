# Second review of the plan (issue 7)

The second review raised three cases against the plan (Leyden cells architecture). None of the OLE, the OTA, `ota_dc` or the integrator is built yet, so each case was checked with the shortest run that does not need them. Case 1 is a hand calculation, case 2 a NumPy script on an assumed OTA curve, and case 3 an ngspice deck of ideal elements. All three cases held. Their rows are in the second table of the project's Design review.

The runs were made with ngspice-45, Python 3.11.7 and NumPy 2.4.6, from a scratch folder outside the repository whose `.spiceinit` holds `set num_threads=1`. `$REPO` stands for the repository root. Neither run uses a random draw.

## Case 1: OLE threshold error

Nothing was simulated, because the OLE does not exist. The arithmetic of the case was checked by hand against the Specification, Operation and Alpha and beta sections of the plan.

- Over threshold at 0.62 V. The designated up step starts at y = -0.45 V with x = 0.9 V, so y + x = 0.45 V. That is below both 0.50 V and 0.62 V, so the step takes no decision, as intended. The fit uses the recorded c, so a wrong threshold does not move alpha, beta or the offset. The behavioural modulator compares a_i + a_{i-1} with exactly plus and minus Vref, so the dynamic-range rows never see the threshold. In use, y = 0.3 V and x = 0.3 V give y + x = 0.60 V < 0.62 V, so 'over' stays low and the output goes to 0.60 V, beyond the 0.55 V that the OTA is designed for. The gain rows are measured only to 0.5 V, so no row sees it.
- Over threshold at 0.40 V. The same designated step gives y + x = 0.45 V > 0.40 V, so 'over' fires and y[n+1] = -0.45 + 0.9 - 1.0 = -0.55 V. The output moves by -0.1 V instead of +0.9 V. The settling figure then comes from a 0.1 V step, which slews far less than the 0.9 V step that the row is meant to measure. The decision is printed as a 0 or 1 figure, but no row limits it.
- The only limit on the OLE in the specification is `comparator_delay` (a delay at 10 mV overdrive, stretch). No row or bench measures the threshold, although the OTA range of plus or minus 0.55 V rests on an error of at most 50 mV.

Conclusion: the case holds for the plan.

## Case 2: gain drop from 11 levels

Command:

    python3 $REPO/benches/review/gain_drop_levels.py

The script takes an OTA whose incremental gain is 1000 (1 - 0.096 v^2), 2.4 % lower at 0.5 V than at 0 V. It forms the input voltage from the integral of 1/gain, so each pair gain is the exact ratio of output change to input change. Printed (pair lines shortened):

    gain(v) = 1000 (1 - 0.096 v^2), true drop at 0.5 V is 2.4 %
      pair centred at -0.45 V: gain 980.474
      pair centred at -0.05 V: gain 999.680
      pair centred at +0.05 V: gain 999.680
      pair centred at +0.45 V: gain 980.474
    drop_11_levels_low_pct = 1.9212
    drop_11_levels_high_pct = 1.9212
    drop_11_levels_pct = 1.9212
    close pairs: 17 levels, extra at -0.51, -0.49, -0.01, +0.01, +0.49, +0.51 V
    drop_close_pairs_low_pct = 2.4000
    drop_close_pairs_high_pct = 2.4000
    drop_close_pairs_pct = 2.4000
    drop_true_pct = 2.4000

With the 11 levels, the edge gain averages 0.4 V to 0.5 V and reads 1.95 % low, and the centre pair reads 0.03 % low. The reported drop is 1.92 %, which passes the 2 % row although the true drop is 2.4 %. Pairs 10 mV either side of each edge and of 0 V read 2.40 %. The outer levels at plus or minus 0.51 V stay inside the 0.55 V design range. A 20 mV pair has one fifth of the input change of a 100 mV pair (about 20 uV at 60 dB), and the planned vntol of 1e-9 V still resolves that to about 0.005 %.

Conclusion: the case holds for the plan.

## Case 3: sign of the reference connection

Command:

    ngspice -b $REPO/benches/review/reference_sign.sp

The deck holds three copies of one ideal differential integrator (Cs = Cf = 300 fF, a fully differential VCVS of gain 1e6 as the OTA, `sw` switches of 100 Ohm and 1e12 Ohm driven by phi1, phi1d, phi2 and phi2d of the plan's clocking at 3.2 MHz, vcm 0.9 V, vcmi 1.2 V, vocm 0.8 V, vrefp 1.4 V, vrefn 0.4 V). Each copy starts at y = 0.4 V (Cf preset with uic), samples inp = 1.05 V and inn = 0.75 V (x = 0.3 V) in phase 1 and connects its input plates in phase 2 as follows: crossed (inp plate to vrefn, inn plate to vrefp), straight (inp plate to vrefp, inn plate to vrefn), or both to vcm. The output is read at 150 ns and at 302 ns. Printed:

    y0_crossed          =  3.999996e-01
    y1_crossed          =  1.699997e+00
    y0_straight         =  3.999996e-01
    y1_straight         =  -2.999994e-01
    y0_zero             =  3.999996e-01
    y1_zero             =  6.999986e-01
    dy_crossed = 1.299997e+00
    dy_straight = -6.99999e-01
    dy_zero = 2.999990e-01
    dy_plan_over = -7.00000e-01
    dy_plan_zero = 3.000000e-01
    dy_crossed_swapped = -1.30000e+00
    dy_zero_swapped = -2.99999e-01

Sign convention: the OTA input that takes the Cs of the inp half drives outp through its Cf, and y = outp - outn. With that naming, a zero decision moves y by +0.30 V, which is the +x term of y[n+1] = y[n] + (Cs/Cf)(x - 2Vref c). The straight connection moves y by -0.70 V, which is x - 2Vref for c = +1 as the plan's equation requires. The crossed connection that the plan gives for 'over' moves y by +1.30 V (x + 2Vref) and leaves the output at 1.7 V.

A swap of output names does not rescue the crossed connection. Charge conservation gives dy = (Cs/Cf)(x - (vp - vn)), where vp and vn are the phase-2 levels of the inp and inn plates, so crossed gives (Cs/Cf)(x + 2Vref). Renaming the outputs negates the whole change to -(x + 2Vref), as `dy_crossed_swapped` shows. The feedback term then has the right sign, but the input term becomes -x (`dy_zero_swapped` = -0.30 V), and the OLE's estimate y + x no longer predicts the output. The input and feedback terms change sign together, so no naming gives x - 2Vref. Renaming the inputs as well is the straight connection under other labels, and the port table fixes x as inp - inn. For 'under' the same relation gives x + 2Vref with the crossed connection, which is what c = -1 requires (worked by hand, not run).

Conclusion: the case holds for the plan. The fix is straight for 'over', crossed for 'under' and vcm for no decision. The deck uses ideal elements and checks the equation, not a cell.
