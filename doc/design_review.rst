Design review
=============

Before any design work, the plan was reviewed by three reviewers (Design review of the plan). The table below takes each of their findings R1 to R15 to the fix that the project adopted and to the test or run that covers it. A row is filled in when the part it depends on is built. Until then its last column names the missing part and the test that the plan requires, so you can see at a glance which findings are still open. Count a finding as covered only when that column names a test or run that exists in the repository.

At present the repository holds the ``leyden`` generator package with the ``mos``, ``guard_ring``, ``mim_array``, ``nmos_pair``, ``pmos_mirror``, ``nmos_mirror``, ``switch_tg``, ``switch_boot`` and ``resistor`` generators and the composition helpers, their sample cells signed off with ``signoff run signoff/library.toml``, the block's ``bias``, ``ota``, ``comparator`` and ``estimator`` cells judged by ``signoff/integrator.toml``, the ring-closure check ``checks/ring_closure.py``, the device-stress check ``checks/device_stress.py`` with its reference inverter, the ``guard_ring_deleted`` and ``cf_short_unit`` faults, the ``mim_ratio``, ``pair_dc``, ``mirror_dc``, ``switch_ron``, ``switch_track``, ``resistor_dc``, ``bias_dc``, ``ota_dc``, ``ota_step``, ``comparator`` and ``estimator_dc`` benches, the OTA's ``ota_cascode_half_length`` fault, and the timing records in ``runs/``. R7, R11 and R15 are covered by tests or runs that exist, and R1, R3, R8, R10, R12 and R14 only in part. Of the review of the next blocks, N2, N3 and N5 are covered and N1 in part. Of the second review, case 1 is covered in part and case 2 is covered. Every other row waits for its part.

.. list-table:: Findings of the design review of the plan
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The switched-capacitor CMFB leaves the outputs without a DC path, so an operating point puts them near a rail and ``ota_dc`` reads a meaningless gain.
     - serious
     - ``ota_dc`` is a clocked transient at 3.2 MHz. A servo in the bench steps the differential output over about 11 levels from -0.5 V to +0.5 V, and the gain is taken from end-of-phase-2 samples with reltol at or below 1e-6 and vntol at or below 1e-9.
     - In part. ``benches/ota_dc.sp`` runs the extracted ``bias`` and ``ota`` clocked at 3.2 MHz through 17 levels (the 11 and the three pairs 10 mV apart), with a sampling servo, end-of-phase-2 samples, reltol 1e-6 and vntol 1e-9. At tt ``make hand-ota`` reads gm Rout as 66.47 dB from the schematic's operating point, against 66.55 dB from ``ota_dc`` at 0 V (OTA figures, Hand comparison). The comparison with 1/(1 - alpha) from ``integrator_tran`` waits for the integrator.
   * - R2
     - A settling reference taken from a second, slower pass has another history. An earlier OLE decision can flip, and the figure then reads about 100 %.
     - serious
     - Settling is measured within the one run. Two designated periods hold phi2 and phi2d for ten phase lengths, and the bench prints their decisions as 0 or 1 figures.
     - Not built yet: ``integrator_tran``. The plan requires the tt figure to agree within 10 % with exp(-t/tau) fitted to the same phase-2 waveform, and a copy of the bench with the OTA bias lowered just past the limit to read above 0.1 %.
   * - R3
     - Transmission gates that pass a level near mid-rail reach hundreds of kOhm at ss, -40 C and 1.62 V, and miss the 0.1 % settling there.
     - serious, checked
     - No switch that must settle within one phase passes a level between about 0.7 V and 1.1 V. The input and zero-decision switches are bootstrapped, and the Cs OTA-plate switches are pfets at vcmi (1.2 V).
     - The bench ``switch_ron`` of ``signoff/library.toml`` measures the on-resistance against the passed level from 0.3 V to 1.5 V at every corner and at ss, -40 C, 1.62 V. There the transmission gates exceed 7 R x 300 fF = 140 ns from 0.75 V to 1.0 V (``tg_1x``) and 0.85 V to 0.95 V (``tg_2x``), and the bootstrapped switches stay at 4.3 ns and 0.8 ns, with the binding rows ``boot_1x_settle_cold`` and ``boot_2x_settle_cold`` (Switch figures, On-resistance over 0.3 V to 1.5 V). The estimator's bottom-plate gates pass vcm and the signals near mid-rail. ``estimator_dc`` starts half of its searches with the plates at the far side of the range, and at ss, -40 C, 1.62 V (``make estimator-crossings``) gates of 1.0 um and 2.0 um left them unsettled by enough to move both thresholds by about 31 mV with the previous levels, so the gates were made 2.0 um and 4.0 um (Estimator figures, Changes tried). The reset gates pass vcmi (1.2 V) through their pfet at every crossing. Not built yet: the integrator's shortest bench at the same crossing.
   * - R4
     - A calibration impulse of 2Vref is cancelled by the first OLE, and one of Vref puts its lines where decimation removes them, so P_Q no longer depends on the coefficients.
     - serious, checked
     - The impulse height is not a simple fraction of 2Vref. The study starts at about 0.31 V.
     - Not built yet: the behavioural modulator and calibration. The plan requires a model test on the Table I case in which the finite-difference gradient at the start clearly exceeds its own noise and the calibration ends within one LSB of the analog alpha and beta.
   * - R5
     - A 10 kHz tone at -40 dBFS can leave the first OLE idle, and the dynamic range then does not depend on the calibration.
     - serious, checked
     - The dynamic range is measured with a -40 dBFS tone near 2 kHz after at least 5/(1 - alpha) settling samples, with the fitted offset applied at the first input.
     - Not built yet: the behavioural modulator. The plan requires a model test that the first OLE fires in the measured window and that the calibrated and uncalibrated figures differ on the Table I case.
   * - R6
     - With the gradient sign reversed, clipping at one can return the uncalibrated coefficients and let the fault pass, and without clipping the run overflows to NaN, which is a crash and not a catch.
     - serious, checked
     - The descent starts at the code corner farthest from the fitted alpha and beta and clips to the code range at every iteration. Saturation is logged, and the dynamic range comes from the descent's own result.
     - Not built yet: the calibration and the ``gradient_sign`` fault. The plan requires a model test that the dynamic range at the far corner is below 70 dB on the Table I case, and the fault to fail ``spec:dynamic_range`` on its figure.
   * - R7
     - Halving the cascode length costs only 3 dB to 6 dB of gain, so an OTA with a large margin still passes the 55 dB row.
     - serious
     - The design is not weakened to catch the fault. The halved and clean cases are measured at the worst corner and sample, and a miss is listed in ``signoff/pending`` with both figures.
     - ``tests/faults/ota_cascode_half_length.patch`` and its [[fault]] entry in ``signoff/integrator.toml``, with ``fails = "spec:ota_gain"``. The OTA's short cascodes (0.3 um and 0.5 um, chosen for the drop) make the fault cost 12 dB to 14 dB. In ``signoff run signoff/integrator.toml`` the faulted OTA read 48.77 dB to 54.07 dB on the 40 samples against 61.00 dB to 68.11 dB clean, so the row catches it on every sample (OTA figures, Halved cascodes).
   * - R8
     - The constant-gm current rises about 3.6 times at 125 C and 1.62 V with low resistance (ff and ss), a crossing that the CI corners never reach.
     - serious
     - The bias-scaled current stays at or below 60 uA at tt. Both crossings run outside CI, and a miss is kept as a row or listed.
     - In part. ``make bias-temperature`` (in ``make test``) and ``make bias-crossings`` (outside CI) run ``bias_dc`` on the extracted bias at both hot, low-resistance crossings. With the resistor's temperature coefficients kept, the reference current is 1.98 times its tt value at ff and 2.04 times at ss, because the reference runs near weak inversion, and the bias started at both (Bias figures, Crossings). Not built yet: ``integrator_tran``, which the plan requires at ff and at ss, each at 125 C, 1.62 V and low resistance.
   * - R9
     - A conventional one-bit loop with the NTF (1 - z^-1)^3 is unstable, so a simulated test against equation (4) can never pass.
     - serious
     - Equation (4) is compared with the linear model within 0.1 dB, and the mixed-mode model with unit coefficients, no noise and Q2 bypassed with 76.7 dB within 1 dB.
     - Not built yet: the behavioural modulator. The plan requires both model tests and a copy with a wrong NTF order that must fail.
   * - R10
     - A second settling pass, a long calibration and a gradient fault that repeats every ``integrator_tran`` run take 60 to 80 minutes on 2 cores.
     - serious
     - The integrator bench makes one pass of about 16 periods and the Numba build is cached. One run of each bench is timed on the machine before its budget is fixed, and each bench's wall time is printed in the CI log.
     - Partly. ``runs/`` records the wall times of CI and signoff with the core count. The whole CI run with every bench and fault, which must end within 45 minutes on 2 cores, is not measured yet because the benches do not exist.
   * - R11
     - At a MIM pitch of 4.9 um, a via2 tab outside the capm leaves less than the capm.11 spacing to the next unit, so inner units cannot be connected.
     - serious
     - The pitch is at least 5.15 um, derived in the rules table from capm.8, capm.11, the via2 size and the met3 enclosure.
     - The tcltests ``mim-pitch-unit_3.4``, ``mim-pitch-unit_4.0`` and ``mim-pitch-drawn`` in ``tests/leyden/mim_array.test`` check the pitch (5.15 um by 4.88 um for a 3.4 um unit, from ``leyden::mim_pitch`` in the rules table), and signoff drc passes on both sample arrays, ``mim_csf`` (3.4 um units) and ``mim_ab`` (4.0 um units), in both of the kit's decks.
   * - R12
     - The folded cascode's noise factor and the truncation in Q2 leave only 1 dB to 2 dB of margin at ss, 125 C and low capacitance.
     - minor
     - The model injects 11kT/Cs at the corner's temperature with Cs from the extracted netlist, and the study chooses Cs with at least 2 dB of margin (12 units to start).
     - Partly. The sample array ``mim_csf`` realises Cs and Cf of both halves at 12 units each, and the row ``mim_unit_cap`` of ``signoff/library.toml`` measures 26.45 fF a unit at tt, 317.4 fF a capacitor with its wiring (MIM array figures, Capacitance and ratio). Not built yet: the behavioural modulator and the noise bench. The plan requires the dynamic range printed with and without the injected noise, and the stretch noise row once the noise bench exists.
   * - R13
     - Every switch is open at t = 0, so the CMFB and summing nodes start floating and take 9 to 28 periods to settle, longer than the warm-up before the fit.
     - serious
     - The deck sets ``.ic`` on the outputs, summing nodes and labelled CMFB nodes (without uic), sizes the warm-up from the measured convergence and prints the output common-mode error at the first fitted period, which must be at most 1 mV.
     - Not built yet: ``integrator_tran``. The plan requires a start-up run from each rail at ss and ff that converges before the fit window.
   * - R14
     - With the top sources below the tail current, a folding node collapses while the OTA slews and the output slews on the small branch current.
     - minor
     - Each top source carries at least 1.2 times the tail current, counted in the current budget.
     - In part. The tail takes its current from the top mirror's T branch, so each top source carries 1.25 times the tail from whole units of one common-centroid mirror, whatever the bias branches' spread (OTA figures, Circuit). ``ota_step`` slews at every corner and sample without a collapse of the folding nodes showing in its figures. Not built yet: ``integrator_tran``, which the plan requires at the crossings.
   * - R15
     - A fault patch that stops the build proves nothing (a 7-unit Cf refused by ``mim_array``), and the ring-closure check cannot see a deleted ring nested inside another ring of its kind.
     - minor
     - The Cf patch disconnects one unit in the layout script and leaves it drawn, so LVS sees 7 units against 8. The ring fault is planted on a cell with exactly one ring.
     - Ring fault: the ``guard_ring_deleted`` [[fault]] entry in ``signoff/library.toml``, which runs the ring-closure check on ``mos_n1`` with its one guard ring deleted. Cf fault: the ``cf_short_unit`` [[fault]] entry, which cuts the bottom-plate via2 of one ``cfp`` unit of ``mim_csf`` in its layout script and leaves the unit drawn. The generator still runs, and the planted copy fails on the lvs item (5 capacitors in the layout against 4 in the schematic, with one bottom plate on a net of its own).

Review of the next blocks
-------------------------

Before the bias, the OTA, the comparator and the estimator were designed, the plan and the measured library were reviewed once more (Design review of the plan, Review of the next blocks). The table takes each finding to its fix and to the test or run that covers it.

.. list-table:: Findings of the review of the next blocks
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - An open-loop ``ota_dc`` makes the OTA supply the CMFB refresh charge as a steady current, so it reads gm (Rout parallel 1/(fs Cr)), 54.8 dB for a 60 dB OTA with one 26 fF unit.
     - serious, checked
     - ``ota_dc`` holds the OTA in the integrator's own Cs and Cf connection, drives the input through Cs and takes the gain from end-of-phase-2 samples.
     - In part. ``ota_dc`` holds the OTA in the integrator's own Cs and Cf connection with bench capacitors and samples at the end of phase 2. Its gain at 0 V agrees with gm Rout within 0.1 dB at tt (see R1). The comparison with 1/(1 - alpha) waits for ``integrator_tran``. No open-loop figure is printed.
   * - N2
     - Sweeps of the two output stacks read a differential gain drop of 4.7 % to 13.8 % at tt and up to 30 % at ss 125 C over plus or minus 0.25 V per side, although every device stays in saturation.
     - serious
     - The drop is budgeted from R(V) sweeps of the candidate stacks at tt, ss 125 C and the hot crossing before the OTA is laid out, and the topology is chosen from them.
     - ``make ota-stacks`` sweeps R(V) of six candidate stacks at tt, ss 125 C and the hot crossing, and the topology and lengths were chosen from it (OTA figures, Gain-drop budget). ``ota_dc`` runs at every corner, on 40 samples and at the crossings. The drop stays above 2 % everywhere (4.49 % at tt, 9.63 % at ss, 3.57 % to 6.22 % on the samples), and the row ``integrator:spec:ota_gain_drop`` stays listed with the analysis.
   * - N3
     - ngspice ignores tc1 and tc2 of res_xhigh_po, whose body value depends on its own voltage, so the constant-gm current reads 1.03 times its tt value at ss where the coefficients give 1.61 times.
     - serious, checked
     - Every temperature figure of the bias is also run with a copy of the resistor whose value carries tc1 and tc2 through ``temper``, and the gap stands as a 'tool:' row in ``signoff/pending``.
     - ``make resistor-temp`` shows the gap on ``res_100k`` (100.02 kOhm and 99.99 kOhm at -40 C and 125 C on the kit's model, 117.19 kOhm and 78.03 kOhm with the copy). ``make bias-temperature`` runs ``signoff/bias_temperature.toml``, ``bias_dc`` with the copy at the block's corners and the crossings, and the bias meets its rows there (SIGNOFF PASS). The hand comparison of the reference current at 125 C and at -40 C against tt is in Bias figures, Hand comparisons: 1.732 and 0.674 simulated, 1.692 and 0.660 from the weak-inversion law. The gap stands as ``part:bias:resistor_tc`` in ``signoff/pending``.
   * - N4
     - Designated settling steps that start at y + x = plus or minus 0.45 V let a threshold that errs by 48 mV fire on a 3 mV state error, and ``integrator_tran`` then fails with every limit met.
     - minor
     - Each designated step starts from y = -0.5 V with x = +0.9 V, or the reverse, so y + x lies 100 mV inside the nominal threshold.
     - Not built yet: ``integrator_tran``.
   * - N5
     - A plain inverter of 2 um and 4 um at ff, -40 C and 1.98 V overshoots to 1.985 V on its own 0.5 ns edge, so no repair of the bootstrapped switch can bring every device below 1.98 V.
     - serious, checked
     - The stress check keeps its 1.98 V limit and its peak, and also reports each device's excess over the switch's own inverter and load, drawn apart in the same deck. The repair aims at that excess.
     - ``make check-stress`` on the extracted ``boot_1x`` at ff, -40 C, 1.98 V (hard start), at the hot crossing ff, 125 C, 1.62 V, and with vdd ramping from 0 V over 10 us, each with the reference inverter copied from the extraction by ``checks/reference_inverter.py``. The redrawn switch peaks at 2.027 V, 0.022 V over its inverter's 2.005 V, and at 1.653 V at the hot crossing, 0.007 V over (Switch figures, Device stress). ``make hand-stress`` compares the reference with a plain inverter under a load lumped by hand. Both peaks stay listed in ``signoff/pending`` as ``part:switch_boot:stress`` and ``part:switch_boot:stress_excess``.

Second review
-------------

A second review of the plan (issue 7) raised three more cases. None of the parts they concern was built then, so each case was checked with the shortest run available. The first case was checked by hand, the second with the script ``benches/review/gain_drop_levels.py`` and the third with the ideal-element deck ``benches/review/reference_sign.sp``. The commands and their output are in Second review of the plan (issue 7). All three cases held, and the table gives the fix for each.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - No row limits the OLE threshold error. An over threshold of 0.62 V lets y + x = 0.6 V pass undetected, outside the 0.55 V range that the OTA is designed for. A threshold of 0.40 V makes the designated up step fire and move the output by only -0.1 V, and the wrong decision is printed without a limit.
     - A bench measures both OLE thresholds at every corner, crossing and mismatch sample and fails when either is more than 50 mV from its nominal value. ``integrator_tran`` fails when a designated period makes another decision than the one intended (none for both designated steps).
     - In part. ``estimator_dc`` finds both thresholds of the extracted estimator with both comparators in four splits of y and x, starting from either previous decision, and the rows ``estimator_threshold_error`` (tt, ss and ff) and ``estimator_threshold_error_samples`` (40 samples at tt) fail above 50 mV. ``make estimator-crossings`` runs it at the crossings, and ``make hand-estimator`` compares its trip points at tt with those from the extracted capacitors (Estimator figures). Not built yet: ``integrator_tran`` and its check of the designated decisions, which stays listed under ``part:integrator``.
   * - 2
     - The 11 levels of ``ota_dc`` take the edge gain between 0.4 V and 0.5 V, so a gain that falls with the square of the output reports about 1.92 % for a true 2.4 % drop and passes the 2 % row (``gain_drop_levels.py`` run in Second review of the plan (issue 7), Case 2).
     - ``ota_dc`` adds levels 10 mV either side of -0.5 V, 0 V and +0.5 V and takes the edge and centre gains from those close pairs.
     - ``benches/ota_dc.sp`` takes the drop from those pairs, on the extracted OTA at every corner and on 40 samples in ``signoff run signoff/integrator.toml`` (OTA figures).
   * - 3
     - The crossed reference connection for 'over' adds 2Vref instead of subtracting it. With x = 0.3 V the output moved by +1.3 V where the plan's equation needs -0.7 V (``reference_sign.sp`` run in Second review of the plan (issue 7), Case 3), and renaming the outputs cannot repair it.
     - For 'over' the inp plate goes to vrefp and the inn plate to vrefn (straight), for 'under' the connection is crossed, and for no decision both plates go to vcm.
     - Not built yet: the integrator top cell and ``integrator_tran``. The hand comparison of alpha and beta at tt must find beta near +1, which catches the swapped sign. ``benches/review/reference_sign.sp`` checks the connection on ideal elements only.
