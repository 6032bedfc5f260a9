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
threshold I_TH R_TH, the OTA pulls `vc` down, the drive opens MS and MS sinks the mean photocurrent
and part of its AC. The equaliser cancels the photodiode's diffusion tail (40% of the current
behind a 1 MHz pole), and its output reaches the limiting amplifier through coupling capacitors,
so the offset loop only corrects device offsets.

## Results

Every figure below is from `signoff run signoff/dauro.toml` of the design at commit be65b85, with
`tia`, `shunt`, `peakdet` and `ota5t` extracted from their layouts and the other cells as
schematics (its `spec/values.csv`). The tool prints these rows as "on the schematic", because five
cells are not drawn. The worst corner is named. Rows that miss their limit stand in
`signoff/pending` with their attempts.

| row | limit | worst | where | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| bandwidth, photocurrent to equaliser output | at least 700 MHz | 706.7 MHz | ss_hot | 828 | 707 | 761 | 945 |
| flatness, 1 to 500 MHz | at most 2.5 dB | 1.76 dB | ff_cold | 1.03 | 0.86 | 1.07 | 1.76 |
| input-referred noise, 10 kHz to 1 GHz | at most 250 nA | **258.5 nA, unmet** | ss_hot | 253.0 | 258.5 | 210.4 | 242.3 |
| compression loop settling after light-on | at most 1 us | 0.53 us | ss_hot | 0.48 | 0.53 | 0.44 | 0.47 |
| bit errors, 1.5 mA pp PRBS7, two patterns | 0 | 0 | every corner | 0 | 0 | 0 | 0 |
| pulse-width distortion | at most 15% UI | 10.9% | ss_cold | 2.7 | 7.0 | 10.9 | 2.9 |
| output swing into 50 fF, differential pp | at least 300 mV | 969 mV | ff_cold | 1065 | 1120 | 1198 | 969 |
| TIA saturation margin over the checked PRBS | at least 0 mV | 41.6 mV | ss_hot | 182.5 | 41.6 | 114.1 | 203.3 |
| TIA output THD, 400 uA pp at 50 MHz | at most -30 dBc | -35.6 dBc | ff_cold | -38.6 | -42.7 | -38.6 | -35.6 |
| THD in ten mismatch samples at tt | at most -30 dBc | -32.3 dBc | sample 7 | -39.9 to -32.3 | | | |
| supply power, the larger of dark and PRBS | at most 20 mW at tt | 18.2 mW | tt | 18.2 | | | |
| bit errors, 10 uA pp PRBS7 | 0 | 0 | every corner and 10 mismatch samples | 0 | 0 | 0 | 0 |
| TIA loop phase margin, dark to 1.5 mA | at least 45 deg | 51.6 deg | ss_cold | 56.0 | 57.8 | 51.6 | 54.4 |
| compression loop phase margin | at least 45 deg | 86.4 deg | ff_cold | 87.9 | 91.7 | 92.2 | 86.4 |
| offset loop phase margin | at least 45 deg | 80.7 deg | ss_cold | 86.2 | 89.3 | 80.7 | 84.2 |
| compression loop margin from its damping, PRBS (project) | at least 45 deg | 72.0 deg | ss_cold | 85.6 | 84.3 | 72.0 | 85.1 |
| compression loop margin from its damping, THD (project) | at least 45 deg | 85.7 deg | ss_cold | 87.5 | 87.6 | 85.7 | 87.4 |
| start-up, vc from rest 2.7 us after a 0.3 us ramp (project) | at most 60 mV | 0.37 mV | ss_hot | 0.12 | 0.37 | 0.28 | 0.03 |
| dynamic range (model) | at least 50 dB | 50.03 dB | ss_hot | 54.76 | 50.03 | 53.74 | 58.54 |
| model noise against transistors | at most 15% | 0.63% | ss_hot | 0.40 | 0.63 | 0.42 | 0.17 |

The two model rows are from the model part of `make model-records` (`signoff sim signoff/dauro.toml
model` at the four corners) at commit 1fbda91, whose circuits are those of be65b85 (section Model). The stretch targets print too: the noise misses 180 nA, and the THD misses -40 dBc at tt, ss_cold
and ff_cold. The drawn blocks' own configurations run their one row each with only that block
extracted, and each is clean in DRC and LVS:

| configuration | row | tt | ss_hot | ss_cold | ff_cold | area |
|---|---|---|---|---|---|---|
| `signoff/tia.toml` | noise, at most 250 nA | **253.0** | **259.2** | 210.6 | 241.8 | 3131 um^2 |
| `signoff/shunt.toml` | TIA phase margin, at least 45 deg | 55.1 | 56.8 | 50.4 | 53.7 | 8018 um^2 |
| `signoff/peakdet.toml` | settling, at most 1 us | 0.48 | 0.53 | 0.44 | 0.47 | 2972 um^2 |
| `signoff/ota5t.toml` | compression loop margin, at least 45 deg | 88.2 | 91.9 | 92.7 | 86.7 | 1349 um^2 |

These are from the `.ci/run` on a fresh clone of commit f204e90 (`build/signoff/CELL`). Since
then the compression loop's sweep starts at 150 uA again, as it did before R_TH went to 15 kOhm.
With the core extracted (`signoff sim signoff/dauro.toml stab`), its lowest margin at ss_cold is
then 90.8 degrees at 150 uA, and the other corners' figures are as in the tables. With the core as schematic the same run gives 748 MHz
and 266.3 nA at ss_hot, so layout costs about 40 MHz there.

Against the targets set before drawing: the TIA's margin (51.6 against 50 degrees), pwd (10.9
against 12%) and power (18.2 against 19 mW) are reached, and the bandwidth (706.7 against 760 MHz)
and the noise (258.5 against 230 nA) are not. The PRBS state adds 2.5 mW over the dark state at tt
(power bench, dark 15.8 mW). Its share by block is in the power budget below.

![TIA transfer with the loop closed](doc/img/transfer_tt.png)
![Light-on at 1.5 mA pp](doc/img/light_on_tt.png)

The plots come from `make datasheet` (`scripts/plots.py`, tt, core extracted). The first shows the
compression at steady light, with the loop opening MS once `out` falls by the threshold. The
second shows light-on to the largest signal, with `vc` settling and the limited output.

The four corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, passives wcs), ss_cold (1.08 V,
-40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). The function and THD rows also run ten fixed-seed
mismatch samples at tt, untrimmed.

### Crossings

`make crossings` runs the short benches once at the crossings of the specification's ranges,
outside CI (`benches/crossings/crossings.toml`, core extracted). The table is from that run of the
design at commit be65b85.

| case | ac bw, flat | noise | stab tia, agc, dcl | thd | dc TIA margin dark, 750 uA, 1.5 mA | held |
|---|---|---|---|---|---|---|
| ss, 1.32 V, -40 C | 874 MHz, 1.42 dB | 231.7 nA | 52.2, 85.6, 80.8 deg | -36.7 dBc | 436, 376, 357 mV | yes |
| ff, 1.08 V, 105 C | **644 MHz**, 1.56 dB | 248.0 nA | 60.8, 86.7, 103.6 deg | -36.4 dBc | 286, 161, 124 mV | no: bandwidth |
| ff MOS, rppd and MIM wcs, 1.2 V, 27 C | 794 MHz, 1.15 dB | 236.9 nA | 55.8, 87.9, 94.3 deg | -39.0 dBc | 356, 210, 182 mV | yes |
| ss MOS, rppd and MIM bcs, 1.2 V, 27 C | 873 MHz, 1.24 dB | 272.1 nA | 55.5, 88.5, 85.8 deg | -38.1 dBc | 315, 339, 295 mV | noise only, as at ss_hot |

The fast, hot, low-supply case missed the bandwidth row (688 MHz on the schematic) because the
shunt's load switch was closed in the dark there, as at ff_hot (design review, P1). With the switch
taking its threshold from MS's own drive it gives 770.2 MHz and 0.74 dB on the extracted core
(`signoff sim benches/crossings/crossings.toml ac --corner ff_hot_lv`). The `transfer` bench's largest
drop of `out` below `ref` over the steady-light sweep was 118 to 142 mV in every case.

### Power budget

The `power_budget` bench (`signoff sim signoff/dauro.toml power_budget --corner tt`, core
extracted) feeds each block from its own ammeter and takes the mean supply power in the dark and
over the checked PRBS.

| block | dark (mW) | PRBS (mW) | extra under PRBS (mW) |
|---|---|---|---|
| TIA | 7.43 | 7.43 | 0.00 |
| limiting amplifier | 3.80 | 3.96 | 0.16 |
| equaliser | 2.74 | 3.45 | 0.71 |
| shunt (drive, ML branch, load switch) | 0.46 | 2.01 | 1.55 |
| replica | 0.95 | 1.01 | 0.06 |
| compression loop | 0.16 | 0.13 | -0.02 |
| bias cell | 0.13 | 0.13 | 0.00 |
| bench IBIAS | 0.12 | 0.12 | 0.00 |
| total | 15.78 | 18.24 | 2.46 |

Under PRBS the drive's pull-up MU carries the mean that MG mirrors into MS, so the shunt takes most
of the extra power. The current that MS sinks comes from the photodiode, not from the supply. The
equaliser's AC-coupled pre-stage draws more current under the light's mean.

## Noise

The noise row does not close, and it is the only transistor row that misses. The TIA is most of
it: Rf's thermal noise counts 1/0.6 times, because only 60% of the photocurrent is fast and the
equaliser restores the rest, and the f^2 term of M1 and MP acts on the photodiode's 1 pF.

| part | ss_hot (nA) | tt (nA) |
|---|---|---|
| Rf | 181.7 | 182.0 |
| M1 | 112.2 | 105.5 |
| MP | 134.1 | 130.1 |
| M1 and MP together (f^2 term) | 174.8 | 167.5 |
| equaliser pre-stage | 50.9 | 47.4 |
| equaliser pair, Rs, Cs and loads | 52.4 | 42.7 |
| equaliser bias and tails | 29.0 | 28.0 |
| equaliser reference side | 5.1 | 5.1 |
| bias cell | 29.5 | 29.0 |
| shunt and drive (dark) | 9.6 | 9.1 |
| limiting amplifier | 9.6 | 9.5 |
| replica | 8.2 | 9.1 |
| compression loop | 1.8 | 1.9 |
| bench parts | 2.2 | 2.1 |
| total | 266.3 | 259.2 |

The budget is the `budget` bench (`signoff sim signoff/dauro.toml budget --corner ss_hot
--schematic`, schematic). It runs the noise bench's .noise with a summary count of 1, which makes
ngspice keep each device's integrated output noise, PSP and rppd devices included. Each device's
total is divided by the 100 MHz transimpedance, as the noise bench does, and the devices are added
in quadrature into the parts above; the post script fails unless the parts add up to the bench's
total within 1%. With the core extracted the channel gives less noise (258.5 nA at ss_hot) only
because its bandwidth is lower (707 MHz against 748 MHz).

The route of the revised plan was tried first. M1 at 320 um with MP at 2880 um over a 9 Ohm source
resistor met the f^2 budget (144 nA against 165 nA) and gave 245.5 nA at ss_hot, but 703 MHz on the
schematic, and Rf of 2 to 2.5 kOhm closed the TIA alone at 305 to 376 MHz. Retuning the
equaliser's HF zero moves the channel along about 1 nA for each 2.5 MHz, so 230 nA at 760 MHz is
not within reach of this core. A cascode on M1, which would take M1's gate-drain capacitance off Rf
and raise the loop gain, does not fit at 1.08 V: at 105 C M1 and the cascode each need about
0.15 V of V_DSsat, which leaves -12 to -40 mV with `out` 250 mV below `ref`. The narrow TIA was
kept, because its layout loads `out` less and the bandwidth row holds after extraction. Every
attempt and its figures stand in `signoff/pending`. Closing the row would take a TIA with M1's
gate-drain capacitance off the feedback path and a loop gain near 15 at 1.08 V, or a photodiode with
less than 1 pF.

## Model

`dauro/model.py` is the budget model of the specification, run as the command bench `model` at
every corner. It takes its parameters from two ngspice runs of its own at that corner, through the
netlists that `signoff` gives it, and writes no cache:

- the whole channel: its operating point, an AC run from the photocurrent to `in`, `out`, the
  equaliser output and the LA output, a .noise run at the equaliser output (the transistors'
  figure, as in the `noise` bench), the loop-closed DC transfer to 6 mA with the TIA probe's
  margins, and a run of 8 ns of zeros after steady light at 1 to 6 mA;
- copies of M1, MP, MS and MG held at the channel's operating point, whose drain noise gives each
  device's gamma and flicker corner, a copy of the LA's bias resistor, and a copy of the equaliser
  fed from the TIA's output impedance and loaded by the LA, whose input-referred density is the
  equaliser's noise.

From them it builds the channel as `control` transfer functions: the photodiode (60% fast, 40%
behind 1 MHz), the TIA from its input capacitance, Rf, the feedback capacitance and a fitted load
(Z_T = -(g_m - Y_F) / ((Y_L + Y_F)(Y_T + Y_F) + Y_F (g_m - Y_F))), and the equaliser and the LA as
rational fits of their AC responses (each within 1%, the TIA within 3%). The noise parts are Rf
(4kT/Rf), M1 and MP (their drain noise referred through |Y_T + Y_F|^2 / |g_m - Y_F|^2), the shunt
(MS, and MG through the 1:2 mirror), the equaliser (its density over |Z_T|^2), and LA stage 1 at the
decision point. They are integrated from 10 kHz to 1 GHz at the equaliser output over the 100 MHz
transimpedance, as the `noise` bench does, and noise_err_pct compares the sum with the transistors'
figure. The pulse response of PRBS7 at 1 Gb/s with 150 ps edges through the whole chain gives the
eye closure at the best sampling instant. The sensitivity at a BER of 1e-12 (Q = 7.03) is
2 (Q sigma + V_os) / opening, with sigma the noise at the LA output up to 20 GHz, V_os the untrimmed
offset at 3 sigma (Pelgrom, from the kit's mismatch library, of the offset loop's pair and of LA
stage 1 through the loop) and the opening per ampere of the small-signal eye. The largest input is
the first level at which M1 or MP leaves saturation, in the DC transfer or in the zero runs (levels
0.1 mA apart from 1 to 6 mA), and dr_db = 20 log10(largest / sensitivity).

The table is the model part of `make model-records` at commit 1fbda91 (`signoff sim
signoff/dauro.toml model` at the four corners, model with its parameters from runs of the extracted
core). The model's noise agrees with the transistors' within 0.7% at every corner. The dynamic
range is met at every corner, by 0.03 dB at ss_hot, where the largest input is 1.84 mA pp. Until
commit 1fbda91 the model stepped its zero runs by 0.5 mA and read 1.74 mA pp and 49.5 dB there
(`doc/failures.md`, Model); the three design attempts made while it read so are kept in that page's
Compression loop section.
At ff_cold a margin closes only at 5.5 mA, and the small-signal eye closes most (30%), at the corner
where the flatness row also shows the most peaking (1.76 dB). The offset loop holds the output at its own pair's offset, and
LA stage 1's offset reaches the output divided by the loop gain, so the untrimmed offset is 10 to
15 mV at 3 sigma against 39 to 63 mV of rms noise.

| figure | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| Rf, input-referred | 174.6 | 173.6 | 143.2 | 170.4 | nA |
| M1 | 105 | 110.9 | 85.65 | 96.09 | nA |
| MP | 134.2 | 137.1 | 114.8 | 129.7 | nA |
| shunt (MS, MG) | 9.231 | 13.1 | 0.2636 | 6.1 | nA |
| equaliser | 70.03 | 79.19 | 60.18 | 61.78 | nA |
| model total | 254 | 260.2 | 211.3 | 242.8 | nA |
| transistors (own .noise run) | 253 | 258.5 | 210.4 | 242.3 | nA |
| noise_err_pct, at most 15 | 0.4039 | 0.6281 | 0.4174 | 0.1713 | % |
| TIA, EQ, LA fit errors | 1.125, 0.3581, 0.1485 | 1.162, 0.3391, 0.1114 | 1.032, 0.342, 0.1275 | 1.165, 0.364, 0.183 | % |
| input capacitance C_T | 1.178 | 1.173 | 1.175 | 1.185 | pF |
| Rf | 1.354 | 1.499 | 1.474 | 1.219 | kOhm |
| feedback capacitance C_F | 76.37 | 74.54 | 75.87 | 78.36 | fF |
| gamma of M1, MP | 0.8298, 1.482 | 0.8663, 1.492 | 0.8001, 1.48 | 0.7983, 1.494 |  |
| flicker corner of M1, MP | 22.13, 1.908 | 21.58, 1.746 | 21.85, 1.937 | 22.14, 2.049 | MHz |
| noise at the decision point, rms | 51.39 | 38.95 | 62.82 | 53.3 | mV |
| untrimmed offset, 3 sigma, at the LA output | 12.1 | 15.29 | 10.93 | 9.643 | mV |
| the same, as the input whose eye separation equals it | 94.43 | 134.1 | 53.19 | 57.59 | nA pp |
| eye closure, PRBS7 | 9.787 | 12.4 | 6.037 | 30.03 | % |
| sensitivity at 1e-12 | 6.462 | 5.79 | 4.689 | 6.565 | uA pp |
| largest input | 3.535 | 1.837 | 2.281 | 5.547 | mA pp |
| dr_db, at least 50 | 54.76 | 50.03 | 53.74 | 58.54 | dB |

The model's measurement code is tested on known answers in `tests/test_model.py` (the integrated
noise of a two-pole transfer, Q at 1e-12, the eye of a known pulse, worst cases in both orders,
missing and garbled inputs). Records too long for CI are made by `make model-records`: BER against
input at every corner (`build/model/ber_CORNER.csv`) and the eye on transistors at several levels
at tt and ss_hot (the `eye` bench).

BER against input (`build/model/ber_CORNER.csv`, the model part of `make model-records` at commit 1fbda91, model):
the curve passes 1e-12 at 6.46, 5.79, 4.69 and 6.57 uA pp at tt, ss_hot, ss_cold and ff_cold, and at
every corner 10% less input gives about 1e-10 and 10% more about 1e-14, as a Gaussian tail with the
offset at 3 sigma gives. The tt curve is the datasheet's plot.

Eyes on transistors (`eye` bench, `make model-records` at commit a6849c0, extracted core): light-on
to PRBS7 at each level, the data checked over the same two pattern periods as the `prbs` bench.
The TIA margin is the lowest V_DS - V_DSsat of M1 and MP over the check.

| corner | input (mA pp) | errors | pwd (% UI) | inner eye height (mV) | TIA margin (mV) |
|---|---|---|---|---|---|
| tt | 0.01 | 0 | 4.3 | 375 | 360.3 |
| tt | 1.0 | 0 | 9.5 | 456 | 202.5 |
| tt | 1.5 | 0 | 2.7 | 454 | 182.5 |
| tt | 2.0 | 0 | 3.6 | 452 | 144.7 |
| tt | 3.0 | 0 | 17.7 | 448 | 2.2 |
| ss_hot | 0.01 | 0 | 7.4 | 347 | 194.9 |
| ss_hot | 1.0 | 0 | 11.5 | 492 | 113.9 |
| ss_hot | 1.5 | 0 | 7.0 | 490 | 41.6 |
| ss_hot | 2.0 | 0 | 7.5 | 487 | **-17.9** |
| ss_hot | 3.0 | 0 | 33.1 | 483 | **-313.3** |

No level gives a bit error in the checked 254 bits, up to 3 mA pp at both corners. The TIA leaves
saturation between 1.5 and 2 mA pp at ss_hot (-17.9 mV at 2 mA), as the model's largest input of
1.84 mA pp there says, and at 3 mA pp it is 313 mV into triode with 33% pwd, beyond the pwd row's
15%. At tt it is 2.2 mV from leaving saturation at 3 mA pp, against the model's 3.54 mA pp. The 1.5 mA pp
records repeat the `prbs` bench's figures, since the pattern is the same. pwd is largest at 1 mA pp,
where the compression loop has just taken hold, and at 3 mA pp at tt, where M1 is at its edge.

## Planted faults

`signoff run` plants three faults, each a patch in `tests/faults/` whose first lines say that it is
a deliberate test bug, and each must fail the row it names. The channel has no logic, so there is
no logic fault.

| fault | kind | slip | row it is aimed at | with the fault, extracted core |
|---|---|---|---|---|
| `eq_cd_tenth` | circuit | the equaliser's CD with a tenth of its area (0.24 pF), so its HF zero moves up tenfold | bandwidth | 545 MHz at ss_hot, below 700 MHz at three corners: caught |
| `la_coupling_tenth` | circuit, model | the LA's coupling capacitors sized for 15 fF/um^2 MIM, 0.4 pF each, so the input corner is 10 MHz | dynamic range (model) | eye closure at tt 26% against 10%, dr 47.5 dB at ss_hot against 50.0: caught |
| `ca_shield` | layout | a Metal4 shield at vss under the shunt's CA, which puts 265 fF in place of 39 fF on CA's lower node | bandwidth after extraction | 689 MHz at ss_hot against 707: caught |

The figures are from `signoff sim` of the named row's bench on a patched copy at the four corners.
The model's fault moves its figure at every corner: dr 52.3, 47.5, 51.2 and 55.1 dB at tt, ss_hot,
ss_cold and ff_cold, from the patched copy's model run inside `signoff run signoff/dauro.toml --only
faults` at commit 1fbda91 (that run as a whole timed out, see Run time), against 54.8, 50.0, 53.7
and 58.5 clean (run of the Model section), model on the extracted core. The faults check of the
`.ci/run` of commit ca6d4cd caught all three faults. Until the model stepped its zero runs by
0.1 mA the dynamic range row missed at ss_hot without the fault too, and the fault could not be
caught. The model's other row, the agreement of its noise with the transistors', is hard
to move by a slip, because the model takes its parameters from the same circuit: the bias cell's
vbn or vbp filter resistor at 1/100 moved the transistors' figure and the model's alike (within
1%), and vbp's filter capacitor at a tenth traded bandwidth for noise (650 MHz at ss_hot). Two
slips were tried for the dynamic range while the shunt's MS was 36 um wide and the row was met
there: the offset loop's pair at L = 0.2 um raised the 3-sigma offset from 15.3 to 21.7 mV but left
dr at 50.6 dB at ss_hot, because the noise term Q sigma (274 mV at the LA output) outweighs it, and
R_TH at 15 kOhm left 50.05 dB; neither was kept.

## Blocks

| cell | view | ports | contents |
|---|---|---|---|
| `bias` | xschem | ibias vbn vbp vdd vss | mirrors from the 100 uA bench current, RC-filtered outputs |
| `tia` | xschem, drawn | in out vbp vdd vss | M1 (160/0.13 um), MP load (1600/0.5 um), Rf (1.35 kOhm) |
| `shunt` | xschem, drawn | in out vc g vbn vdd vss | MS and its degenerated drive, the ML branch that lowers the TIA's gain as `vc` falls, and an RC load on `out` switched in under compression |
| `tia_rep` | xschem | ref vc vbp vdd vss | 1/8 dark replica of the TIA with a 1/8 ML branch |
| `peakdet` | xschem, drawn | sig pk vbn vbp vdd vss | level shift, minimum detector, hold capacitor, droop source |
| `ota5t` | xschem, drawn | inp inn out vbn vdd vss | five-transistor OTA |
| `eq` | xschem | in outp outn vbn vdd vss | AC-coupled cascoded pre-stage with a biased 1/8 reference side, degenerated pair with Rs (446 Ohm) and Cs (356 pF), constant-gm tails |
| `la_stage` | xschem | inp inn outp outn vbn vbp vdd vss | one gain stage with diode-connected PMOS loads and a clamp on their gate shift |
| `la_dcoc` | xschem | sp sn op on vbn vdd vss | offset-loop low-pass and injector |
| `agc` | SPICE | out ref vc ith vbn vbp vdd vss | two `peakdet`, `ota5t`, R_TH (10 kOhm), C_LOOP, drive replica and rest clamp |
| `la` | SPICE | inp inn outp outn vbn vbp vdd vss | coupling capacitors, four `la_stage`, `la_dcoc` |
| `dauro_rx` | SPICE | in outp outn ibias ith vdd vss | the whole channel |

The channel holds 0.386 mm^2 of cap_cmim, most of it the equaliser's Cs (0.24 mm^2), the offset
loop's low-pass (0.06 mm^2) and C_LOOP (0.035 mm^2), summed from the netlists' w and l.

Leaf cells are xschem schematics in `xschem/`, and `make netlist` writes their netlists to
`build/netlist/`. Junction areas are left to the kit's model, which computes them from w and ng
with the PCell formulas. Cells that are not drawn carry wire loads estimated with the kit's
`cparasitic`. The levels above are hand-written SPICE in `spice/`. The photodiode (1 pF, 40% of its
current behind a 1 MHz pole), IBIAS (100 uA), I_TH (10 uA) and VPD are bench parts, in
`benches/lib/`.

### Compression

The drive turns the fast photocurrent into a current in MS. MD, degenerated by RD (330 Ohm) with
CD across it, converts `out` into a current that MU's pull-up current minus MD's current leaves for
the diode MG, and MS mirrors MG at 1:2, so MS sinks 2 (I_MU - I_MD - V_g/RG). The loop sets the
mean through `vc` and MU, and the degeneration sets the AC share, about 1.7 mS at tt. CD gives a
phase lead above 700 MHz that acts only while MS conducts. RG (1.5 kOhm) lowers the drive's gain
while MG carries little current, which keeps the TIA stable near the onset of compression.

The shunt raises the TIA's loop gain by 1 + G_s Rf under compression, about 2.4. To hold the
margin, a series RC load (CA 5.4 pF, RA 100 Ohm and the switch MA) is switched onto `out` once MS
conducts. MK, a copy of MG on `g`, carries half of MS's current against a reference of 3 to 6 uA
that MB takes from `vbn` and MR and MQ mirror onto `sense`. Once MK outruns it, `sense` falls and
ME lifts `enable`. The threshold is thus a current in MS, and in the dark, where the rest clamp
holds `g` well below MG's threshold, MK carries at most a fifth of the reference (at ff_hot). CS
(1 pF to vdd) makes `sense` slew in about 0.2 us, so the switch follows the mean of MS's current
and not the data. Above about 150 MHz the load loads `out` with about 200 Ohm,
which lowers the gain and moves the output pole up, and it carries no DC current, so M1's current,
the dark level and the window of `out` stay put. MA's source sits at vss so that the whole supply
drives its gate. In the dark MA is off and `out` sees only CA in series with the small capacitance
of its lower node.

### Limiting amplifier

Each stage's diode loads MDP and MDN take their gates from their drains through RGP and RGN
(13 kOhm), pulled down by a sink, so the gate sits below the drain and the output level rises by
that shift. This leaves the next stage's tail room at ss and 1.08 V. A fixed shift is too large at
fast and hot, where the loads' threshold falls: at ff_hot with wcs rppd the 0.38 V shift left the
loads 0.13 V of V_SD, in triode, and each stage gained 2.6 dB. The shift is therefore clamped on
the loads' own threshold. MCP, a wide PMOS of the loads' length in weak inversion, sees the shift
between the output mean `ocm` (ROP, RON, 50 kOhm each) and the gate mean `cm`. When the shift
nears its threshold, its current, mirrored 12 times by MSD and MSM, steals from the shift
reference, and the sink current falls. At ss the clamp is idle and the sink's full 31 uA gives up
to 0.37 V. The clamp acts on common-mode nodes only, so the differential path is the linear RGP
and RCP network as before. CSD (0.3 pF) makes `sd` the loop's dominant pole.

### Layout

`layout/core.tcl` draws `tia`, `shunt`, `peakdet` and `ota5t` in Magic from the kit's device
generators, with hand-placed devices and hand-drawn wiring, and `make layout` writes their GDS to
`build/layout/` (never committed). Magic writes no EXTBlock over rppd, so `layout/extblock.py` adds
it. M1 and MP are drawn as eight slices of the replica's size, M1's row under MP's with `out` in
Metal1 between them and the supplies outside, which keeps `out` at 108 fF of wiring. The OTA's pair
and mirror are common-centroid with dummies (A B B A A B B A), each detector's divider is split
symmetrically, and in the shunt MG sits between the two halves of MS.

![Core layout](doc/img/core_layout.png)

The picture comes from `make layout-png` (`scripts/layout_png.py`). Each drawn cell has a
configuration of kind analog (`signoff/tia.toml`, `shunt.toml`, `peakdet.toml`, `ota5t.toml`) with
DRC in the kit's KLayout deck, LVS by netgen, and its one row run on the channel with that cell
extracted. The channel configuration lists the four layouts too, so every row of
`signoff/dauro.toml` runs with the whole core extracted. Extraction renumbers the devices, so the
benches read the TIA's saturation margin from a schematic copy of the TIA held at its port
voltages (`benches/lib/tia_probe.spice`), and the loop-gain bench opens the TIA at every M1 finger.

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
make model-records  # the model's BER against input at every corner, and eyes at several levels
```

CI (`.ci/run`) installs what it uses, builds everything from source, runs `signoff run` on each
configuration in `signoff/`, with the planted faults, prints `signoff/pending` and runs `make test`. While designing,
`signoff sim signoff/dauro.toml BENCH --corner tt` runs one bench at one corner, and
`--schematic` runs it without the layouts.

## Benches

| bench | prints | what it does |
|---|---|---|
| `ac` | bw_mhz, flat_db | .ac from the photocurrent to the equaliser output, dark, every loop closed, and writes the response for the datasheet |
| `noise` | in_rms_na | .noise at the equaliser output, 10 kHz to 1 GHz, over the 100 MHz transimpedance, and writes the spectrum for the datasheet |
| `prbs` | settle_us, errors, pwd_pct, swing_mv, tia_margin_mv, agc_step_pm_deg | light-on at 30 ns to a 1.5 mA pp PRBS7 at 1 Gb/s, 150 ps edges; data checked up to 1.3 us, then a 2 uA step of I_TH and 381 ns more |
| `power` | total_mw | the `prbs` deck, the larger of the dark and the PRBS supply power |
| `thd` | thd_dbc, tia_margin_mv, agc_step_pm_deg | 50 MHz, 400 uA pp sine on 200 uA, TIA output over the 10 periods before 1.2 us, then the I_TH step |
| `func` | errors | 10 uA pp PRBS7 at 1 Gb/s, every corner and 10 mismatch samples |
| `stab` | tia_pm_deg, agc_pm_deg, dcl_pm_deg | Tian's loop gain, each loop cut in a copy of the netlist, lowest over a sweep of steady photocurrents |
| `dc` | margin_*_mv, tia_margin_*_mv | worst V_DS - V_DSsat of a conducting MOS, and of M1 and MP, dark, at 750 uA and at 1.5 mA |
| `startup` | vc_error_mv, out_error_mv | supply and references ramped from 0 in 0.3 us, dark, distance from rest after 3 us |
| `transfer` | out_drop_mv | DC sweep of the photocurrent with the loop closed, for the plots (`make datasheet`) |
| `model` | dr_db, noise_err_pct and the figures behind them | the budget model (`dauro/model.py`), with its own ngspice runs at the corner |
| `eye` | errors, pwd_pct, eye_inner_mv, tia_margin_mv | light-on to a PRBS7 of height `eye_level` (`--at eye_level=...`), for `make model-records` |
| `budget` | the noise by part | the noise bench with each device's total kept, grouped by part |
| `power_budget` | the power by block | the `prbs` record on a bench copy of the channel with an ammeter on each block's supply |

Errors compare the sent bits with the differential output sampled mid-UI over the last two
pattern periods before the I_TH step, with the sampling phase taken from the zero crossings and
the latency from the best match. The polarity is fixed (light is a positive output), never
searched. pwd_pct is the largest |run width - n UI| at the zero crossings, and settle_us ends when
`vc` stays within 2% of its final step (the mean over the last pattern period before the step).
tia_margin_mv is the lowest V_DS - V_DSsat of M1 and MP over the data check or the THD window.
agc_step_pm_deg fits a second-order step response to `vc` after the I_TH step, both averaged over
one pattern (or sine) period so that the ripple cancels, and gives the phase margin of the
two-pole loop with that damping. The measurement code is in `dauro/`, with its tests in `tests/`.
Block benches used while designing are in `benches/blocks/`.

## Run time

`.ci/run` on a fresh clone of commit f204e90 with an empty home took 23 min 54 s on this machine's
8 cores. Since then the `model` bench and the planted faults run too. A `.ci/run` of commit 1157eff with
`make model-records` running beside it voided every `prbs` run at the 30-minute time-out, and in a
`.ci/run` of commit 4d3dcb6 on an otherwise idle machine the `prbs` runs at tt and ss_cold took 22
and 28 minutes, so the long transients now have 60 minutes each (`minutes` in the configurations).
That run passed (exit 0) in 57 min 24 s: the channel's spec check took 3255 s and its faults check
144 s, with the noise and dynamic range rows and the `la_coupling_tenth` fault open as listed in
`signoff/pending`, and `make test` passed 98 tests. Since commit 1fbda91 the model steps its zero
runs by 0.1 mA, and its bench at four corners took 3 min 34 s with -j 4. Run `make model-records` alone. `signoff run signoff/dauro.toml --only faults` on its own
reruns the whole clean spec inside the faults check, and at commit 1fbda91 that did not finish within
the check's 60 minutes, so the faults are checked by the whole run. The channel's `signoff run` takes six cores, and the four drawn blocks' configurations run
beside it on the other two. The long runs are 33 transients of the extracted channel: `prbs` at four
corners and `power` at tt (1.68 us each), `thd` at four corners and in ten mismatch samples
(1.58 us each), and `func` at four corners and in ten samples (0.45 us each). `peakdet`'s
configuration adds four `prbs` runs with only the detectors extracted. The extracted core makes
each run two to three times slower than the schematic, because M1, MP and the shunt's devices come
out finger by finger. One extracted `prbs` run at tt took more than 7 minutes of CPU among the others,
and the 25 ps step saves about 30% against 10 ps. The spec check of the channel's run took 1417 s.
`make crossings` took 13.6 minutes on two cores.

## Documents

The datasheet is `doc/datasheet.md`, with its plots in `doc/img/` from `make datasheet`. The design
review with its cases and the tests that cover them is `doc/design_review.rst`, and the design
failures met along the way are in `doc/failures.md`.

The Python packages (numpy, scipy, control, matplotlib, pytest) are installed from PyPI as named
in `requirements.txt`.
