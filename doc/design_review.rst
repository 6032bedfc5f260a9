Design review
=============

The plan of the channel was reviewed before design by reviewers who had no part in it and who got
only the requirements and the plan. They worked each case by hand and reported only faults they
could show. A second review of the plan added cases S1 to S6. Changes made to the plan while designing are
entered as C1 to C3, each checked by the simulation that it names. The first channel was then
reviewed on its netlists and waveforms (N1 to N5), and the revised plan by hand (V1 to V4). The drawn
core was reviewed at corners outside the lock (P1 to P5), and revision 3 of the plan by hand (W3
and W4; W1, W2 and W5 belong to the adaptive equaliser and enter with it). A fault of the adaptive
plan found while designing it is entered as W6. The table keeps each failing case,
its severity, what was done about it and the bench or run that covers it. Where a fix is not yet
built or a case still fails, the status says so and the item stands in ``signoff/pending``. Figures
are from the whole channel in the sign-off run named in the README (extracted core, the rest
schematic) unless a schematic run or a block bench is named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - An NMOS shunt across Rf has its source on ``out``. At ss_cold its gate would need 1.15 to
       1.35 V against a 0.93 V ceiling, so it never conducts and the TIA saturates at 1.5 mA pp.
     - serious
     - MS sits from ``in`` to vss. A fast inverting drive from ``out`` (MD with source
       degeneration, MG and RG at the gate node) turns it on, and VC sets the drive's pull-up.
     - ``prbs`` at every corner, ``benches/blocks/tia_dc.sp``, the loop-closed DC transfer kept
       as a plot (``transfer`` bench, ``doc/img/transfer_tt.png``)
   * - R2
     - At ss_cold ``out`` lies between 0.55 and 0.8 V, too low for a short-L NMOS pair and too
       high for a PMOS pair. The LA's diode-loaded chain has the same stack.
     - serious
     - CS pre-stages with rppd loads lift the level for the degenerated pair. The detectors take
       ``out`` through a resistive level shift. The LA diodes are shunted by PMOS sources whose
       gates sit on the stage's output mean.
     - ``dc`` margins at every corner (project rows ``margin_dark``, ``margin_light``), every row
       at ss_cold
   * - R3
     - With A = 6 and C_T = 1.25 pF, Rf near 1 kOhm meets the bandwidth but its noise breaks the
       250 nA row.
     - serious
     - M1 160/0.13 um at 6 mA with MP 1600/0.5 um, Rf 1.35 kOhm. The lowest low-frequency loop
       gain is 6.6 at tt (``benches/blocks/tia_stab.sp``, schematic), short of the planned 10,
       because M1's gate-drain capacitance across Rf limits the width. Bandwidth is met (739 MHz at ss_hot). Noise is still open at 267 nA, with
       eight attempts recorded, among them two cascodes that did not fit at 1.08 V.
     - ``ac`` and ``noise`` at ss_hot
   * - R4
     - ``ref`` from the replica carries twice the TIA's output noise into the EQ, about 340 nA.
     - serious
     - First built as ``ref_f``, ``ref`` through 49 kOhm and 9.6 pF. The equaliser now couples
       ``out`` through 10 pF and biases its reference side from its own line through a 1 MOhm,
       10 pF low-pass, so no replica noise reaches it and ``ref_f`` was removed (see C1).
     - ``noise`` at every corner
   * - R5
     - The EQ output is unipolar, so at 1.5 mA pp its mean clips LA stage 1 when the correction is
       injected after it. Untrimmed offsets corrected late cost dynamic range.
     - serious
     - Replaced by the fix of S1. The EQ output reaches LA stage 1 through coupling capacitors and
       the offset loop injects before stage 1, so all four stages are inside it.
     - ``prbs`` errors, pwd and slice position, ``func`` with 10 mismatch samples; ``model``
       offset_mv and dr_db at every corner (dr 50.03 dB at ss_hot, the least, at commit 1fbda91)
   * - R6
     - At light-on VC winds up at its rail and must slew through a dead zone, and a slow droop
       holds the saturated excursion. Settling takes 1.2 to 3.9 us.
     - serious
     - VC rests 66 mV above the point where MS turns on at tt (``benches/blocks/agc_open.sp``),
       set by a scaled replica of the drive with its input on ``ref``. Detector droop 26.7 ns at
       tt (``benches/blocks/peakdet_tran.sp``). With C_LOOP at 53 pF the VC slew is 0.75 V/us at
       tt (``agc_open.sp``) against the planned 3 V/us, yet the loop settles in 0.41 to 0.51 us,
       because the rest clamp leaves no dead travel.
     - ``prbs`` settle_us at every corner, ``stab`` agc_pm_deg
   * - R7
     - The TIA's margin is lowest at partial compression, where a dark and full-compression
       bench would not look.
     - moderate
     - ``stab`` sweeps the steady photocurrent from dark to 1.5 mA and reports the lowest margin.
     - ``stab`` tia_pm_deg at every corner
   * - R8
     - A slow offset loop stretches every transient, and about 30 long runs overrun the CI time.
     - moderate
     - The signal mean is removed by the 1 MHz coupling corner, so the offset loop can be slow.
       Every transient is at most 1.3 us. The CPU time of one tt ``prbs`` run is recorded in the
       README.
     - CI duration in the README
   * - R9
     - With the pair at 10 to 17 mS, Cs would need 1.2 to 2.1 nF, and a drifting zero ripples.
     - moderate
     - The pre-stage gain of about 5 lets the pair run at 4.5 mS with Rs 446 Ohm and Cs 356 pF
       (0.24 mm^2), sized by S6. The tails come from a constant-gm core whose resistor tracks Rs.
       Its gm still falls 24% at ss_hot, and HF peaking keeps the flatness at 1.76 dB at worst.
     - ``ac`` flat_db at every corner
   * - R10
     - At 400 uA pp and 50 MHz, MS on its square-law knee gives -6 to -23 dBc.
     - serious
     - RG at the drive's output lowers the drive gain near turn-on, so MS sinks the mean and Rf
       carries the AC.
     - ``thd`` at every corner
   * - S1
     - After light-on the offset loop must remove a 100 mV mean while it senses a limiting LA,
       which slews the correction at about 24 mV/us.
     - serious
     - Fixed as suggested. The EQ drives LA stage 1 through 4 pF cap_cmim with 40 kOhm bias
       resistors (1.0 MHz), and ``la_dcoc`` corrects device offsets only, with a 3.4 kHz pole.
     - ``prbs`` errors and pwd at every corner, ``benches/blocks/la_tran.sp`` step
   * - S2
     - At 1.5 mA pp the shunt path raises the TIA's loop gain about fourfold and the margin falls
       to 30 degrees or less.
     - serious
     - As VC falls, a second pull-up (MU2 into MH) turns on ML, which steers current away from M1
       and lowers its gm, and the drive is degenerated (RD 370 Ohm). ML lowered the dark level as
       VC fell, which latched the loop at ff_cold, so the replica carries a 1/8 ML branch on the
       same VC and ``ref`` follows. C_LOOP returns to vdd so that VC starts high after power-up.
     - ``stab`` tia_pm_deg (47.6 degrees at worst), ``startup`` at every corner
   * - S3
     - Injecting the offset correction at the EQ output puts the loop's high-pass where flatness
       is measured and costs 2.6 to 3 dB at 1 MHz.
     - serious
     - Fixed by S1. ``ac`` and ``noise`` run on the whole channel with the LA connected and every
       loop closed.
     - ``ac`` flat_db, ``noise``
   * - S4
     - The rows hold for the extracted core, but a models configuration judges the schematic, so
       0.1 pF more at ``in`` could miss noise while every row passes.
     - serious
     - Built. ``tia``, ``shunt``, ``peakdet`` and ``ota5t`` are drawn (``layout/core.tcl``) and
       have their ``layout`` keys in the channel configuration, so every channel row runs on the
       extracted core. The first TIA layout put 362 fF on ``out`` and took the bandwidth at ss_hot
       to 676 MHz; the redrawn one puts 108 fF there. The benches read the TIA's saturation margin
       from a schematic copy at its ports and open the TIA loop at every M1 finger, because
       extraction renumbers the devices.
     - every row of ``signoff/dauro.toml``; the four analog configurations
   * - S5
     - The compression loop's margin found at steady light hides the detector's droop lag, about
       57 degrees at 2.5 MHz with a 100 ns droop.
     - moderate
     - Droop 26.7 ns at tt (``peakdet_tran.sp``). A 2 uA step of I_TH rides at the end of the
       ``prbs`` and ``thd`` records, once the loop has settled. The control voltage, averaged over
       one pattern or sine period, is fitted with a second-order step response and its damping
       is printed as a phase margin (agc_step_pm_deg). It is held at 45 degrees by two project
       rows.
     - ``prbs`` and ``thd`` agc_step_pm_deg (rows ``agc_step_prbs``, ``agc_step_thd``)
   * - S6
     - The EQ makes about twice its budgeted noise, which alone breaks the 250 nA row.
     - serious
     - Pair gm raised to 4.5 mS with Cs 356 pF, the signal pre-stage AC-coupled and run at
       gm/Id 16, and the EQ noise budgeted per part (``benches/blocks/eq_ac.sp``). The EQ makes
       47 nA at tt and 57 nA at ss_hot, near its budget. The noise row stays open on the TIA.
     - ``noise`` at every corner, ``benches/blocks/eq_ac.sp``
   * - C1
     - Change: the equaliser's input is AC-coupled (10 pF, 1 MOhm, 16 kHz). At light-on the step
       of ``out`` passes the coupling and shifts the pre-stage's operating point for the whole
       1.3 us record, and a stage that draws more current under light rectifies the signal.
     - moderate
     - Reviewed by simulation: the pre-stage runs at 1.2 mA so that its PRBS power stays within
       the row, and the LA limits whatever the pre-stage compresses. ``ref_f`` and its low-pass
       were removed from ``tia_rep``, whose ports are now ref vc vbp vdd vss.
     - ``prbs`` pwd and errors at every corner, ``power`` at tt
   * - C2
     - Change: the equaliser's larger input device loads ``out`` with 0.49 pF, which took the TIA's
       lowest margin to 38.7 degrees at ss_cold.
     - serious
     - More drive degeneration (RD 370 Ohm) and a smaller RG (0.85 kOhm) bring it back to 47.6
       degrees. A capacitor across Rf also helps but costs bandwidth, and was not kept.
     - ``stab`` tia_pm_deg at every corner
   * - C3
     - Change: the LA's diode loads have their gates shifted 0.35 V below their drains and the
       tails run at low density. If the shift tracked the wrong way over corners, the loads or the
       tails would leave saturation.
     - moderate
     - The shift sinks are L = 1 um from a long-L local reference, so the rppd corner moves the
       shift in the direction the headroom needs. Stage 1 takes its input level from the LA's
       output mean.
     - ``dc`` margins, ``prbs`` pwd at every corner
   * - N1
     - ``prbs`` at ss_cold: in the zeros ``out`` reached 0.945 V with vdd at 1.08 V, MP was in
       triode and the tops were flat. MS sank the mean with a drive gain near 0.1 at the data rate.
     - serious
     - The drive carries the fast current. MD is degenerated by RD with CD across it, MG mirrors
       what is left of MU's current into MS at 1:2, and RG lowers the drive gain while MG carries
       little current. R_TH is 15 kOhm. The locked row no_saturation reads the lowest V_DS -
       V_DSsat of M1 and MP over the checked patterns.
     - ``prbs`` tia_margin_mv at every corner (row ``no_saturation``), ``thd`` tia_margin_mv
   * - N2
     - ``noise`` gave 266.5 nA at ss_hot and 260.3 nA at tt. Rf and the f^2 term of M1 and MP both
       exceeded their share.
     - serious
     - Not fixed. A wider M1 with a degenerated MP met the f^2 budget (144 nA) and gave 245.5 nA,
       but only 703 MHz at ss_hot on the schematic, and a cascode on M1 does not fit at 1.08 V.
       The attempts and the analysis are in ``signoff/pending``, and the budget by part is in the
       README.
     - ``noise`` at every corner, ``budget`` bench
   * - N3
     - Margins too thin to survive layout: bw 739 of 700 MHz, tia_pm 47.6 of 45 degrees, pwd 13.8 of
       15%, power 19.8 of 20 mW.
     - moderate
     - Targets before drawing: bw 760 MHz, tia_pm 50 degrees, pwd 12%, power 19 mW. The README
       says which are reached on the extracted core. The bandwidth target is not.
     - every row on the extracted core
   * - N4
     - The start-up bench's 3 us at 10 ps steps took over 4 minutes of CPU a corner.
     - moderate
     - The start-up record runs at a 2 ns maximum step and takes seconds. The data transients run
       at 25 ps. The CI time is measured on a fresh clone and recorded in the README.
     - CI time in the README
   * - N5
     - Only ``func`` ran mismatch, but the compression threshold rests on the match of the replica,
       the two detectors and the OTA.
     - moderate
     - Locked row thd_mismatch: ten fixed-seed samples at tt.
     - ``thd`` under mismatch (row ``thd_mismatch``)
   * - V1
     - With a larger Rf the THD sine swings 600 mV pp at ``out``, and a square-law MS carrying half
       the AC gives -21.7 dBc.
     - serious
     - The AC reaches MS as a mirrored current from the degenerated MD, and MU keeps MG conducting.
       Rf stayed at 1.35 kOhm.
     - ``thd`` thd_dbc and tia_margin_mv at every corner, ``thd_mismatch``
   * - V2
     - With Rf at 2 to 2.5 kOhm the channel stops near 240 to 251 nA, because the f^2 term alone is
       180 nA and MP's gm cannot halve in its headroom.
     - serious
     - The f^2 term was budgeted first and met (144 nA at ss_hot with M1 at 320 um and MP over
       9 Ohm), but the TIA then closed too slowly for Rf above 1.5 kOhm and the channel traded
       about 1 nA for each 2.5 MHz. The narrow TIA was kept for its bandwidth after layout.
     - ``noise`` at every corner, ``budget`` bench
   * - V3
     - Holding 450 Ohm at full light multiplies the TIA's loop gain by 3.9 to 4.8, and ML as built
       cuts it by 1.5 to 1.8, so the margin falls to 30 to 44 degrees.
     - serious
     - A stronger ML moved the window down and put M1 in triode at ss_hot. Under compression an
       RC load (CA 5.4 pF, RA 100 Ohm, switch MA with its source at vss) loads ``out`` without DC
       current, which cuts the gain and moves the output pole up while M1's current stays.
     - ``stab`` tia_pm_deg over the light sweep, ``dc`` tia margins at 750 uA and 1.5 mA
   * - V4
     - Ten THD mismatch samples, the damping runs and the drawn blocks' rows make about 48 long
       runs, 29 to 36 minutes on a fresh clone.
     - moderate
     - The drawn blocks' rows run on short benches except the detector's settling, the I_TH step
       rides at the end of the ``prbs`` and ``thd`` records, and the start-up step is coarse. The
       extracted core makes every transient slower, and the measured CI time is in the README.
     - CI time in the README
   * - P1
     - ff MOS, 1.08 V, 105 C, wcs passives, dark: ``h`` rested at 0.264 V against MK's 0.347 V
       threshold, MK pulled ``sense`` to 0.56 V through RK, ME lifted ``enable`` to 0.97 V and the
       5.4 pF RC load hung on ``out``. The channel gave 512 MHz and 3.13 dB of flatness, and the
       model's TIA fit stopped at 3.4%.
     - serious
     - MK now sits on ``g``, MS's own gate, as a copy of MG, and it is compared with a reference
       current from ``vbn`` (MB, MR, MQ) instead of RK. The switch closes once MS sinks twice the
       reference (3 to 6 uA over the corners), and CS slows ``sense`` to about 0.2 us so that the
       switch follows the mean. ff_hot is a locked corner. In the dark MA's gate is at least
       352 mV below its threshold, and MS and ML carry at most 0.02% and 0.53% of M1's current
       (ff_hot, extracted core).
     - ``dc`` rows ``shunt_off_ms``, ``shunt_off_ml``, ``switch_off`` at every corner and crossing;
       ``ac`` and ``model`` at ff_hot
   * - P2
     - ss MOS with bcs passives, 1.08 V, 105 C: noise 296.9 nA, with 105 nA in quadrature from
       parts outside the TIA (equaliser input 59.7, pair 64.9, equaliser bias 38.5, bias cell
       37.3 nA, schematic budget).
     - serious
     - Partly fixed. The bias cell's PMOS diode runs at 400 uA with degenerated mirrors, and MP4's
       gate in the equaliser is filtered, which halves the bias cell's and the equaliser bias's
       shares. Outside the TIA 94.9 nA remain, against a target of 50 nA, because the equaliser's
       input device and pair would need about 2.5 times their gm. The TIA's own bound is written
       in the README, and the noise row stays in ``signoff/pending``.
     - ``noise`` and ``budget`` at the crossing in ``make crossings``; README noise bound
   * - P3
     - ff MOS, 1.08 V, 105 C, wcs passives: each LA stage gained 2.6 dB at 100 MHz, because RGP's
       fixed shift held the diode loads 0.38 V below their drains and left them in triode. The
       LA gave 127 mV at 10 uA pp, and ``stab`` stopped on the offset loop.
     - serious
     - A slow common-mode clamp (MCP, MSD, MSM, CSD) takes current from the shift's sink once the
       shift nears the loads' own threshold, so V_SD follows V_SG. Each stage gains 7.8 dB at
       ff_hot, ``func`` swings about 1 V there, and the offset loop's margin is measured.
     - ``func`` rows ``func_swing`` and ``func_swing_mismatch``; ``stab`` dcl_pm_deg at ff_hot
   * - P4
     - The dynamic range held at ss_hot by 0.03 dB.
     - moderate
     - Target of 51 dB at the lock's corners and 50 dB at the slow, bcs crossing. The README
       gives the figures reached and the margin that is still missing.
     - ``model`` dr_db at every corner and in ``make crossings``
   * - P5
     - CI on a fresh clone took 2124 s at four corners, and a fifth corner adds about a quarter.
     - moderate
     - The power figure and the detector's own settling row use a light-on record that stops one
       pattern after settling, the THD window ends at 0.7 us with a check that the loop no longer
       moves there, and records whose figures do not need 25 ps run at a coarser step cap
       (THD and ``func`` at 100 ps, ``prbs`` and light-on at 50 ps), each compared with a finer
       run. The model runs its zero runs in 0.5 mA steps and refines only the first
       failing interval, and the channel takes seven runs at a time in CI.
     - CI time of each bench in the README
   * - W3
     - With about 85 nA outside the TIA, a bandwidth target of 730 MHz at ss_hot costs about 9 nA
       against the 700 MHz limit, so the two targets cannot both hold.
     - serious
     - The bandwidth target is the limit. At ss_hot the channel sits at 703 MHz.
     - ``ac``, ``noise`` and ``budget`` at ss_hot
   * - W4
     - The plan's bound divided only the Rf term by 0.6 squared.
     - moderate
     - Both terms are divided by it, as the model does. The README compares the bound's terms
       with the ``budget`` bench at every corner and at the crossing.
     - README noise bound, ``model`` and ``budget`` figures
   * - W1
     - Without a divider the loop's gain follows the detected power, which spans about 40 dB from
       50 uA to 1.5 mA pp, and ``stab`` sees no signal at steady light.
     - serious
     - The transconductor's tail, 7.5 uA into 8 pF, limits the current into ``vq``, so ``vq``
       slews at 0.94 V/us at every level where the presence comparator lets it run. The margin
       comes from the damping of ``vq`` after a short low pulse on ``adapt`` knocks it back.
     - ``adapt`` rows ``adapt_settle``, ``adapt_ripple`` and ``adapt_step`` at tt;
       ``make adapt-records`` at the levels and fibres
   * - W2
     - A triode beside RD moves the tail's shelf, and the pair of the fixed design gives no more
       than 3.4 dB of boost.
     - serious
     - MQ sits in series with CD, beside a fixed CE that carries the fixed response, so RS and RD
       set the shelf whatever ``vq`` is. gm RD/2 rose from 0.5 to 1.5 with the pair at 700 uA
       and RS scaled to keep the 1/0.6 shelf. The fixed mode holds ``vq`` at vss, where MQ is off.
       The range reaches +3.1 dB at 500 MHz against 100 MHz above the fixed response at tt, short
       of the 6 dB asked for (``signoff/pending``).
     - ``benches/blocks/eq_ac.sp`` with ``vq`` at both ends; the ``adapt`` bench's boost probe
   * - W5
     - The adaptive record needs at least 2.3 us and would have been CI's longest run.
     - serious
     - The record starts from the operating point with the compression settled and ``vq`` at its
       fixed value and carries no threshold step. Its light comes from a data file through
       ngspice's filesource, so the fibre's corners are not breakpoints, and it and the other
       transients use KLU. ``signoff run`` starts a bench when the first row that needs it comes
       up, and the locked rows come first, so the adaptive record has its own configuration,
       ``signoff/dauro_adapt.toml``, which CI starts first on one core beside the channel's.
       The fresh-clone CI run named in the README's run time section took 26 min 24 s, within its
       30 minutes.
     - time of each bench in the fresh-clone CI run, in the README
   * - W6
     - The boost that a triode in series with CD gives starts below the 100 MHz reference: its
       zero is at 1/(2 pi (RD + R_q) CD), below 100 MHz while MQ's resistance is high, and a
       6 dB rise from 100 to 500 MHz needs a zero that low. Behind the 400 MHz fibre the model's
       eye closes from 8.3% in the fixed mode to 13.6 to 20.1% at every ``vq`` above 0.8 V, so a
       criterion that restores the spectrum drives the loop where the eye is worse.
     - serious
     - Not fixed. The boost element would have to move a zero above about 300 MHz, where a wide
       500 MHz against 100 MHz range cannot be had. The rows stand in ``signoff/pending``.
     - the model's ``closure_vq.csv`` at every ``vq`` and fibre; the ``adapt`` rows at tt
