# Dauro

Dauro is the optical receiver front end of a 1 Gb/s plastic-fibre automotive port on IHP SG13G2,
built from 1.2 V sg13_lv MOS only. It takes the current of an integrated silicon photodiode and
gives a limited differential NRZ signal for clock recovery. What sets it apart is input
photocurrent compression: an NMOS shunt at the TIA input, under a control loop, diverts the
photocurrent above a threshold so that the TIA does not saturate up to 1.5 mA peak-to-peak.

```
 VPD --|<-- in --+--[Rf]--+-- out ------------+--> eq: AC-coupled pre-stage + degenerated pair --> la: coupling, 4 stages --> outp/outn
 photodiode      |  tia   |                   |                                                  ^ la_dcoc              50 fF
                 |        |                   |
                 +--MS----|---- g <-- drive(out, vc)   tia_rep --> ref (dark level)
                    shunt |                   |                    |
                          |                   +--> peakdet --\     |
                          |                                   ota5t --> vc (C_LOOP, rest clamp)
                          |          ref - I_TH R_TH --> peakdet -/
```

Photocurrent flows into `in`, so `out` falls with light. In the dark `out` sits at the replica's
level `ref`, and the shunt MS is off. When the peak excursion of `out` below `ref` passes the
threshold I_TH R_TH (100 mV), the OTA pulls `vc` down, the drive opens MS and MS sinks the mean
photocurrent and a linear share of its AC. The equaliser cancels the photodiode's diffusion tail
(40% of the current behind a 1 MHz pole), and its output reaches the limiting amplifier through
coupling capacitors, so the offset loop only corrects device offsets. With the pin `adapt` high,
`eq_adapt` compares the power in a high band of the equaliser's output with a fixed share of the
whole band's and sets the boost through `vq`. With `adapt` low the boost is fixed, and every row of
the specification is judged that way.

## Results

Every figure below is from `signoff run signoff/dauro.toml` and `signoff run
signoff/dauro_adapt.toml` inside `.ci/run` on a fresh clone of commit acc931a, with `tia`, `shunt`, `peakdet` and `ota5t` extracted and the other cells as
schematics, which the tool prints as "on the schematic". Every row of the specification runs in the
fixed mode (`adapt` low). Two rows are the model's and the adaptive rows run at tt only; the rest
are transistors at every corner. The noise row misses at ss_hot and ff_hot, and the adaptive
mode's distortion, settling and step rows miss at tt; they stand in `signoff/pending` with their
attempts.

| row | limit | worst | where | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| bandwidth, photocurrent to equaliser output | at least 700 MHz | 700 MHz | ff_hot | 798 | 704 | 763 | 874 | 700 |
| flatness, 1 to 500 MHz | at most 2.5 dB | 1.10 dB | ff_hot | 0.48 | 0.94 | 0.56 | 0.85 | 1.10 |
| input-referred noise, 10 kHz to 1 GHz | at most 250 nA | **254.6 nA, unmet** | ss_hot | 243.8 | 254.6 | 206.6 | 229.1 | 250.8 |
| compression loop settling, light-on to 1.5 mA pp PRBS7 | at most 1 us | 0.75 us | ff_hot | 0.49 | 0.54 | 0.57 | 0.44 | 0.75 |
| bit errors, 1.5 mA pp PRBS7, two patterns | 0 | 0 | every corner | 0 | 0 | 0 | 0 | 0 |
| pulse-width distortion | at most 15% UI | 13.2 % | ss_cold | 5.4 | 8.4 | 13.2 | 6.8 | 2.6 |
| output swing into 50 fF, differential pp | at least 300 mV | 1104 mV | ss_cold | 1176 | 1214 | 1104 | 1124 | 1174 |
| TIA saturation margin over the checked PRBS | at least 0 mV | 45.0 mV | ss_hot | 173.8 | 45.0 | 115.4 | 190.7 | 55.4 |
| TIA output THD, 400 uA pp at 50 MHz | at most -30 dBc | -36.2 dBc | ff_cold | -39.2 | -43.2 | -38.7 | -36.2 | -38.0 |
| supply power, the larger of dark and PRBS | at most 20 mW at tt | 19.27 mW | tt | 19.27 |  |  |  |  |
| bit errors, 10 uA pp PRBS7 | 0 | 0 | every corner | 0 | 0 | 0 | 0 | 0 |
| TIA loop phase margin, dark to 1.5 mA | at least 45 deg | 50.5 deg | ss_cold | 55.6 | 57.2 | 50.5 | 54.1 | 60.0 |
| compression loop phase margin | at least 45 deg | 85.3 deg | ff_cold | 87.5 | 91.5 | 90.8 | 85.3 | 86.2 |
| offset loop phase margin | at least 45 deg | 75.6 deg | ss_cold | 81.5 | 85.3 | 75.6 | 77.8 | 85.9 |
| dynamic range (model) | at least 50 dB | 50.32 dB | ss_hot | 54.98 | 50.32 | 53.74 | 57.96 | 51.43 |
| model noise against transistors | at most 15% | 4.84 % | ff_hot | 0.82 | 1.02 | 0.84 | 0.62 | 4.84 |
| MS in the dark, share of M1's current (project) | at most 1% | 0.0209 % | ff_hot | 0.0003 | 0.0007 | 0.0000 | 0.0001 | 0.0209 |
| ML in the dark, share of M1's current (project) | at most 1% | 0.530 % | ff_hot | 0.027 | 0.022 | 0.000 | 0.047 | 0.530 |
| load switch MA, V_GS - V_T in the dark (project) | at most -200 mV | -352 mV | ff_hot | -441 | -456 | -509 | -411 | -352 |
| output swing at 10 uA pp (project) | at least 300 mV | 1104 mV | ff_hot | 1187 | 1196 | 1145 | 1145 | 1104 |
| compression loop margin from its damping, PRBS (project) | at least 45 deg | 80.3 deg | ff_hot | 85.5 | 84.2 | 80.7 | 84.7 | 80.3 |
| compression loop margin from its damping, THD (project) | at least 45 deg | 84.8 deg | ff_hot | 87.4 | 87.4 | 89.9 | 87.0 | 84.8 |
| start-up, vc from rest after a 0.3 us ramp (project) | at most 60 mV | 0.18 mV | ss_hot | 0.05 | 0.18 | 0.15 | 0.01 | 0.18 |
| start-up, out - ref from rest (project) | at most 30 mV | 0.004 mV | ff_hot | 0.002 | 0.000 | 0.001 | 0.000 | 0.004 |
| adaptive, bit errors, 150 uA pp, 400 MHz fibre (project) | 0 | 0 | tt | 0 |  |  |  |  |
| adaptive, pulse-width distortion (project) | at most 15% UI | **21.9 %, unmet** | tt | 21.9 |  |  |  |  |
| adaptive, boost ripple over a pattern (project) | under 0.3 dB | 0.012 dB | tt | 0.012 |  |  |  |  |
| adaptive, `vq` reached (project, printed) |  | 0.653 V | tt | 0.653 |  |  |  |  |
| THD in ten mismatch samples at tt | at most -30 dBc | -35.7 | tt sample 6 | -41.6 to -35.7 | | | | |
| bit errors at 10 uA pp, ten mismatch samples | 0 | 0 | every sample | 0 in every sample | | | | |
| output swing at 10 uA pp, ten mismatch samples (project) | at least 300 mV | 1151 | tt sample 9 | 1151 to 1208 | | | | |

The settling time is for light-on from dark. After a fast fall in light from a compressed level,
for example from 1.5 mA pp to 10 uA pp, the equaliser's input coupling holds the channel off its
operating point, and data are lost for some microseconds until it recovers.

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, passives wcs), ss_cold (1.08 V, -40 C,
wcs), ff_cold (1.32 V, -40 C, bcs) and ff_hot (1.08 V, 105 C, wcs). The stretch targets print too:
the noise misses 180 nA at every corner, and the THD misses -40 dBc at 4 of the five
corners. Against the targets of the plan, the TIA's saturation margin (45.0 mV at ss_hot against
40 mV), the flatness (1.10 dB against 2.0 dB), the LA's swing at 10 uA pp and the power
(19.27 mW against 19.5 mW with the adaptive mode) are reached. The dynamic range (50.32 dB at ss_hot against
51 dB) and the noise are not.

The drawn blocks' own configurations run their one row each with only that block extracted, and
each is clean in DRC (the kit's KLayout deck) and LVS (netgen). This table is from the fresh-clone
`.ci/run` of commit 2ae2999 (the run of the run time section), whose circuits are those of acc931a:

| configuration | row | tt | ss_hot | ss_cold | ff_cold | ff_hot | area | verdict |
|---|---|---|---|---|---|---|---|---|
| `signoff/tia.toml` | noise, at most 250 nA | 243.9 | **255.4** | 207.0 | 228.7 | **251.4** | 3131 um^2 | OPEN |
| `signoff/shunt.toml` | TIA phase margin, at least 45 deg | 54.7 | 56.2 | 49.3 | 53.4 | 59.3 | 8954 um^2 | PASS |
| `signoff/peakdet.toml` | settling, at most 1 us | 0.48 | 0.54 | 0.44 | 0.44 | 0.72 | 2972 um^2 | PASS |
| `signoff/ota5t.toml` | compression loop margin, at least 45 deg | 87.8 | 91.7 | 91.1 | 85.7 | 86.4 | 1349 um^2 | PASS |

## Adaptive equaliser

The equaliser's high-frequency boost is fixed in the design above, and a real link adds the fibre's
own low-pass. With `adapt` high the boost follows the output spectrum, as the thesis annexes on
plastic-fibre equalisers describe (Design and implementation of a transimpedance amplifier and
equalizer for broadband communications over plastic optical fibre, annex I, adaptive equalisation
techniques). With `adapt` low the channel is the fixed design, and every locked row runs that way.

### Boost control

The pair's sources are joined by two halves of RD (192 Ohm each) with RS (400 Ohm) and CS (398 pF)
between them, so RS, RD and CS set the 1/0.6 shelf. Across each half sits a fixed CE (0.78 pF),
which gives the fixed response, and a branch of CD (3.5 pF) in series with a triode MQ
(160/0.13 um, about 10 Ohm at `vq` = vdd) on `vq`. MQ's source is on the quiet side of RS and CS,
so the signal does not modulate its V_GS. The pair (110/0.3 um) runs at 960 uA a side for
gm RD/2 = 2.2, and the loads are 272 Ohm, so the 100 MHz gain is 0.2 dB below the fixed design's.
In the fixed mode `vq` is held at vss and MQ is off, and its overlap capacitance in series with CD
acts as part of CE, which was sized with it for 700 MHz at ff_hot, the narrowest corner.

The block bench (`benches/blocks/eq_ac.sp`, schematic, commit b633059, each corner's libraries and
supply) gives the gain at 2 MHz and at 500 MHz against the gain at 100 MHz, with `vq` at vss (the
fixed mode) and at vdd, and the `vq` at which the boost first reaches half its range:

| corner | fixed mode, 2 MHz / 500 MHz | `vq` at vdd, 2 MHz / 500 MHz | boost over the fixed mode at 500 MHz | half the boost at | equaliser current |
|---|---|---|---|---|---|
| tt | -1.28 / +0.06 dB | -2.10 / +4.38 dB | +4.32 dB | 0.893 V | 3.38 mA |
| ss_hot | -0.91 / +0.23 dB | -2.03 / +4.08 dB | +3.85 dB | 0.786 V | 3.02 mA |
| ss_cold | -1.00 / +0.25 dB | -2.15 / +4.28 dB | +4.03 dB | 0.909 V | 2.18 mA |
| ff_cold | -1.73 / -0.12 dB | -2.31 / +4.21 dB | +4.33 dB | 0.989 V | 3.93 mA |
| ff_hot | -0.94 / +0.15 dB | -2.07 / +4.34 dB | +4.18 dB | 0.706 V | 3.53 mA |

The range is short of the 6 dB above the fixed response that the plan asks for. The equaliser's
own noise above 30 MHz grows with gm RD/2, and at 2.2 the model's dynamic range at ss_hot is
50.32 dB, where a larger gm RD/2 takes it below 50.3 dB. A 6 dB rise from 100 to 500 MHz also needs
the branch's zero below 100 MHz, and such a boost closes the eye behind the fibres (design review,
case W6, and below).

![Equaliser gain against vq, the design of commit acab656 (gm RD/2 = 1.5), not yet redrawn for the present pair](doc/img/eq_boost_tt.png)

Below MQ's threshold (about 0.7 V at tt) `vq` does nothing, and near it the branch lifts the
100 MHz gain before the 500 MHz gain, so the boost dips by 0.13 dB at 0.8 V before it rises.

### Detectors and loop

`eq_adapt` takes each equaliser output through a source follower (80 uA), which keeps the load at
about 15 fF an output. Behind the followers a high band (five unit capacitors into RHP, 10.7 um
of rppd, a first-order high-pass near 300 MHz) and the whole band (two units in and three to vdd,
k = 2/5) drive matched square-law detectors, PMOS pairs of 28/0.5 um at 5 uA in weak inversion on
65 kOhm loads with 100 ns filters. Their bias comes from ten units of the bias block's diode in
series, so it follows the bias block's 50 uA at every corner. A no-signal replica with a load 0.2%
higher is the presence threshold (about 1.2 mV at tt, between the whole band's rise at 10 uA pp
and at 50 uA pp), and a comparator with no built-in offset lets the transconductor run only above
it. Four equal gain stages on 300 kOhm loads come ahead of a symmetric OTA whose tail (7.5 uA at
tt) is the output current limit into 8 pF on `vq`, so 1 mV of detector difference steers the
whole current and `vq` slews at 0.92 V/us at tt (0.61 to 1.17 V/us over the corners, block bench,
schematic) at every level where the loop runs (design review, case W1). With `adapt` low the tail
is off and an NMOS holds `vq` at vss. `eq_adapt` takes 0.21 mA at tt.

The ratio is the one that random NRZ at 1 Gb/s gives through the right response, which we take
to be the response with the widest eye behind the bench's 400 MHz fibre. NRZ has the power
spectrum S(f) = T sinc^2(fT). Each detector squares both equaliser outputs, and the pair is driven
from one side, so the outputs are unequal at high frequency (at 1 GHz `eqn` carries 4.5 times
`eqp`'s signal). The power each detector sees is therefore the sum over the two outputs of the
integral of S(f) |H_out(f)|^2 |H_path(f)|^2, with H_out the photocurrent-to-output response and
H_path the detector's path. The model evaluates this on PRBS7's lines from its own runs of the
equaliser and of `eq_adapt`, and its linear eye of PRBS7 at every `vq` (`closure_vq.csv`) shows
where the boost leaves the eye. At tt (design of commit b633059) the fixed response gives the
widest eye behind both fibres: 8.3% closure behind the 400 MHz fibre against 13.6 to 20.1% at
every `vq` from 0.8 to 1.1 V, and 6.6% behind the 700 MHz fibre against 9.6 to 25.7%. With no
fibre the top of the range gives 5.7% against 8.5%, but the middle of the range 10 to 16%. The
branch's zero sits at 1/(2 pi (RD + R_q) CD), below 100 MHz while MQ's resistance is high, so the
boost lifts the middle of the band and lengthens the pulse response (design review, case W6).

The high-pass resistor was therefore set on transistors so the detectors balance on the fixed
channel behind the 400 MHz fibre at tt, 150 uA pp (`benches/blocks/eq_adapt_channel.sp`,
schematic, commit acc931a): vh - vw reads +0.39 mV there and the transconductor sinks 7.4 uA,
while behind the 700 MHz fibre and with no fibre the detectors read +10.7 and +17.8 mV. With the
three fibres at tt the loop therefore holds `vq` at vss, the fixed response, and the mode adds
boost only for a link slower than the 400 MHz fibre. No power ratio can steer this boost to a wider
eye, because with no fibre, where the high band is strongest, the eye wants the most boost.

### Results

The `adapt` bench runs a PRBS7 of 150 uA pp through the 400 MHz fibre with `adapt` high, from the
operating point with the compression settled and `vq` at vss. `adapt` rises at 20 ns, the data are
checked over the two patterns before 1.9 us, and a 0.5 ns low pulse on `adapt` there knocks `vq`
back for the step's damping. A copy of the equaliser on its own bias, swept in `vq` before the
transient, converts `vq` into boost. CI runs it at tt on the extracted core:

| figure | tt |
|---|---|
| bit errors, two patterns | 0 |
| pulse-width distortion | 21.9% (limit 15%) |
| `vq` before `adapt` rises, and at the end of the data check | -0.001 V, 0.653 V |
| boost, 500 MHz over 100 MHz, fixed and adapted | 0.20 dB, 0.19 dB |
| boost ripple over the last pattern period | 0.012 dB (limit 0.3 dB) |
| detectors, vh - vw over the last pattern period | -0.27 mV |
| settling of `vq` within 2% | none: vq is still moving at the end of the data check |
| margin from the step's damping | none: no second-order fit to the step (residual 0.0302 of a -0.0877 step) |

On the extracted core the detectors sit within 0.3 mV of balance, so `vq` creeps into MQ's dead
band (0.65 V at 1.9 us) instead of resting at vss as the schematic block bench reads. The boost at
500 MHz does not move, but the distortion rises from the fixed mode's 12.0% to 21.9%: with MQ near
threshold its resistance and CD put a slow step into the response below 100 MHz, which over PRBS7
is ISI (Design failures, Adaptive equaliser). This is open in `signoff/pending`.

The records come from `make adapt-records` (`benches/adapt.sp`, schematic, the design of
commit acab656), run in part: 19 of its 120 runs. The table is `scripts/adapt_table.py`'s. Errors and
pulse-width distortion are over the same two patterns as in the `adapt` bench, and the boost is
the probe's 500 MHz over 100 MHz gain at the adapted `vq`, against the fixed mode's.

| corner | fibre | light pp | fixed: errors, pwd | adapted vq | boost over fixed | settle | vq ripple | step margin | adapted: errors, pwd |
|---|---|---|---|---|---|---|---|---|---|
| tt | none | 150uA | 0, 5.0% | 0.236 V | -0.00 dB | - | 0.00 dB | 28.4 deg | 0, 5.1% |
| tt | 400 MHz | 50uA | 0, 9.0% | 0.000 V | +0.00 dB | 1.88 us | 0.00 dB | - | 0, 9.0% |
| tt | 400 MHz | 150uA | 0, 12.0% | 1.082 V | +2.62 dB | - | 0.19 dB | - | 0, 19.2% |
| tt | 400 MHz | 1.5mA | 0, 46.5% | 1.165 V | +2.96 dB | 1.66 us | 0.05 dB | 14.5 deg | 0, 49.9% |
| tt | 700 MHz | 150uA | 0, 8.0% | 0.685 V | -0.00 dB | - | 0.01 dB | - | 0, 8.2% |
| ss_hot | 400 MHz | 150uA | 0, 11.2% | 0.210 V | +0.00 dB | - | 0.00 dB | - | 0, 11.2% |
| ss_cold | 400 MHz | 150uA | 0, 9.6% | 0.476 V | -0.00 dB | - | 0.00 dB | - | 0, 9.6% |
| ff_cold | 400 MHz | 150uA | 0, 12.9% | - | - | - | - | - | -, - |
| ff_hot | 400 MHz | 150uA | 0, 9.7% | 0.189 V | +0.00 dB | - | 0.00 dB | - | 0, 9.7% |

- tt, none, 150uA, adapted: vq is still moving at the end of the data check, so there is no settling time
- tt, 400 MHz, 50uA, adapted: no margin from the vq step: no second-order fit to the step (residual 3.18e-06 of a -9.68e-06 step)
- tt, 400 MHz, 150uA, adapted: vq is still moving at the end of the data check, so there is no settling time
- tt, 400 MHz, 150uA, adapted: no margin from the vq step: no second-order fit to the step (residual 0.00618 of a -0.0205 step)
- tt, 700 MHz, 150uA, adapted: vq is still moving at the end of the data check, so there is no settling time
- tt, 700 MHz, 150uA, adapted: no margin from the vq step: no second-order fit to the step (residual 0.0224 of a 0.0489 step)
- ss_hot, 400 MHz, 150uA, adapted: vq is still moving at the end of the data check, so there is no settling time
- ss_hot, 400 MHz, 150uA, adapted: no margin from the vq step: no second-order fit to the step (residual 0.0054 of a 0.0091 step)
- ss_cold, 400 MHz, 150uA, adapted: vq is still moving at the end of the data check, so there is no settling time
- ss_cold, 400 MHz, 150uA, adapted: no margin from the vq step: no second-order fit to the step (residual 0.0174 of a 0.0447 step)
- ff_cold, 400 MHz, 150uA, adapted: vq left the probe's range 0 to 1.3 V
- ff_hot, 400 MHz, 150uA, adapted: vq is still moving at the end of the data check, so there is no settling time
- ff_hot, 400 MHz, 150uA, adapted: no margin from the vq step: no second-order fit to the step (residual 0.00635 of a 0.0104 step)

Adaptation as built does not help. At tt with the 400 MHz fibre at 150 uA pp the detectors ask for
more boost than the range holds, `vq` runs to 1.08 V (+2.6 dB), and the pulse-width distortion
rises from the fixed mode's 12.0% to 19.2%. At 1.5 mA pp the same fibre takes `vq` to 1.17 V and the
distortion to 49.9% without errors, where the fixed mode gives 46.5%: at that level the fibre's
ISI through the limiting equaliser sets the distortion in both modes. The branch lifts the
gain from about 50 MHz (see the plot), so its boost peaks the middle of the band more than it
restores 500 MHz. At ss_hot, ss_cold and ff_hot the presence comparator lets the transconductor run
only now and then at 150 uA pp, and `vq` stays below MQ's threshold, so those channels keep the
fixed response. Without a fibre at tt `vq` creeps to 0.24 V, still below threshold, with the
detectors 0.35 mV from balance, and with the 700 MHz fibre it reaches 0.68 V, MQ's threshold. At
50 uA pp the loop holds `vq` at vss. The ff_cold adapted run printed no figures, because `vq`
reached that corner's 1.32 V supply, 0.7 mV beyond the probe's sweep to 1.3 V and its 20 mV margin.
Read from its record with the post-processing's own data functions, it made no errors and 16.2%
distortion, against the fixed mode's 12.9%. The settling and step figures of the other runs are missing for the reasons
listed under the table. These results are in `signoff/pending` (adapt_boost_range,
adapt_criterion, adapt_offsets, adapt_large_signal and adapt_records).

The model (the `model` bench of the same CI run, at each corner) finds where the loop comes to rest
and what that does to the small-signal eye and the sensitivity, against the fixed mode:

| model (run of the CI) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| no fibre: rest `vq` | 0.00 V | 0.00 V | 0.00 V | 1.10 V | 0.00 V |
| no fibre: sensitivity fixed / adapted | 6.31 / 6.31 uA | 5.60 / 5.60 uA | 4.70 / 4.70 uA | 6.25 / 8.27 uA | 6.39 / 6.39 uA |
| 700 MHz: rest `vq` | 1.09 V | 0.81 V | 0.00 V | 1.10 V | 0.00 V |
| 700 MHz: sensitivity fixed / adapted | 6.04 / 8.09 uA | 5.65 / 6.41 uA | 4.62 / 4.62 uA | 6.50 / 7.99 uA | 6.34 / 6.34 uA |
| 400 MHz: rest `vq` | 1.10 V | 1.10 V | 1.10 V | 1.10 V | 1.10 V |
| 400 MHz: eye closure fixed / adapted | 8.7 / 15.7% | 10.6 / 22.2% | 8.6 / 20.2% | 8.1 / 13.6% | 9.7 / 22.6% |
| 400 MHz: sensitivity fixed / adapted | 6.30 / 8.56 uA | 6.24 / 8.59 uA | 5.01 / 6.83 uA | 6.55 / 8.27 uA | 6.89 / 9.86 uA |

The model agrees with the transistors: wherever the loop moves, it goes to the top of the range,
and the eye and the sensitivity there are worse than the fixed mode's. Its BER curves for both
modes and each fibre are `ber_adapt.csv` in each model run folder.

## Crossings

`make crossings` runs the short benches (`ac`, `noise`, `dc`, `stab`, `func`, `model`) once, outside
CI, at the crossings of the specification's ranges (`benches/crossings/crossings.toml`, core
extracted, design at commit c5871d8, before the adaptive mode's equaliser; they were not rerun with
it). Passives are typical unless named.

| case | bw, flat | noise | tia, agc, dcl margin | func swing | MA overdrive, ML dark | dr (model) | rows held |
|---|---|---|---|---|---|---|---|
| ss MOS, bcs passives, 1.08 V, 105 C | 791 MHz, 0.81 dB | **294.2 nA** | 58.4, 94.1, 87.1 deg | 1042 mV | -456 mV, 0.012% | **48.79 dB** | no: noise, dr |
| ss, 1.32 V, -40 C | 863 MHz, 1.45 dB | 231.3 nA | 51.6, 85.5, 76.5 deg | 1231 mV | -509 mV, 0.000% | 57.35 dB | yes |
| sf, 1.08 V, 105 C | 751 MHz, 0.78 dB | **273.8 nA** | 58.7, 88.9, 86.5 deg | 1101 mV | -431 mV, 0.052% | **48.90 dB** | no: noise, dr |
| sf, 1.08 V, -40 C | 812 MHz, 0.99 dB | 222.4 nA | 52.4, 87.1, 77.5 deg | 1080 mV | -487 mV, 0.001% | 52.84 dB | yes |
| fs, 1.08 V, 105 C | 749 MHz, 0.76 dB | **272.8 nA** | 59.8, 88.8, 86.1 deg | 1121 mV | -380 mV, 0.188% | **48.73 dB** | no: noise, dr |
| fs, 1.08 V, -40 C | 810 MHz, 1.01 dB | 222.3 nA | 53.1, 88.9, 76.5 deg | 1135 mV | -438 mV, 0.007% | 52.51 dB | yes |
| ff, 1.08 V, 105 C | 756 MHz, 0.77 dB | **273.7 nA** | 60.4, 85.9, 86.6 deg | 1077 mV | -352 mV, 0.424% | 51.26 dB | no: noise |

At the three hot cases at 1.08 V with the MOS slow or skewed the dynamic range falls below 50 dB.
With slow NMOS (ss with bcs passives, fs) M1 leaves saturation at 1.73 to 1.78 mA pp, after steady
light and in the zero runs, because the loop holds `out` low while M1's V_DSsat is high at 105 C.
With slow PMOS (sf) MP leaves it at 1.77 mA pp in the zero runs, where `out` rises toward the
1.08 V supply. The sensitivity there is 6.3 to 6.5 uA pp, because the noise is 273 to 294 nA.
The noise row also misses at 105 C with the 1.32 V supply, with fast and with slow MOS.
These cases, and the noise above 250 nA, stand in `signoff/pending`.

## Noise

The noise row does not close. The TIA makes most of it: Rf's thermal noise counts 1/0.6 times,
because only 60% of the photocurrent is fast and the equaliser restores the rest, and the f^2 noise
of M1 and MP acts on the photodiode's 1 pF. The `budget` bench (`signoff sim
benches/crossings/crossings.toml budget --schematic`, commit c5871d8, before the adaptive mode's
equaliser, schematic) keeps each
device's integrated output noise from the noise bench's .noise, divides it by the 100 MHz
transimpedance and adds the devices in quadrature into parts. It fails unless the parts add up to
the total within 1%.

| part (nA) | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss MOS, bcs, 1.08 V, 105 C |
|---|---|---|---|---|---|---|
| Rf | 181.8 | 181.7 | 149.4 | 176.5 | 181.1 | 208.7 |
| M1 and MP together (f^2 term) | 169.9 | 175.9 | 142.0 | 161.7 | 173.1 | 196.7 |
| equaliser pre-stage | 47.5 | 50.9 | 41.0 | 44.0 | 50.2 | 59.7 |
| equaliser pair, Rs, Cs and loads | 43.0 | 52.5 | 39.3 | 35.0 | 46.8 | 65.0 |
| equaliser bias and tails | 14.7 | 14.8 | 10.7 | 14.2 | 15.1 | 19.2 |
| bias cell | 15.5 | 15.6 | 13.0 | 15.8 | 15.3 | 20.4 |
| shunt and drive (dark) | 9.0 | 9.5 | 5.9 | 8.9 | 32.1 | 10.1 |
| limiting amplifier | 9.8 | 9.9 | 8.2 | 9.8 | 9.7 | 12.2 |
| replica | 9.1 | 8.2 | 7.4 | 10.0 | 8.4 | 10.4 |
| everything outside the TIA | 69.6 | 78.0 | 60.6 | 62.7 | 80.0 | 94.8 |
| total | 258.4 | 264.6 | 214.8 | 247.5 | 263.0 | 302.1 |

### The bound of the prescribed TIA

With the TIA that the specification prescribes, two terms set a floor that no other part lowers.
Referred to the photocurrent they are S_R = 4kT/Rf and S_f = 4kT (gamma_1 gm_1 + gamma_P gm_P)
|Y_T + Y_F|^2 / |gm_1 - Y_F|^2, about 4kT (gamma_1 gm_1 + gamma_P gm_P) (2 pi C_T f)^2 / gm_1^2.
Each is integrated over the channel's response from 10 kHz to 1 GHz and divided by the 100 MHz
transimpedance, which holds the photodiode's 0.6, so both count 1/0.6 times. The model evaluates
them with the kit's figures at each corner (Rf, C_T, C_F, and gm and gamma of copies of M1 and MP at
the operating point).

| corner | Rf term, model | f^2 term, model | bound | Rf, budget | M1 and MP, budget | together, budget | bound against budget | channel, transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 174.2 | 172.7 | 245.3 | 181.8 | 169.9 | 248.8 | -1.4% | 251.8 |
| ss_hot | 173.5 | 177.3 | 248.0 | 181.7 | 175.9 | 252.9 | -1.9% | 256.6 |
| ss_cold | 143.1 | 143.6 | 202.7 | 149.4 | 142.0 | 206.1 | -1.7% | 208.9 |
| ff_cold | 169.9 | 166.0 | 237.6 | 176.5 | 161.7 | 239.4 | -0.8% | 242.6 |
| ff_hot | 176.3 | 179.1 | 251.3 | 181.1 | 173.1 | 250.5 | +0.3% | 256.6 |
| ss MOS, bcs, 1.08 V, 105 C | 198.6 | 199.0 | 281.2 | 208.7 | 196.7 | 286.8 | -2.0% | 294.2 |

The bound is from the `model` bench at the five corners and `make crossings` (commit c5871d8,
model on the extracted core), the budget from the schematic run above, and the last column from
the transistors' .noise run inside the model bench. At ss_hot and ff_hot the TIA alone makes 248
to 251 nA and at the slow, bcs crossing 281 nA, so the row cannot hold there whatever the other
parts make. Closing it would take M1's gate-drain capacitance off Rf with a loop gain near 15 at
1.08 V, or a photodiode of less than 1 pF. Along the equaliser's HF zero the channel trades about
1 nA for each 2.5 MHz, so the bandwidth at ss_hot is held near 703 MHz. Outside the TIA the bias
cell's 400 uA degenerated PMOS diode and a filtered gate on the equaliser's MP4 halved those
shares, and what is left at the crossing (94.8 nA against a target of 50) is mainly the
equaliser's input device and pair.

## Power budget

The `power_budget` bench (`signoff sim signoff/dauro.toml power_budget --corner tt`, commit c5871d8,
before the adaptive mode, extracted core; not rerun since, so it has no line for `eq_adapt` and the
equaliser's pair is at its earlier 400 uA) gives each block's mean supply power in the dark and over the checked PRBS.

| block | dark (mW) | PRBS (mW) | extra under PRBS (mW) |
|---|---|---|---|
| TIA | 6.92 | 6.92 | 0.00 |
| limiting amplifier | 3.46 | 3.66 | 0.20 |
| equaliser | 2.72 | 3.43 | 0.71 |
| shunt (drive, ML branch, load switch) | 0.45 | 1.98 | 1.53 |
| replica | 0.88 | 0.95 | 0.06 |
| compression loop | 0.15 | 0.12 | -0.02 |
| bias cell | 0.54 | 0.54 | 0.00 |
| bench IBIAS | 0.12 | 0.12 | 0.00 |
| total | 15.24 | 17.72 | 2.48 |

Under PRBS the drive's pull-up MU carries the mean that MG mirrors into MS, so the shunt takes most
of the extra power.

## Blocks

| cell | view | ports | contents |
|---|---|---|---|
| `bias` | xschem | ibias vbn vbp vdd vss | mirrors from the 100 uA bench current, a 400 uA degenerated PMOS diode, RC-filtered outputs |
| `tia` | xschem, drawn | in out vbp vdd vss | M1 (160/0.13 um), MP load (1600/0.5 um), Rf (1.35 kOhm) |
| `shunt` | xschem, drawn | in out vc g vbn vdd vss | MS and its degenerated drive, the ML branch, and an RC load on `out` switched in under compression |
| `tia_rep` | xschem | ref vc vbp vdd vss | 1/8 dark replica of the TIA with a 1/8 ML branch |
| `peakdet` | xschem, drawn | sig pk vbn vbp vdd vss | level shift, minimum detector, hold capacitor, droop source |
| `ota5t` | xschem, drawn | inp inn out vbn vdd vss | five-transistor OTA |
| `eq` | xschem | in outp outn vq vbn vdd vss | AC-coupled cascoded pre-stage with a biased 1/8 reference side, degenerated pair at 700 uA with Rs (422 Ohm) and Cs (377 pF) between two halves of RD (190 Ohm each), CE across each half, and CD in series with a triode MQ on `vq` in each half, constant-gm tails |
| `la_stage` | xschem | inp inn outp outn vbn vbp vdd vss | one gain stage with diode-connected PMOS loads and a clamp on their gate shift |
| `la_dcoc` | xschem | sp sn op on vbn vdd vss | offset-loop low-pass and injector |
| `eq_adapt` | xschem | inp inn adapt vq vbn vbp vdd vss | input followers, high-band and whole-band square-law detectors, presence comparator, transconductor with a 7.5 uA output limit, 8 pF hold on `vq`, the switch that holds `vq` at vss in the fixed mode |
| `agc` | SPICE | out ref vc ith vbn vbp vdd vss | two `peakdet`, `ota5t`, R_TH (10 kOhm), C_LOOP, drive replica and rest clamp |
| `la` | SPICE | inp inn outp outn vbn vbp vdd vss | coupling capacitors, four `la_stage`, `la_dcoc` |
| `dauro_rx` | SPICE | in outp outn ibias ith adapt vdd vss | the whole channel; `adapt` high selects the adaptive equaliser |

Leaf cells are xschem schematics, netlisted by `make netlist`, and cells that are not drawn carry
wire loads from the kit's `cparasitic`. The photodiode (1 pF, 40% of its current behind a 1 MHz
pole), IBIAS (100 uA), I_TH (10 uA) and VPD are bench parts in `benches/lib/`.

### Compression

MD, degenerated by RD (330 Ohm) with CD across it, turns `out` into a current that MU's pull-up
current minus MD's leaves for the diode MG, and MS mirrors MG at 1:2. The loop sets the mean through
`vc` and MU, and the degeneration sets the AC share, about 1.7 mS at tt. Under compression the
shunt raises the TIA's loop gain by about 2.4, so a series RC load (CA 5.4 pF, RA 100 Ohm, switch
MA) is switched onto `out` once MS conducts. MK, a copy of MG on `g`, carries half of MS's current
against a reference of 3 to 6 uA that MB takes from `vbn` and MR and MQ mirror onto `sense`, so
the switch stays open wherever MS is off. CS (1 pF) slows `sense` to about 0.2 us, so the switch
follows the mean and not the data. The `dc` bench reads the dark state from a schematic copy of the
shunt held at its ports (`benches/lib/shunt_probe.spice`), whose `g` must agree with the cell's.

### Limiting amplifier

Each stage's diode loads take their gates from their drains through RGP and RGN, pulled down by a
sink, so the output level rises by that shift and the next stage's tail has room at ss and 1.08 V.
The shift is clamped on the loads' own threshold: MCP, a wide PMOS of the loads' length, sees it
between the output and gate means, and once it nears its threshold MSD and MSM steal from the
sink's reference. CSD (0.3 pF) makes the clamp loop slow. Each stage gains 8.6 dB at 100 MHz at tt
and 7.8 dB at ff_hot (`benches/blocks/la_ac.sp` at commit 9c748f4, schematic).

### Layout

`layout/core.tcl` draws `tia`, `shunt`, `peakdet` and `ota5t` in Magic from the kit's device
generators, and `make layout` writes their GDS to `build/layout/` (`layout/extblock.py` adds the
EXTBlock over rppd that Magic omits). M1 and MP are eight slices of the replica's size with `out` in
Metal1 between the rows (108 fF of wiring), the OTA's pair and mirror are common-centroid with
dummies, and each detector's divider is split symmetrically. Each drawn cell has its own
configuration of kind analog, and the channel configuration lists the four layouts, so every row
runs with the whole core extracted. Extraction renumbers devices, so the benches read the TIA's
and the shunt's devices from schematic copies held at their ports.

![Core layout](doc/img/core_layout.png)

## Model

`dauro/model.py` is the budget model, run as the command bench `model`. It takes its parameters
from its own ngspice runs at the corner (the channel's operating point, AC, .noise, loop-closed DC
transfer and zero runs after steady light, and copies of M1, MP, MS and MG for gamma and flicker
corner), builds the channel as `control` transfer functions, and gives the noise by part, the eye
closure of PRBS7, the sensitivity at a BER of 1e-12 with the untrimmed 3-sigma offset, and the
largest input with M1 and MP in saturation. The datasheet gives its figures at each corner.

The boost is the model's parameter too. A copy of the equaliser is run at 23 values of `vq`, and
the ratio of its response to the fixed mode's is the boost. For each fibre (none, 700 MHz and
400 MHz, Gaussian) the model finds where the loop comes to rest from the fixed mode: it scans up
in `vq` until the detectors' power ratio on PRBS7's lines reaches the value at which they balance.
It then gives the eye, the noise and the sensitivity there beside the fixed mode's, and writes the
BER against input for both (`ber_adapt.csv` in its run folder, copied by `make model-records`).

## Planted faults

`signoff run` plants three faults, each a patch in `tests/faults/` whose first lines say that it is
a deliberate test bug: `eq_ce_tenth` gives the equaliser's fixed HF capacitors CE a tenth of their
area, so the fixed mode's HF zero moves up tenfold; `la_coupling_tenth` sizes the LA's coupling
capacitors for 15 fF/um^2 MIM, so the input corner moves to 10 MHz; and `ca_shield` draws a Metal4 shield at vss under the shunt's CA,
265 fF in place of 39 fF on its lower node. The channel has no logic, so there is no logic fault.
In the `.ci/run` of commit acab656 the faults check caught all three (570 s): `eq_ce_tenth`
by the bandwidth (589.2 MHz at ff_hot), `la_coupling_tenth` by the dynamic range
(47.8 dB at ss_hot) and `ca_shield` by the bandwidth after extraction
(685.6 MHz at ss_hot).

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines along
with ngspice, xschem, Magic, netgen, KLayout and the IHP SG13G2 PDK under `PDK_ROOT`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, which is not a sign-off.

```
make all        # Python packages from PyPI, netlists, stimuli and the drawn core
make prbs       # light-on to a 1.5 mA pp PRBS7 at typical, printing its figures
make test       # the tests of the measurement code
make signoff    # every row at every corner
make crossings  # the crossings of the specification's ranges, outside CI
make datasheet  # the plots of doc/datasheet.md from fresh runs at typical
make model-records  # the model's BER against input at every corner, fixed and adapted with each fibre, and eyes
make adapt-records  # the adaptive mode over fibres, levels and corners, fixed and adapted (several hours)
```

CI (`.ci/run`) installs what it uses, builds everything from source, runs `signoff run` on each
configuration in `signoff/`, prints `signoff/pending` and runs `make test`. While designing,
`signoff sim signoff/dauro.toml BENCH --corner tt` runs one bench at one corner. The Python
packages (numpy, scipy, control, matplotlib, pytest) come from PyPI (`requirements.txt`).

## Benches

| bench | prints | what it does | runs in CI | run time in CI, sum (longest) |
|---|---|---|---|---|
| `adapt` | errors, pwd_pct, vq_v, boost_db, settle_us, ripple_db, step_pm_deg | at tt only: 150 uA pp PRBS7 through the 400 MHz fibre from the operating point with the compression settled, `adapt` high at 20 ns, data checked up to 1.9 us, then a 0.5 ns low pulse on `adapt` and 381 ns more; a copy of the equaliser swept in `vq` first converts `vq` into boost | 1 | 17.2 min (17.2) |
| `ac` | bw_mhz, flat_db | .ac from the photocurrent to the equaliser output, dark, every loop closed, and writes the response for the datasheet | 5 | 0.3 min (0.1) |
| `noise` | in_rms_na | .noise at the equaliser output, 10 kHz to 1 GHz, over the 100 MHz transimpedance, and writes the spectrum for the datasheet | 5 | 0.4 min (0.1) |
| `prbs` | settle_us, errors, pwd_pct, swing_mv, tia_margin_mv, agc_step_pm_deg | light-on at 30 ns to a 1.5 mA pp PRBS7 at 1 Gb/s, 150 ps edges; data checked up to 1.3 us, then a 2 uA step of I_TH and 381 ns more; 100 ps step cap | 5 | 55.3 min (12.2) |
| `power` | settle_us, total_mw | the same light stopped at 1.05 us (`benches/light_on.sp`): the larger of the dark power and the power over the last pattern, which must be settled; 100 ps step cap | 1 | 6.0 min (6.0) |
| `thd` | thd_dbc, tia_margin_mv, agc_step_pm_deg | 50 MHz, 400 uA pp sine on 200 uA, TIA output over the 10 periods before 0.7 us, where `vc` must no longer move, then the I_TH step; 100 ps step cap | 15 | 28.1 min (2.4) |
| `func` | errors, swing_mv | 10 uA pp PRBS7 at 1 Gb/s, every corner and 10 mismatch samples; 100 ps step cap | 15 | 20.8 min (1.8) |
| `stab` | tia_pm_deg, agc_pm_deg, dcl_pm_deg | Tian's loop gain, each loop cut in a copy of the netlist, lowest over a sweep of steady photocurrents | 5 | 3.8 min (1.0) |
| `model` | dr_db, noise_err_pct and the figures behind them | the budget model (`dauro/model.py`), with its own ngspice runs at the corner | 5 | 11.8 min (2.6) |
| `dc` | ms_dark_pct, ml_dark_pct, ma_overdrive_mv, margin_*_mv, tia_margin_*_mv | operating points dark, at 750 uA and at 1.5 mA; the shunt's dark state from its probe | 5 | 0.6 min (0.2) |
| `startup` | vc_error_mv, out_error_mv | supply and references ramped from 0 in 0.3 us, dark, distance from rest after 3 us | 5 | 0.9 min (0.2) |

Outside CI, `transfer`, `adapt_records`, `eye`, `budget`, `power_budget` serve the plots, the records and the budgets.

Errors compare the sent bits with the output sampled mid-UI over the last two pattern periods
before the I_TH step, with a fixed polarity. settle_us ends when `vc` stays within 2% of its final
step, and agc_step_pm_deg is the phase margin of the two-pole loop whose damping fits `vc` after the
I_TH step. The measurement code is in `dauro/`, with its tests in `tests/`.

## Run time

`.ci/run` on a fresh clone of commit 2ae2999 with an empty home took 26 min 24 s on this machine's
8 cores, within the 30 minutes that the architecture allows. The adaptive record runs in its own
configuration, which CI starts first on one core, and took 1037 s. The channel's spec check took
1154 s at seven runs at a time and its faults check 396 s. The drawn blocks' configurations ran
beside them, two runs at a time: `peakdet` 878 s, `ota5t` 183 s, `shunt` 149 s and `tia` 44 s, with
DRC, LVS and extraction. The bench table's times are from the same run, each run's wall time from
its deck to the last file it wrote in its run folder. `make adapt-records` takes several hours at seven
runs at a time, and `make crossings` about 20 minutes at four.

## Documents

The datasheet is `doc/datasheet.md`, with its plots in `doc/img/` from `make datasheet`. The design
review with its cases and the tests that cover them is `doc/design_review.rst`, and the design
failures met along the way, with the history of attempts and earlier runs, are in
`doc/failures.md`.
