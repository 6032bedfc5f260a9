Design review
=============

The plan of the channel was reviewed before design by reviewers who had no part in it and who got
only the requirements and the plan. They worked each case by hand and reported only faults they
could show. A second review of the plan added cases S1 to S6. The table keeps each failing case,
its severity, what was done about it and the bench or run that covers it. Where a fix is not yet
built or a case still fails, the status says so and the item stands in ``signoff/pending``.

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
     - ``prbs`` at every corner, ``benches/blocks/tia_dc.sp`` (DC transfer with MS)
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
     - M1 160/0.13 um at 6 mA with MP 1600/0.5 um, Rf 1.35 kOhm. The open-loop gain is 8 at tt
       and 4.9 at ss_hot, short of the planned 10, because M1's gate-drain capacitance across Rf
       limits the width. Still open: bandwidth and noise miss their rows.
     - ``ac`` and ``noise`` at ss_hot
   * - R4
     - ``ref`` from the replica carries twice the TIA's output noise into the EQ, about 340 nA.
     - serious
     - ``ref_f`` is ``ref`` through 49 kOhm and 9.6 pF, a 335 kHz low-pass.
     - ``noise`` at every corner
   * - R5
     - The EQ output is unipolar, so at 1.5 mA pp its mean clips LA stage 1 when the correction is
       injected after it. Untrimmed offsets corrected late cost dynamic range.
     - serious
     - Replaced by the fix of S1. The EQ output reaches LA stage 1 through coupling capacitors and
       the offset loop injects before stage 1, so all four stages are inside it.
     - ``prbs`` errors, pwd and slice position, ``func`` with 10 mismatch samples; ``model``
       dr_db not built yet
   * - R6
     - At light-on VC winds up at its rail and must slew through a dead zone, and a slow droop
       holds the saturated excursion. Settling takes 1.2 to 3.9 us.
     - serious
     - VC rests 44 to 80 mV above the point where MS turns on, set by a scaled replica of the
       drive with its input on ``ref``. Detector droop 22 to 32 ns. The VC slew is 1.0 to 2.1 V/us
       against the planned 3 V/us, limited by the detector gain ahead of the OTA.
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
     - Pre-stage gain 2.5 lets the pair run at 2.2 mS with Cs 270 pF, sized by S6. The tails come
       from a constant-gm core whose resistor tracks Rs.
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
       and lowers its gm. The drive is degenerated. Open: ML can hold the loop in a latched state
       (``out`` and VC near 0.2 V) at ff_cold and after a supply ramp at tt.
     - ``stab`` tia_pm_deg; start-up bench not built yet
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
     - Not built yet. Once the core is drawn, ``ac``, ``noise``, ``prbs``, ``thd``, ``func`` and
       ``stab`` will run on the channel with the extracted core at every corner.
     - open (``signoff/pending``)
   * - S5
     - The compression loop's margin found at steady light hides the detector's droop lag, about
       57 degrees at 2.5 MHz with a 100 ns droop.
     - moderate
     - Droop reduced to 22 to 32 ns. The check of damping under PRBS with a small I_TH step is not
       built yet, and the ``stab`` figure (86 degrees at tt) is the steady-light one.
     - open (``signoff/pending``)
   * - S6
     - The EQ makes about twice its budgeted noise, which alone breaks the 250 nA row.
     - serious
     - Pair gm raised to 2.2 mS with Cs 270 pF, and the EQ noise budgeted per part. The
       pre-stages still dominate (97 nA at tt against 60), so the noise row is open.
     - ``noise`` at every corner, ``benches/blocks/eq_ac.sp``
