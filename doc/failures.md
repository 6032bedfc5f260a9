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

**Cascodes on M1 did not fit.** A cascode with Rf of 2.16 kOhm cut the channel noise to 249 nA at tt
but left M1 at -37 to +94 mV of saturation margin with `out` at 0.63 V in the dark, and in triode at
ss_hot. It is kept as a recorded attempt of the noise row, not in the design.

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

**A long low-pass resistor loaded the LA output.** A 1 MOhm rppd (1.9 mm) carried about 90 fF of its
own, taking stage 4 from 1.33 to 1.03 GHz. It is now 250 kOhm with 94 pF.

**The coupling capacitor's bottom plate loaded the equaliser.** A 16 pF coupling capacitor (about
300 fF of plate) against the 700 Ohm loads gave 605 MHz. The coupling is now 4 pF with 40 kOhm,
with the bottom plate on the driven side.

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

**LVS saw no resistors.** Magic writes no EXTBlock (111/0) over rppd, so the kit's deck did not
recognise them. `layout/extblock.py` adds it over every rppd body after the GDS is written.

## Benches

**A dark-level stand-in added noise to one input only.** In the equaliser bench the noise of the
source that sets the dark level reached `inp` but not the filtered `inn`, so the input noise read
225 uV instead of 126 uV. The stand-in is now filtered by a noiseless RC.

**ngspice read `<` and `>` in `let` and `if` as redirections,** so a bench's failure flag was never
computed. The benches use `lt` and `gt`.

**A block bench put the load shunt's `out` on the agc's `out`.** ML then closed a positive loop
through the 300 Ohm source and VC latched at 0.14 V. The load shunt's `out` sits on its own
dark-level node.

## Integration

**The first whole-channel run counted 126 errors in 254 bits.** `out` falls with light, so the
channel was inverted. `out` now drives the equaliser's inverting input.

**The offset loop had a 0 V source in the LA as a break point.** An ideal source has no place in
the IP, so it was removed, and the loop-gain bench cuts the loop in a copy of the netlist.
