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
coupling capacitors, so the offset loop only corrects device offsets.

## Results

Every figure below is from `signoff run signoff/dauro.toml` inside `.ci/run` on a fresh clone of
commit 234ff72, with `tia`, `shunt`, `peakdet` and `ota5t` extracted and the other cells as
schematics, which the tool prints as "on the schematic". Two rows are the model's and the rest
transistors. The noise row misses and stands in `signoff/pending` with its attempts.

| row | limit | worst | where | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| bandwidth, photocurrent to equaliser output | at least 700 MHz | 703 MHz | ss_hot | 817 | 703 | 760 | 922 | 713 |
| flatness, 1 to 500 MHz | at most 2.5 dB | 1.80 dB | ff_cold | 1.06 | 0.88 | 1.08 | 1.80 | 0.87 |
| input-referred noise, 10 kHz to 1 GHz | at most 250 nA | **256.6 nA, unmet** | ff_hot | 251.8 | 256.6 | 208.9 | 242.6 | 256.6 |
| compression loop settling after light-on | at most 1 us | 0.75 us | ff_hot | 0.49 | 0.54 | 0.57 | 0.44 | 0.75 |
| bit errors, 1.5 mA pp PRBS7, two patterns | 0 | 0 | every corner | 0 | 0 | 0 | 0 | 0 |
| pulse-width distortion | at most 15% UI | 11.0 % | ss_cold | 2.5 | 6.3 | 11.0 | 2.8 | 4.0 |
| output swing into 50 fF, differential pp | at least 300 mV | 1103 mV | ss_cold | 1175 | 1215 | 1103 | 1124 | 1174 |
| TIA saturation margin over the checked PRBS | at least 0 mV | 44.6 mV | ss_hot | 173.5 | 44.6 | 115.4 | 190.3 | 55.1 |
| TIA output THD, 400 uA pp at 50 MHz | at most -30 dBc | -36.2 dBc | ff_cold | -39.2 | -43.2 | -38.7 | -36.2 | -38.0 |
| supply power, the larger of dark and PRBS | at most 20 mW at tt | 17.70 mW | tt | 17.70 |  |  |  |  |
| bit errors, 10 uA pp PRBS7 | 0 | 0 | every corner | 0 | 0 | 0 | 0 | 0 |
| TIA loop phase margin, dark to 1.5 mA | at least 45 deg | 50.5 deg | ss_cold | 55.5 | 57.2 | 50.5 | 54.0 | 59.9 |
| compression loop phase margin | at least 45 deg | 85.3 deg | ff_cold | 87.5 | 91.5 | 90.8 | 85.3 | 86.2 |
| offset loop phase margin | at least 45 deg | 75.6 deg | ss_cold | 81.5 | 85.3 | 75.6 | 77.8 | 85.9 |
| dynamic range (model) | at least 50 dB | 50.15 dB | ss_hot | 54.77 | 50.15 | 53.75 | 57.31 | 51.22 |
| model noise against transistors | at most 15% | 4.99 % | ff_hot | 0.98 | 1.10 | 0.95 | 0.83 | 4.99 |
| MS in the dark, share of M1's current (project) | at most 1% | 0.0209 % | ff_hot | 0.0003 | 0.0007 | 0.0000 | 0.0001 | 0.0209 |
| ML in the dark, share of M1's current (project) | at most 1% | 0.530 % | ff_hot | 0.027 | 0.022 | 0.000 | 0.047 | 0.530 |
| load switch MA, V_GS - V_T in the dark (project) | at most -200 mV | -352 mV | ff_hot | -441 | -456 | -509 | -411 | -352 |
| output swing at 10 uA pp (project) | at least 300 mV | 1123 mV | ff_hot | 1195 | 1200 | 1149 | 1154 | 1123 |
| compression loop margin from its damping, PRBS (project) | at least 45 deg | 80.4 deg | ff_hot | 85.6 | 84.3 | 82.0 | 84.7 | 80.4 |
| compression loop margin from its damping, THD (project) | at least 45 deg | 84.8 deg | ff_hot | 87.4 | 87.4 | 89.9 | 87.0 | 84.8 |
| start-up, vc from rest after a 0.3 us ramp (project) | at most 60 mV | 0.18 mV | ss_hot | 0.05 | 0.18 | 0.15 | 0.01 | 0.18 |
| start-up, out - ref from rest (project) | at most 30 mV | 0.004 mV | ff_hot | 0.002 | 0.000 | 0.001 | 0.000 | 0.004 |
| THD in ten mismatch samples at tt | at most -30 dBc | -35.7 | tt sample 6 | -41.6 to -35.7 | | | | |
| bit errors at 10 uA pp, ten mismatch samples | 0 | 0 | every sample | 0 in every sample | | | | |
| output swing at 10 uA pp, ten mismatch samples (project) | at least 300 mV | 1176 | tt sample 1 | 1176 to 1227 | | | | |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, passives wcs), ss_cold (1.08 V, -40 C,
wcs), ff_cold (1.32 V, -40 C, bcs) and ff_hot (1.08 V, 105 C, wcs). The stretch targets print too:
the noise misses 180 nA at every corner, and the THD misses -40 dBc at 4 of the five
corners. Against the targets of the plan, the TIA's saturation margin (44.6 mV at ss_hot against
40 mV), the flatness (1.80 dB against 2.0 dB), the LA's swing at 10 uA pp and the power
(17.70 mW against 19.5 mW) are reached. The dynamic range (50.15 dB at ss_hot against
51 dB) and the noise are not.

The drawn blocks' own configurations run their one row each with only that block extracted, in
the same `.ci/run`, and each is clean in DRC (the kit's KLayout deck) and LVS (netgen):

| configuration | row | tt | ss_hot | ss_cold | ff_cold | ff_hot | area | verdict |
|---|---|---|---|---|---|---|---|---|
| `signoff/tia.toml` | noise, at most 250 nA | **251.9** | **257.4** | 209.2 | 242.2 | **257.1** | 3131 um^2 | OPEN |
| `signoff/shunt.toml` | TIA phase margin, at least 45 deg | 54.7 | 56.2 | 49.3 | 53.4 | 59.3 | 8954 um^2 | PASS |
| `signoff/peakdet.toml` | settling, at most 1 us | 0.48 | 0.54 | 0.44 | 0.44 | 0.72 | 2972 um^2 | PASS |
| `signoff/ota5t.toml` | compression loop margin, at least 45 deg | 87.8 | 91.7 | 91.1 | 85.7 | 86.4 | 1349 um^2 | PASS |

## Crossings

`make crossings` runs the short benches (`ac`, `noise`, `dc`, `stab`, `func`, `model`) once, outside
CI, at the crossings of the specification's ranges (`benches/crossings/crossings.toml`, core
extracted, design at commit c5871d8). Passives are typical unless named.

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
These cases, and the noise above 250 nA, stand in `signoff/pending`.

## Noise

The noise row does not close. The TIA makes most of it: Rf's thermal noise counts 1/0.6 times,
because only 60% of the photocurrent is fast and the equaliser restores the rest, and the f^2 noise
of M1 and MP acts on the photodiode's 1 pF. The `budget` bench (`signoff sim
benches/crossings/crossings.toml budget --schematic`, commit c5871d8, schematic) keeps each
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
extracted core) gives each block's mean supply power in the dark and over the checked PRBS.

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
| `eq_qbias` | xschem | vfix vbn vbp vdd vss | fixed-mode `vq`: a copy of the pair's source level and a diode of MQ's finger at 22 uA above it |
| `la_stage` | xschem | inp inn outp outn vbn vbp vdd vss | one gain stage with diode-connected PMOS loads and a clamp on their gate shift |
| `la_dcoc` | xschem | sp sn op on vbn vdd vss | offset-loop low-pass and injector |
| `eq_adapt` | xschem | inp inn adapt vq vbn vbp vdd vss | input followers, high-band and whole-band detectors, presence comparator, limited transconductor, 8 pF hold on `vq`, fixed-mode switch and a stand-in for its bias |
| `agc` | SPICE | out ref vc ith vbn vbp vdd vss | two `peakdet`, `ota5t`, R_TH (10 kOhm), C_LOOP, drive replica and rest clamp |
| `la` | SPICE | inp inn outp outn vbn vbp vdd vss | coupling capacitors, four `la_stage`, `la_dcoc` |
| `dauro_rx` | SPICE | in outp outn ibias ith vdd vss | the whole channel, with 40 fF on each equaliser output for the adaptive detectors |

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

### Adaptive equaliser detectors

`eq_adapt` is built and benched open loop on today's equaliser, which has no `vq` input yet, so
its loop has not been closed. Two NMOS source followers (80 uA each) take `eqp` and `eqn`, which
keeps the load on each output at 14.5 fF at 100 MHz (`benches/blocks/eq_adapt_ac.sp`). Each
follower drives a high band, five unit MIM capacitors into a detector gate with about 1.1 kOhm to
the detector bias, and a whole band, two units into a matched gate and three to vdd. The whole
band is therefore scaled by k = 2/5, so at balance both detectors see about the same amplitude and
run on the same law. Every detector gate also carries 200 kOhm to the bias, which sets the whole
band's corner near 3 MHz and matches the gate loads.

The detectors are PMOS pairs (28/0.5 um, 5 uA each, gm/Id 24 at tt) whose drains add both sides,
so the rise of their common drain is close to square law at small amplitude. They balance when
the high band carries k^2 = 0.16 of the whole band's power. `scripts/adapt_ratio.py` reads the
channel's response and the cell's own two paths from the AC bench and gives that ratio for random
NRZ; the first-order high-pass at 500 MHz gives 0.239 there. Through the 400 MHz and 700 MHz
fibres the ratio falls by 1.7 and 0.6 dB. On the transistors of the whole channel at tt
(`benches/blocks/eq_adapt_channel.sp`) the detectors read about 0.3 dB more high band than the
power ratio says, so the high-pass resistor was set 0.3 dB below the power balance.

The detectors' difference goes through two resistor-loaded gain stages into a symmetric OTA whose
output current is limited by its tail, mirrored by width from `vbn`, into 8 pF. A replica detector
without signal, with a load 5% higher, and a comparator decide whether the whole band carries
signal, and without signal or with `adapt` low the OTA's tail is off. With `adapt` low `vq` is also
switched to `vfix`, which a divider of the rails stands in for. The `eq_adapt_tran.sp` bench drives
the equaliser through 200 Ohm with PRBS7 behind one pole at 1.3 GHz for the TIA and an RC for the
fibre, and reads the detectors with `vq` held or left on its capacitor.

At tt on the schematic (commit 7327086), the detector difference `vh - vw` and the output current
into `vq` held at 0.7 V, averaged over two pattern periods, are as below. The whole band's rise
sets the scale, and a positive difference asks for less boost.

| equaliser input, pp | equaliser output, pp | whole-band rise | difference, no fibre / 700 MHz / 400 MHz | output current, no fibre / 700 MHz / 400 MHz |
|---|---|---|---|---|
| 8 mV | 41 mV | 0.27 mV | +0.04 / -0.01 / -0.04 mV | off |
| 41 mV | 207 mV | 6.8 mV | +0.56 / -0.52 / -1.38 mV | off |
| 123 mV | 499 mV | 34.4 mV | +1.43 / -1.57 / -6.32 mV | -947 / +248 / +422 nA |
| 400 mV | 640 mV | 45.8 mV | +1.17 / +0.72 / -1.07 mV | -1371 / -1269 / -467 nA |

On the whole channel the difference is -0.05 mV at 50 uA pp and +0.40 mV at 150 uA pp, against
whole-band rises of 4.3 and 10.0 mV. `vq` slews at 0.179 V/us at the top level and 0.146 V/us at
123 mV, where the presence gate is on for 91% of the time. Without signal the leakage into `vq`
is 0.45 nA at tt and 25.5 nA at ff_hot, 0.007 and 0.41 mV per pattern period on 8 pF. The cell
takes 213 uA at tt (256.6 uW in the transient) and 243 uA at ff_cold.

Three things keep the loop from working as planned. The detectors' offsets, from the kit's
Pelgrom figures, are 8.8 mV at `vh - vw` (1 sigma), about twice the whole-band rise at 50 uA pp
and 1.9 dB of boost error at 123 mV, so the presence threshold sits at 3.2 sigma and the loop holds
below about 0.5 V pp at the equaliser output. At 400 mV the equaliser limits, the fibre moves the
difference by only 2.2 mV, and the 15 mV pp pattern ripple rectified by the saturating gain gives
the wrong sign with the 400 MHz fibre. The high-pass corner is an absolute RC, so the power
balance moves from -1.4 dB to +0.6 dB across the corners.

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

## Planted faults

`signoff run` plants three faults, each a patch in `tests/faults/` whose first lines say that it is
a deliberate test bug: `eq_ce_tenth` gives the equaliser's fixed HF capacitors CE a tenth of their
area, so the fixed part of its HF zero moves up tenfold; `la_coupling_tenth` sizes the LA's coupling capacitors for 15 fF/um^2 MIM, so the
input corner moves to 10 MHz; and `ca_shield` draws a Metal4 shield at vss under the shunt's CA,
265 fF in place of 39 fF on its lower node. The channel has no logic, so there is no logic fault.
In the `.ci/run` of commit 234ff72 the faults check caught all three (277 s): `eq_cd_tenth`
by the bandwidth (535.6 MHz at ff_hot), `la_coupling_tenth` by the dynamic range
(47.6 dB at ss_hot) and `ca_shield` by the bandwidth after extraction
(685.2 MHz at ss_hot). 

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
configuration in `signoff/`, prints `signoff/pending` and runs `make test`. While designing,
`signoff sim signoff/dauro.toml BENCH --corner tt` runs one bench at one corner. The Python
packages (numpy, scipy, control, matplotlib, pytest) come from PyPI (`requirements.txt`).

## Benches

| bench | prints | what it does | runs in CI | run time in CI, sum (longest) |
|---|---|---|---|---|
| `ac` | bw_mhz, flat_db | .ac from the photocurrent to the equaliser output, dark, every loop closed, and writes the response for the datasheet | 5 | 0.3 min (0.1) |
| `noise` | in_rms_na | .noise at the equaliser output, 10 kHz to 1 GHz, over the 100 MHz transimpedance, and writes the spectrum for the datasheet | 5 | 0.3 min (0.1) |
| `prbs` | settle_us, errors, pwd_pct, swing_mv, tia_margin_mv, agc_step_pm_deg | light-on at 30 ns to a 1.5 mA pp PRBS7 at 1 Gb/s, 150 ps edges; data checked up to 1.3 us, then a 2 uA step of I_TH and 381 ns more; 50 ps step cap | 5 | 68.3 min (14.9) |
| `power` | settle_us, total_mw | the same light stopped at 1.05 us (`benches/light_on.sp`): the larger of the dark power and the power over the last pattern, which must be settled | 1 | 7.6 min (7.6) |
| `thd` | thd_dbc, tia_margin_mv, agc_step_pm_deg | 50 MHz, 400 uA pp sine on 200 uA, TIA output over the 10 periods before 0.7 us, where `vc` must no longer move, then the I_TH step; 100 ps step cap | 15 | 33.5 min (2.8) |
| `func` | errors, swing_mv | 10 uA pp PRBS7 at 1 Gb/s, every corner and 10 mismatch samples; 100 ps step cap | 15 | 24.3 min (2.1) |
| `stab` | tia_pm_deg, agc_pm_deg, dcl_pm_deg | Tian's loop gain, each loop cut in a copy of the netlist, lowest over a sweep of steady photocurrents | 5 | 3.5 min (0.8) |
| `model` | dr_db, noise_err_pct and the figures behind them | the budget model (`dauro/model.py`), with its own ngspice runs at the corner | 5 | 9.1 min (2.0) |
| `dc` | ms_dark_pct, ml_dark_pct, ma_overdrive_mv, margin_*_mv, tia_margin_*_mv | operating points dark, at 750 uA and at 1.5 mA; the shunt's dark state from its probe | 5 | 0.6 min (0.1) |
| `startup` | vc_error_mv, out_error_mv | supply and references ramped from 0 in 0.3 us, dark, distance from rest after 3 us | 5 | 1.0 min (0.2) |

Outside CI, `transfer`, `eye`, `budget`, `power_budget` serve the plots, the records and the budgets.

Errors compare the sent bits with the output sampled mid-UI over the last two pattern periods
before the I_TH step, with a fixed polarity. settle_us ends when `vc` stays within 2% of its final
step, and agc_step_pm_deg is the phase margin of the two-pole loop whose damping fits `vc` after the
I_TH step. The measurement code is in `dauro/`, with its tests in `tests/`.

## Run time

`.ci/run` on a fresh clone of commit 234ff72 with an empty home took 26 min 42 s on this machine's 8
cores. The channel's spec check took 1300 s and its faults check 277 s. The drawn blocks'
configurations ran beside it, two runs at a time: `peakdet` 685 s, `ota5t` 150 s, `shunt`
100 s and `tia` 40 s, with DRC, LVS and extraction. The bench table gives each bench's
runs and their summed time in that run, with nine simulations sharing the eight cores. The `prbs` runs
are the longest and start first. `make crossings` takes about 20 minutes with four runs at a time,
and the model records of `make model-records` should run alone.

## Documents

The datasheet is `doc/datasheet.md`, with its plots in `doc/img/` from `make datasheet`. The design
review with its cases and the tests that cover them is `doc/design_review.rst`, and the design
failures met along the way, with the history of attempts and earlier runs, are in
`doc/failures.md`.
