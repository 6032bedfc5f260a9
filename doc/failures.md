# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made.

## Limiting amplifier

**Shunt sources on vbp starved the diode loads at ss.** At 1.08 V the stage tails dropped into
triode while the PMOS sources that shunt the diode loads kept their vbp current, so the diodes
carried almost nothing, the stage gain rose to 23 dB and the bandwidth fell to 120 MHz at ss_cold.
The shunt sources now take their gates from the stage's output mean (two 20 kOhm rppd), so the
current split follows the width ratio at every corner.

**Offset loop wound up at light-on.** With a 225 kHz crossover the loop sensed a limiting LA during
the light-on step and left about 9 mV at the LA input. The loop's low-pass pole was moved to 3.4 kHz
(crossover 34 to 82 kHz), since the coupling capacitors now remove the signal mean.

**A long low-pass resistor loaded the LA output.** A 1 MOhm rppd (1.9 mm) carried about 90 fF of its
own, taking stage 4 from 1.33 to 1.03 GHz. It is now 250 kOhm with 94 pF.

**The coupling capacitor's bottom plate loaded the equaliser.** A 16 pF coupling capacitor (about
300 fF of plate) against the 700 Ohm loads gave 605 MHz. The coupling is now 4 pF with 40 kOhm,
with the bottom plate on the driven side.

## Benches

**A dark-level stand-in added noise to one input only.** In the equaliser bench the noise of the
source that sets the dark level reached `inp` but not the filtered `inn`, so the input noise read
225 uV instead of 126 uV. The stand-in is now filtered by a noiseless RC.
