# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made. The figures
are from schematic simulations at the time of the failure, in the block benches of `benches/blocks`
or in the whole-channel benches, at tt unless a corner is named.

## Front end

**First cut reached only 499 MHz.** With M1 at 240 um and Rf at 1.67 kOhm, M1's gate-drain
capacitance across Rf set the bandwidth. M1 is now 160 um and Rf 1.35 kOhm.

**A high-gain shunt drive left 28 degrees of margin near MS turn-on.** The drive multiplied the loop
gain by up to 4.4 and its mirror pole sat near crossover. The drive now has source degeneration
(RD), a 1:1 mirror into MS and RG at its output.

**The drive's transadmittance collapsed 250 mV below the dark level.** MD at L = 0.13 um switched
off there. MD is now L = 0.5 um, whose lower threshold keeps it on.

**More drive gain cost phase margin.** ML was added to steer current away from M1 as VC falls. At
8 times MH or more, M1 ran out of current at ss_cold and the loop gain fell to about 1, so ML is 6
times MH.

**THD fell to -21.7 dBc at ff_cold** after the drive gain was raised, because MS carried the AC on
its turn-on knee. RG of 1 kOhm at the drive's output brought it back to -30.8 dBc.

**The replica was 9 mV off the TIA's dark level.** MP's fingers differed from the replica's
(1520/76 against 190/10). Both now use 20 um fingers and the offset is below 1 mV.

**A fixed VC in the TIA bench turned MS on at ff_cold.** The bench now finds the VC at which MS
turns on and rests 50 mV above it.

**The cathode resistor of the bench photodiode added noise.** Its noise reaches `in` through the
1 pF junction and added about 82 uV at `out`. The bench resistor is noiseless.

**The revised plan's noise route closed the TIA too slowly.** M1 at 320 um with MP at 2880 um over
a 9 Ohm source resistor met the f^2 budget (144 nA against 165 nA) and gave 245.5 nA at ss_hot, but
703 MHz on the schematic, and Rf of 2 to 2.5 kOhm closed the TIA alone at 305 to 376 MHz. A cascode
on M1 does not fit at 1.08 V: at 105 C M1 and the cascode each need about 0.15 V of V_DSsat, which
leaves -12 to -40 mV with `out` 250 mV below `ref`. The narrow TIA was kept, because its layout
loads `out` less and the bandwidth row holds after extraction. The noise row stays open with every
attempt in `signoff/pending`.

## Compression loop

**A plain PMOS follower detected the wrong level.** In weak inversion it reports the minimum plus
n U_T ln(1/duty), a 50 to 60 mV error on PRBS with a 35 to 45 ns attack. An NMOS pull-down driven
from the follower's drain makes the attack 3 to 7 ns and the error 17 to 35 mV.

**An NMOS buffer after the hold node followed the ripple.** Its weak pull-down tracked the peaks of
the hold ripple. The hold node now drives the OTA directly.

**A PMOS-input OTA could not reach the rest level at ff_cold**, where VC_on is 0.80 V against a
0.76 V ceiling, so MS drew 153 uA in the dark. The OTA has an NMOS input pair.

**The threshold divider had a 5 to 6% scale error** without a matching resistor on the signal side.
RD equal to R_TH, bypassed by a capacitor, now sits ahead of the signal detector.

**A diode-loaded clamp comparator loaded VC** 50 to 100 mV below the clamp and cut the loop's DC gain
to about 7. The comparator has no diode load now, so its output swings rail to rail.

**A Miller capacitor from the clamp to VC made VC overshoot** its rest level by 60 to 80 mV after
light-off, for 250 to 400 ns. With the capacitor removed the overshoot is 10 to 14 mV, back in 60 to
80 ns.

**The loop latches with ML.** With VC low, ML pulls `out` down, the detectors see a large
excursion and VC stays low. The closed loop's operating point lands there at ff_cold, and a supply
ramp at tt stays latched. Open, see the pending list.

**A wider pull-up made the loop's settling worse at ff_cold.** MU at twice its width shrank vc's
light-on step to 114 mV, so the 5 to 7 mV of pattern ripple on vc kept it outside the 2% band
until the end of the record (1.23 us). C_LOOP was doubled to 53 pF, which settles in 0.47 to 0.57 us.
MU at twice its width also cut the TIA's margin at ss_cold to 45.1 degrees, so MU is 1.5 times
its first width.

**The loop started latched after a supply ramp.** With C_LOOP to vss, vc started at 0 V, MS and
the replica's ML copy were fully on, and `out` and `ref` moved down together, so the OTA saw little
error and vc ended at 0.19 V. C_LOOP now returns to vdd, so vc starts at the supply with the shunt
off.

**The replica's low-pass lost its load.** Once the equaliser took its reference from its own bias
line, `ref_f` drove nothing, so its 50 kOhm and 9.6 pF were removed from `tia_rep`.

**The start-up bench dragged `ref` below ground.** Its I_TH source forced 10 uA into the unpowered
chip during the supply ramp and pulled `ref` to -0.47 V. The bench references now ramp with the
supply.

**The TIA clipped in the PRBS zeros.** The first drive sank the mean in MS with a gain near 0.1 at
the data rate, so `out` rose 358 to 410 mV above `ref` in the zeros (0.945 V at ss_cold against
1.08 V) and MP left saturation. The drive now carries the fast current: MD degenerated by RD sets
a linear transadmittance, MG mirrors what is left of MU's current into MS at 1:2, and MU keeps MG
conducting over the whole swing. `prbs` tia_margin_mv is now positive at every corner.

**The first linear drive rang at its edges.** With MD degenerated by RD alone, the TIA loop gain rose
by 1 + G_s Rf and `out` overshot about 70 mV on each edge at ss_cold (0.55 V pp). A capacitor CD
across RD gives a phase lead that acts only while MS conducts, and the swing is 0.42 V pp.

**Without RG the shunt path kept its full gain behind a slow pole.** At low MG current the pole at `g`
fell to about 500 MHz while MD's whole transadmittance still reached MS, and the TIA margin was 14
to 28 degrees between 100 and 400 uA at ss_cold. RG of 1.5 kOhm lowers the drive gain with MG's
current.

**MS conducted at rest at ff_cold.** Without RG, the drive replica's pull-up did not follow MU's
channel-length modulation and MS drew 82 uA in the dark. RG absorbs the excess.

**The detectors hold the lower peak about 120 mV beyond the threshold under PRBS.** With R_TH at 30
kOhm the lower peak sat 418 mV below `ref` at tt, M1 was 52 mV into triode and pwd was 19%. R_TH
went to 15 kOhm, and later back to 10 kOhm for THD under mismatch (below).

**THD failed in two mismatch samples.** With R_TH at 15 kOhm the loop held the sine's lower peak so
far below `ref` that Rf carried most of the mean, and MS, left with little mean, cut off at the top
of the sine: -26.1 and -28.3 dBc in samples 1 and 6 at tt. A smaller CA (2.4 pF) did not help
(-26.1), and a smaller RG (1.0 kOhm: -29.9) cost PRBS pwd at ss_cold (15.3%). R_TH at 10 kOhm gives
-32.2 dBc in sample 1 with pwd at most 9% (schematic, two samples).

**A stronger ML helped ff_cold and hurt ss_hot.** MU2 at 60 um raised the TIA margin at ff_cold from
38 to 45 degrees, but it pulled M1's current, `ref` and the lower peak down, which left M1 40 mV into
triode and pwd at 26% at ss_hot.

**ML could not cut the TIA's gain far enough.** With the linear drive the loop gain rose by 1 + G_s Rf,
about 2.4, from 200 uA of steady light up, and the TIA margin fell to 37 to 41 degrees at ss_cold,
tt and ff_cold. A stronger ML lowered M1's current and so the window (see above). Under
compression `out` now gets a series RC load (CA, RA and the switch MA) that carries no DC current,
so it lowers the TIA's gain and moves its output pole up while M1's current and `ref` stay put.

**A load switch with its source on `out` had no gate drive at ss_cold.** Its V_GS was at most vdd
minus V(out), about 0.53 V, so its on-resistance stayed high and the margin stayed at 38 degrees.
The switch sits between the capacitor and vss, so its gate gets the whole supply.

**A heavier compression load raised the PRBS pwd.** 10.8 pF with a 6 um switch took pwd at ss_cold
to 12.4%, because the TIA has less loop gain in the data band. The load is lighter (8 um switch
with 100 Ohm).

**A wider M1 with a degenerated MP traded bandwidth for noise.** M1 at 320 um and MP at 2880 um over
9 Ohm gave 245.5 nA at ss_hot, but only 703 MHz, and pwd rose to 29% at ss_cold before the shunt was
rescaled. Along the equaliser's RD and CD the channel moves about 1 nA for each 2.5 MHz, so the
design kept the narrower TIA, whose layout also loads `out` less. An MP at L = 0.3 um without a
matching bias diode gave only 3.9 to 4.9 mA, and Rf of 2 to 2.5 kOhm closed the TIA alone at 305
to 376 MHz.

**Cascodes on M1 did not fit.** A cascode with Rf of 2.16 kOhm cut the channel noise to 249 nA at tt
but left M1 at -37 to +94 mV of saturation margin with `out` at 0.63 V in the dark, and in triode at
ss_hot. It is kept as a recorded attempt of the noise row, not in the design. A second try with M1 at
320 um and MC from 320 to 1920 um also failed: at 105 C the model floors V_DSsat near 0.15 V, so M1
and MC need about 0.36 V while `ref` - 250 mV is 0.345 V at ss_hot, and MP keeps only 17 mV at `ref`
+ 200 mV (a DC sweep of the TIA with an ideal cascode gate, as an upper bound; not kept).

**The dynamic range read short at ss_hot.** The model gave 49.5 dB there against 50: the sensitivity is
5.8 uA pp and the largest input 1.74 mA pp, past which the loop-closed DC transfer lets `out` droop
until M1 leaves saturation (`out` 116 mV below `ref` at 0.1 mA and 265 mV at 1.5 mA, while `vc` falls
from 0.47 to 0.25 V). A wider MS (36 um) with MG at 18 um held the compression to 2.01 mA pp and met
the row at every corner, but the TIA's margin fell to 41.8 degrees at ss_cold at 100 uA, near MS
turn-on, where RG is meant to hold the drive's gain down. RG at 1.2 kOhm brought the margin back to 52.5 degrees,
but dr fell to 49.8 dB and the compression loop's damping margin under PRBS to 41.1 degrees at
ss_cold. A 1.5 times stronger pull-up (MU, MU2 and the replica's) kept `vc` higher and cut the DC
droop at 1.4 mA from 244 to 157 mV, but the model's largest input fell to 1.44 mA pp. The shunt was
kept as it was. Most of the shortfall was the model's own: read with 0.1 mA steps, the largest
input is 1.84 mA pp and dr 50.03 dB at ss_hot, met by a thin margin (Model, below). An OTA that
keeps its gain at lower `vc` remains the route to more margin.

## Equaliser

**The pre-stages at the TIA's level were noisy.** With their gates at about 0.63 V their gm/Id was
only 6, and they made 97 nA of the channel's noise at tt. The signal pre-stage is now AC-coupled
(10 pF, 1 MOhm) with its own cascoded bias, runs at gm/Id 16 and makes 47 nA at tt. Its reference
side is a 1/8 copy biased from the same line and low-passed, so neither its noise nor the replica's
reaches the pair.

**The cascode gate moved with the signal.** Fed through 3.3 kOhm only, MC's gate capacitance let the
cascode gate follow the signal and the pre-stage lost 1 dB by 500 MHz. The cascode bias has 10 pF.

**The bias diode ran at a different V_DS from the pre-stage.** At gm/Id 16 drain-induced barrier
lowering left MB at 0.58 mA instead of 1.2 mA. The diode has its own cascode, so it sees MB's V_DS.

**An AC-coupled pre-stage at 2 mA rectified under light** and took the PRBS power to 20.4 mW. It runs
at 1.2 mA.

**The pair's source capacitor has a bottom plate.** 1 to 2 pF of plate capacitance on a pair source
cost about 40 MHz at ss_hot. It is now modelled, and the high-frequency peaking (RD with CD in series
with Rs and Cs) was designed with it in place.

**The constant-gm core still drifts.** The pair's gm falls 24% at ss_hot and the shelf drops from 4.46
to 4.07 dB. The peaking hides it in the flatness row, but the cause is open.

**The larger pre-stage loaded the TIA.** Its 0.49 pF at `out` took the TIA's lowest margin from 47 to
38.7 degrees at ss_cold. More degeneration in the shunt's drive (RD from 160 to 370 Ohm) and a
smaller RG (0.85 kOhm) brought it back to 47.6 degrees. A capacitor across Rf also raised the margin
but cost 75 MHz or more of bandwidth at ss_hot.

## Adaptive equaliser

**A triode in series with the whole CD gave almost no range.** Holding today's response pins the
HF zero near 300 MHz, and lowering R_q raises the zero with the pole, so at the fixed response the
branch left only about +0.4 dB more boost at 500 MHz against 100 MHz. A fixed capacitor CE across
each half of RD now carries the fixed response, and the triode branch CD adds to it.

**A replica triode held against an rppd by an amplifier could not set the fixed vq.** The loop's
mirrors gave a 9 to 12 mV offset, as large as the replica's 10 to 20 mV V_DS, and near threshold the
replica at that V_DS did not behave like MQ at V_DS = 0. A diode of one MQ finger above a copy of
the pair's source level tracked within 6 mV, but see the next entry.

**The fixed mode with MQ near threshold cost dynamic range.** With vq from that tracking bias, MQ's
channel resistance was comparable to RD, and with CD it put a small step into the response between
5 and 100 MHz. Over PRBS7 that was ISI, and the model gave 49.83 dB at ss_hot against 50. The fixed
mode now holds vq at vss, so MQ is off and the response is CE's alone, which needs no tracking. CE
was sized for 706 MHz at ss_hot, where the channel's noise is 255 nA, and the tracking bias cell was
dropped. The cost is a dead band: vq must first climb to MQ's threshold, about 0.7 V at tt.

**The boost does not rise with vq at MQ's turn-on.** Near threshold the branch raises the 100 MHz gain
before the 500 MHz gain, so the boost dips by about 0.15 dB at 0.8 V at tt before it rises. The
loop crosses the dip upward, because there the detectors still ask for more boost, so it cannot
rest in it. The model finds the loop's rest point by scanning up from the fixed mode for the same
reason.

**Passive detectors on the equaliser outputs were offset-limited.** A 200 kOhm rppd gate bias adds
18 fF of its own, so the gate gain was only 0.3 to 0.5 and the 1-sigma offset about ten times the
50 uA signal. Source followers now take the outputs, so the detectors can be 14 um^2 each with
14.5 fF of load per output. The loop is still offset-limited (pending).

**The detector bench stepped its own mean.** Starting the PRBS from dark put half the amplitude onto
the mean, and the equaliser's 1 MHz shelf turned it into a 90 mV differential offset. The pattern
now starts from its own mean, as the adaptive records do.

**A filtered detector bias settled on a false operating point.** rppd's current saturates at high
field, so a node fed only through a 50 kOhm filter resistor found a solution at 17.9 kV. The bias
diode now drives the detector gates' bias directly.

**The transconductor's preamplifier starved at ss_cold.** Its gates sat at 0.34 V. The detector loads
went from 50 to 65 kOhm.

**The presence comparator had a 13 mV systematic offset.** Its output rested at the mirror diode's
0.72 V while the following inverter tripped near 0.5 V. A second stage copies the mirror diode, so
the comparator trips within 1 mV of balance.

**The transconductor rectified the pattern's ripple.** With 25 ns detector filters the ripple drove
the saturating stages and gave a current of the wrong sign. The filters are 100 ns, and the first
gain stage has 50 ns.

**Tail currents from a copy of vbn drifted over the corners.** The copy itself moved from 6.7 to
10.2 uA. A width-ratio mirror holds them to -35% and +23%.

**The boost probe wrote one file and one frequency.** In `wrdata adapt_probe_$vq.txt` ngspice took
`vq.txt` as the variable's name, and `ac lin 2` wrote one point. The files are named without a
suffix, and the probe runs five points from 100 to 500 MHz.

**The model's detector paths halved the ratio.** The pair is driven from one side, so at 1 GHz eqn
carries 4.5 times eqp's signal, and each detector squares both outputs. Paths taken against the
differential output gave a ratio of 0.495 on the fixed channel. The model now sums the power of the
two outputs, each through its own path, which gives 0.796.

**The adaptive record was too slow for CI.** At tt a 100 ns slice took 85 s of CPU with the boost
probe and 56 s without. The fibre's PWL corners, about 11 a nanosecond, were each a breakpoint, and
with `eq_adapt` connected the sparse solver's factor time rose from 4 to 16 s. The light now comes
from a data file through ngspice's filesource (37 s with KLU as well), and the transient decks solve
with KLU; `prbs` at tt gave the same figures within 0.02% of pulse-width distortion and ran 36%
faster. The boost probe is an equaliser copy with capacitive loads in place of a whole LA.

**The transconductor's first limit could not reach the top in time.** With 1.25 uA into 8 pF
(0.16 V/us) the 400 MHz fibre's record reached 1.03 V at 1.9 us, and with 5 uA 1.00 V at 1.8 us,
because `vq` must first climb through MQ's dead band from vss. The limit is now 7.5 uA (0.94 V/us).

**Listing the adaptive bench first did not start it first.** `signoff run` starts a bench when the
first row that needs it comes up, and the adaptive rows follow every locked row. In the fresh-clone
CI run of acab656 the `adapt` record started near minute 27 and took 20.5 min, most of it alone,
and the run took 60 min 11 s. The adaptive rows now have their own configuration,
`signoff/dauro_adapt.toml`, which CI starts first on one core. The fresh-clone CI of acc931a
then took 38 min 17 s, and that of 2ae2999, with the same benches and circuits, 26 min 24 s: every
bench ran about a third shorter, so the difference is not the design's, and the machine's load
during the earlier run was not recorded. The README gives the later run.

**The detectors' unit capacitors cost a tenth of every channel transient.** `eq_adapt` added 22% to
a 0.3 us slice of `prbs` at tt (95.6 s against 78.6 s without it), and powering it down made it
slower (110.8 s). Its 28 kit capacitors, each a series resistor and a capacitor, were most of
that: the same units as kit multiples (m=5, m=2, m=3) gave 86.3 s with the same paths.

**A wider pair bought range at the price of dynamic range.** gm RD/2 of 2.7 with the pair at
960 uA gave +4.85 dB of boost over the fixed response at tt, but the equaliser's own noise above
30 MHz grows with gm RD/2 (the tail's share most), and the model's dynamic range at ss_hot fell to
50.25 dB. At 3.1 the ff_hot bandwidth fell to 697.4 MHz. gm RD/2 of 2.2 with RD 192 Ohm holds
50.32 dB and gives +4.32 dB at tt and +3.85 dB at ss_hot. With MQ shorted, even 3.7 reaches only
+6.1 dB at tt and +4.6 dB at ss_hot, because the constant-gm core's gm falls 21% at ss_hot.

**Boost from this branch closes the eye behind the fibres.** The model's linear eye of PRBS7 at
every `vq` (`closure_vq.csv` of `signoff sim signoff/dauro.toml model --corner tt` on the design of
commit b633059) gives 8.3% closure behind the 400 MHz fibre in the fixed mode and 13.6 to 20.1% at
every `vq` from 0.8 to 1.1 V, and behind the 700 MHz fibre 6.6% against 9.6 to 25.7%. With no
fibre the top of the range gives 5.7% against 8.5%, but the middle of the range 10 to 16%. The
branch's zero sits at 1/(2 pi (RD + R_q) CD), below 100 MHz while MQ's resistance is high and
near 140 MHz with MQ fully on, so the boost lifts the middle of the band and lengthens the pulse
response. A 500 MHz against 100 MHz figure of 6 dB needs such a low zero. This is open
(`signoff/pending`, adapt_criterion, and design review W6).

**Balanced detectors let vq creep into MQ's dead band.** With the detectors trimmed to balance on
the fixed channel behind the 400 MHz fibre, the schematic block bench read +0.39 mV and a sinking
transconductor, but on the extracted core in the CI of acc931a the detectors sat at -0.27 mV and
`vq` crept to 0.65 V by 1.9 us. The 500 MHz boost did not move, yet the distortion rose to 21.9%
against 12.0% in the fixed mode, because MQ near threshold with CD puts a slow step below 100 MHz
into the response. This is open (`signoff/pending`, adapt_pwd).


**With the fibre the loop made the eye worse.** At tt, 150 uA pp and the 400 MHz fibre, `vq` ran to
the top of the range and the pulse-width distortion went from 12.0% to 19.2%. The detectors compare
power with the fixed response at tt, which the range cannot restore through this fibre, and the
branch's boost starts near 50 MHz. This is open (`signoff/pending`).

## Limiting amplifier

**Shunt sources on vbp starved the diode loads at ss.** At 1.08 V the stage tails dropped into
triode while the PMOS sources that shunt the diode loads kept their vbp current, so the diodes
carried almost nothing, the stage gain rose to 23 dB and the bandwidth fell to 120 MHz at ss_cold.
The shunt sources now take their gates from the stage's output mean (two 20 kOhm rppd), so the
current split follows the width ratio at every corner.

**The stage tails sat in triode at 1.08 V.** V_SG of the diode load plus V_GS of the next pair left
the tail -41 mV short of saturation at tt and about -150 mV at ss, so a pair device carried 96 uA at
ss_cold against 275 uA at tt and the LA fell to 411 MHz. Each diode's gate is now fed from its drain
through 13 kOhm and pulled down by a 27 uA sink, so the gate sits about 0.35 V below the drain and
the output level rises by that shift. The tails run at 2.9 uA/um from their own diode.

**A 10 uA/um tail from vbn still missed at ss_cold** (-74 mV) with the 0.2 V shift, since its
V_DSsat is 0.15 to 0.19 V. The tails now run at low density from a local reference.

**Narrow L = 0.5 um sinks moved the wrong way over corners.** Their current fell 26% at ss_cold and
rose 17% at ff_cold, so the shift put the loads in triode at tt and ff and the tail in triode at ss.
The sinks are L = 1 um, mirrored from a long-L local reference, and the rppd corner now gives the
useful tracking.

**Stage 1's input level from the output mean through 2 x 200 kOhm** was pulled 150 to 200 mV low by
the injector's 1.4 uA and starved stage 1's tail. The resistors are 10 kOhm.

**Offset loop wound up at light-on.** With a 225 kHz crossover the loop sensed a limiting LA during
the light-on step and left about 9 mV at the LA input. The loop's low-pass pole was moved to 3.4 kHz
(crossover 34 to 82 kHz), since the coupling capacitors now remove the signal mean.

**The diode loads fell into triode at ff_hot.** RGP's fixed shift (27 uA in wcs rppd) held the
loads' gates 0.38 V below their drains, while at ff and 105 C the loads' V_SG fell to 0.51 V, so
each stage gained 2.6 dB at 100 MHz and the LA gave 127 mV at 10 uA pp. A slow common-mode clamp
now takes current from the shift's sink once the shift nears the loads' threshold (7.8 dB a stage
at ff_hot). On the way:
a PMOS diode in place of RGP gave about 60 mV too much shift; a diode shift could not pull its gate
down on a falling output, so the output overshot and the eye at tt closed to 50 ps; a resistor
divider across the diode starved it and the shift ran the wrong way over corners; a 32 um
single-finger sensing PMOS showed a 0.60 V threshold against 0.44 V for 2 um fingers, so it is
split into 2 um fingers; and the first clamp loop had 36 degrees of margin at ff_hot until CSD
(0.3 pF) made `sd` its dominant pole (85 degrees or more).

**The new LA stage cost the dynamic range 0.1 dB at ss_hot.** Its small-signal eye closure at
ss_hot rose from 12.8 to 15.5%, and the model's dynamic range fell from 50.09 to 49.99 dB. The
offset injector's tail went from 0.4 to 0.8 um, which lowers the untrimmed offset there from 15.7
to 10.4 mV and brings the figure to 50.15 dB.

**A long low-pass resistor loaded the LA output.** A 1 MOhm rppd (1.9 mm) carried about 90 fF of its
own, taking stage 4 from 1.33 to 1.03 GHz. It is now 250 kOhm with 94 pF.

**The coupling capacitor's bottom plate loaded the equaliser.** A 16 pF coupling capacitor (about
300 fF of plate) against the 700 Ohm loads gave 605 MHz. The coupling is now 4 pF with 40 kOhm,
with the bottom plate on the driven side.

**Lower noise outside the TIA cost bandwidth at ss_hot.** A separate filtered vbp line for MP
took ss_hot to 685 MHz, because MP's gate impedance at high frequency sets how much `out` feeds
back through MP's C_gd, and the larger filter capacitor that restored it raised the flatness at
ff_cold to 2.53 dB. A larger C2 on the shared vbp lifted the TIA's response near 700 MHz and raised
the total. A filter on the cascode gate `vcas` and 4 MOhm gate resistors each cut noise, but
together cost about 30 MHz at ss_hot, where the response sits almost exactly at -3 dB over a wide
range. A PMOS-assisted pre-stage load halved the pair's noise but needed more HF boost, which
raised the TIA's share, so the total did not fall. What was kept: a 400 uA degenerated vbp diode
in the bias cell and a filtered gate on MP4 in the equaliser, which leave the bandwidth as it was.

## Layout

**Latch-up rule LU.a in the TIA (8 errors).** MP's 20 um fingers left p+ more than 20 um from the
only well tie above the row. A second n-tap row below MP, strapped to MP's sources, fixed it.

**Metal1 area on narrow devices (M1.d).** The generator's contact Metal1 on 0.3 um fingers (the
detector's MSH and MX) was under 0.09 um^2, and a taller pad then broke the spacing to the gate
strap (M1.b). Each contact of a finger under 0.6 um now gets a flat 0.48 x 0.2 um Metal1 pad.

**A short in the shunt (M2.b, V2.b, LVS).** The NMOS and PMOS drain columns crossed the same Metal3
tracks 0.4 um apart, which shorted MU to MD. The PMOS row is now placed clear of the NMOS columns.

**The OTA's end dummies floated (LVS found 6 NMOS, 3 expected).** The tail bus was shorter than the
row, so the dummies and their gate stubs were left open. The bus now spans the whole row.

**The OTA's tail gate lead broke M1.b.** It was drawn 0.26 um wide, too close to the contact Metal1.
It is drawn 0.16 um wide, like the strap.

**The first TIA layout loaded `out` with 362 fF.** Metal2 on every contact column ran beside the vdd
columns, the drain columns crossed a well-tie strip, and every MP slice had drains at both ends, so
the channel reached only 676 MHz at ss_hot extracted. `out` is now Metal1 only, between the rows,
with the supplies and straps outside, vdd on MP's outer columns and MP's contacts on the middle half
of each finger: 108 fF, and 709 MHz.

**Drain extensions floated in the redrawn TIA.** The generator's Metal1 stops 0.07 um inside the
diffusion, and extensions ending at the diffusion edge left 53 nets open in LVS. They now run 0.3 to
0.5 um onto the contact Metal1.

**LVS saw no resistors.** Magic writes no EXTBlock (111/0) over rppd, so the kit's deck did not
recognise them. `layout/extblock.py` adds it over every rppd body after the GDS is written.

## Benches

**The damping fit failed on a dominant pole with a slow tail.** At ss and -40 C with 1.32 V, the
control voltage rose in 100 ns and crept on for 300 ns, so the two-pole fit ran to its damping
bound of 5 and the `thd` post printed no figure at all. The fit now stops at a damping of 10 and
reports that bound's margin (89.9 degrees).

**A dark-level stand-in added noise to one input only.** In the equaliser bench the noise of the
source that sets the dark level reached `inp` but not the filtered `inn`, so the input noise read
225 uV instead of 126 uV. The stand-in is now filtered by a noiseless RC.

**ngspice read `<` and `>` in `let` and `if` as redirections,** so a bench's failure flag was never
computed. The benches use `lt` and `gt`.

**A block bench put the load shunt's `out` on the agc's `out`.** ML then closed a positive loop
through the 300 Ohm source and VC latched at 0.14 V. The load shunt's `out` sits on its own
dark-level node.

## Integration

**The shunt's load switch closed in the dark at ff and 105 C.** At ff_hot `h` rested at 0.264 V
against MK's 0.347 V threshold, MK pulled `sense` to 0.57 V through RK, and ME lifted `enable` to
0.97 V, so the 5.4 pF RC load hung on `out`. The channel gave 512 MHz and 3.13 dB with wcs passives
and 644 MHz with typical ones, and the model's TIA fit stopped. The switch tripped on a MOS
threshold against a resistor, while `h` rests at a level set by MU2 from the rest clamp. MK is now a
copy of MG on `g`, compared with a reference current from `vbn`, so the switch closes on an amount
of current in MS. ff_hot is 728 MHz and 0.85 dB on the extracted core.

**MK on `g` against RK left the switch open at ss_cold.** With MK on MS's gate but still against RK
(12 or 24 um), MK's current times RK barely passed ME's threshold at ss_cold, the switch stayed open
at 100 uA of light, where MS carries 14 uA, and the TIA's margin fell to 45 degrees. A larger RK
would close the switch on MK's leakage at ff_hot. The reference current fixed both ends (63.8
degrees at that point on the schematic).

**The first whole-channel run counted 126 errors in 254 bits.** `out` falls with light, so the
channel was inverted. `out` now drives the equaliser's inverting input.

**The offset loop had a 0 V source in the LA as a break point.** An ideal source has no place in
the IP, so it was removed, and the loop-gain bench cuts the loop in a copy of the netlist.

**Long transients timed out on a loaded machine.** A `.ci/run` of commit 1157eff with `make
model-records` running beside it voided every `prbs` run at the 30-minute limit, and on an idle
machine the `prbs` runs at tt and ss_cold of commit 4d3dcb6 took 22 and 28 minutes, so that run
took 57 min 24 s. The long transients have 60 minutes each, the model records run alone, and
`signoff run --only faults`, which reruns the whole clean spec inside the faults check, is not used
on its own.

**A fifth corner pushed CI past 30 minutes.** Four corners took 2124 s on a fresh clone, and
ff_hot adds about a quarter. The `power` row reran the whole 1.68 us `prbs` record, and `thd` ran to
1.58 us. The power figure and the detector's settling now come from a light-on record of 1.05 us,
the THD window ends at 0.7 us, and the THD, `func` and light-on records run at a coarser step cap
after a comparison with 25 ps at tt (THD within 0.01 dB at 100 ps in a third of the time). Even so
the channel's spec check of a fresh-clone `.ci/run` of commit a86b292 took 2032 s. Its `prbs` runs
took about 1000 s each, and each `model` run 405 s, of which its 51 zero runs in 0.1 mA steps took
380 s, and the planted model fault runs the model again at every corner. The model now steps its
zero runs by 0.5 mA and runs only the first failing interval again in 0.1 mA steps (the same
largest input at tt, ss_hot and ff_cold, in about 2 minutes), `prbs` runs at a 50 ps step cap
(at tt 2.67% UI of pwd, 1069 mV of swing and 182.7 mV of TIA margin against 2.7%, 1065 mV and 182.5 mV at 25 ps), and the channel takes
seven runs at a time, since the drawn blocks' configurations finish within 20 minutes. That
`.ci/run` (commit 0e78287) took 30 min 32 s, with the spec check at 1495 s and the faults check at
311 s, so `func` went to a 100 ps step cap (swing within 0.4% of the 50 ps run at tt, ss_hot and
ff_hot, and no errors) and the `stab` and `model` benches start beside the long transients. The `.ci/run` of commit 234ff72 then took
26 min 42 s.

## Model

**The model read the largest input 0.1 mA low at ss_hot.** It drew a straight line between
zero-run levels 0.5 mA apart, but the margin it crosses is the lower of two curves (M1 after
steady light, MP in the zero run), which bends between those levels. The dynamic range read
49.5 dB at ss_hot, where 0.1 mA steps give a largest input of 1.84 mA pp rather than 1.74. The
zero runs now step by 0.1 mA from 1 to 6 mA.

**The model's noise row could not be moved by a slip.** The model takes its parameters from the
same circuit as the transistors, so the bias cell's vbn or vbp filter resistor at 1/100 moved both
figures alike (within 1%), and vbp's filter capacitor at a tenth traded bandwidth for noise
(650 MHz at ss_hot). The model's planted fault is aimed at the dynamic range instead. Two slips
tried for that row were too weak and not kept: the offset loop's pair at L = 0.2 um raised the
3-sigma offset from 15.3 to 21.7 mV but left dr at 50.6 dB at ss_hot, because the noise term
outweighs it, and R_TH at 15 kOhm left 50.05 dB.
