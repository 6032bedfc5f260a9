# Dauro receiver front end

Dauro is the optical receiver front end of a 1 Gb/s plastic-fibre port on IHP SG13G2. It takes the
current of an integrated silicon photodiode and drives a limited differential NRZ signal into the
clock recovery. The channel is built from 1.2 V sg13_lv MOS only, with the kit's rppd resistors and
cap_cmim capacitors. Its distinguishing part is input photocurrent compression: an NMOS shunt at
the TIA input, under a control loop, takes the photocurrent above a threshold, so the TIA stays
linear from the noise floor up to 1.5 mA peak-to-peak.

## Operation

The photodiode's anode drives `in`, so the photocurrent flows into the chip and `out` falls with
light. The TIA is a common-source stage (M1, 160/0.13 um) with a PMOS current-source load (MP,
1600/0.5 um) and a 1.35 kOhm rppd feedback resistor Rf. In the dark no current flows in Rf, and
`out` sits at the dark level `ref` that a 1/8 replica of the TIA (`tia_rep`) holds.

The compression loop watches how far `out` falls below `ref`. Two matched minimum detectors
(`peakdet`) follow the lowest excursion of `out` and of a threshold node held I_TH R_TH below
`ref`, which is 100 mV with I_TH at 10 uA and R_TH at 10 kOhm. A five-transistor OTA (`ota5t`)
integrates their difference on C_LOOP (53 pF) into the control voltage `vc`. As `vc` falls, the
drive in `shunt` opens MS, which sinks the mean photocurrent and, through a source-degenerated
drive, a linear share of its AC. For example, at 1.5 mA pp the loop settles in about half a
microsecond and `out` then swings within about 120 to 140 mV below the dark level, where the TIA
alone would be driven into its rails. In the dark a rest clamp holds `vc` just above the point
where MS turns on, so light-on finds no dead travel. The settling time is for light-on from dark.
After a fast fall in light from a compressed level, for example from 1.5 mA pp to 10 uA pp, the
equaliser's input coupling holds the channel off its operating point, and data are lost for some
microseconds until it recovers.

Under compression the shunt raises the TIA's loop gain, so two parts of `shunt` follow `vc`. The
ML branch steers current away from M1, and a series RC load (5.4 pF and 100 Ohm, switched by MA)
is placed on `out` once MS sinks more than twice a reference of 3 to 6 uA taken from the bias. A
copy of MS's gate drive sets that threshold, so the load stays off in the dark at every corner. The replica carries a 1/8 ML branch on the same `vc`,
so `ref` follows the TIA and the loop cannot latch.

The photodiode delivers 40% of its current through a diffusion tail with a 1 MHz pole. The
equaliser (`eq`) takes `out` through a coupling capacitor into a cascoded pre-stage and then a
source-degenerated pair at 700 uA a side whose zero (Rs 422 Ohm, Cs 377 pF) cancels that tail. Two
halves of RD (190 Ohm each), each with a fixed CE (0.9 pF) across it, set the fixed HF boost. Its outputs `eqp`
and `eqn` reach the limiting amplifier (`la`) through 4 pF coupling capacitors with a 1 MHz corner,
which remove the signal's mean. Four gain stages with diode-connected PMOS loads, whose gate shift
is clamped on the loads' own threshold, limit the signal,
and an RC offset loop (`la_dcoc`, 3.4 kHz pole) corrects device offsets only. The equaliser
inverts, so `outp` - `outn` is positive with light. The bias cell mirrors every bias from IBIAS.

With `adapt` high the boost adapts. Beside each CE a branch of CD (3.0 pF) in series with a triode
MQ on `vq` adds boost as `vq` rises above MQ's threshold, about 0.7 V at tt. `eq_adapt` takes the
equaliser outputs through source followers into a high-band and a whole-band square-law detector,
and a transconductor whose output is limited to 7.5 uA integrates their difference on 8 pF into
`vq`. A presence comparator holds `vq` when the whole band carries too little signal. With `adapt`
low `vq` is held at vss, MQ is off and the response is the fixed one, which is how every row of the
specification is judged.

## Block diagram

```
                  VPD
                   |
              photodiode
                   | in
        +----------+-----------+   out     +-----------+  eqp, eqn  +-----------+  outp, outn
        | tia: M1, MP, Rf      |--------+->| eq        |-----+----->| la        |-----------> 50 fF
        +----------+-----------+        |  | tail zero |     |      | 4 stages  |
                   | in                 |  +-----------+     |      | la_dcoc   |
                   |                    |        ^ vq        |      +-----------+
                   |                    |  +-----------------+--+
                   |                    |  | eq_adapt: detectors |<-- adapt
                   |                    |  | transconductor, hold|
                   |                    |  +---------------------+
        +----------+-----------+        |
        | shunt: MS, drive,    |<-------+ out
        | ML, switched RC load |<--------------------------+ vc
        +----------------------+                           |
                                        +------------------+--------+
        tia_rep (1/8 replica) --ref---->| agc: two peakdet, ota5t,  |<-- ith (I_TH)
                                        | R_TH, C_LOOP, rest clamp  |<-- out
                                        +---------------------------+
        bias <-- ibias (IBIAS): vbn and vbp to every block
```

## Pins

The top cell is `dauro_rx in outp outn ibias ith adapt vdd vss` (`spice/dauro_rx.spice`).

| pin | type | description |
|---|---|---|
| `in` | analog input | photodiode anode, TIA input; the photocurrent flows into the pin |
| `outp`, `outn` | analog output | limited differential NRZ for clock recovery, 50 fF differential load; `outp` is high with light |
| `ibias` | bias input | IBIAS, 100 uA into the pin from a source at vdd |
| `ith` | bias output | I_TH, 10 uA drawn from the pin to vss; sets the compression threshold I_TH R_TH below the dark level |
| `adapt` | digital input | mode: low (vss) holds the fixed equaliser, high (vdd) lets the boost adapt; a CMOS input, driven through 1 kOhm in the testbenches |
| `vdd` | supply | 1.2 V nominal |
| `vss` | ground | |
| VPD | photodiode supply | the photodiode's cathode, its own supply at vdd (10 Ohm and 1 nF in the testbench); its current is not counted as the receiver's power |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| IBIAS | | 100 | | uA |
| I_TH | | 10 | | uA |
| data rate, NRZ | | 1 | | Gb/s |
| photocurrent signal, checked range | 10 | | 1500 | uA pp |
| output load, differential | | 50 | | fF |

The photodiode is the specification's: a 1 pF junction with 40% of its current arriving through a
single pole at 1 MHz, a 4.4 dB shelf. The testbenches drive it with PRBS7 at 150 ps edges.

The characteristics below are given at five corners. The passives (rppd and MIM) take the kit's
worst (wcs) or best (bcs) case with the MOS corner.

| corner | MOS | vdd | temperature | passives |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_hot | slow | 1.08 V | 105 C | wcs |
| ss_cold | slow | 1.08 V | -40 C | wcs |
| ff_cold | fast | 1.32 V | -40 C | bcs |
| ff_hot | fast | 1.08 V | 105 C | wcs |

## Runs behind the figures

Every figure in this datasheet comes from one of these runs, named by its key in the tables.
"Extracted core" means that `tia`, `shunt`, `peakdet` and `ota5t` are extracted from their
layouts and the other cells are schematics. The sign-off tool prints such rows as "on the
schematic", because five cells are not drawn yet.

| key | run | design | netlist |
|---|---|---|---|
| S | `.ci/run` on a fresh clone: `signoff run signoff/dauro.toml`, five corners and ten mismatch samples at tt, with the `model` bench, and the `adapt` bench at tt | commit acab656 | extracted core, and the model |
| L | the same `.ci/run`: `signoff run signoff/CELL.toml` for each drawn cell | commit acab656 | layout |
| K | `benches/blocks/eq_ac.sp` at each corner's libraries and supply | commit acab656 | schematic |
| A | `make adapt-records` in part (the README lists the 19 runs) | the design of commit acab656 | schematic |
| D | `make datasheet`: `signoff sim signoff/dauro.toml ac transfer prbs func model --corner tt --samples 0` and `signoff sim signoff/dauro.toml noise --corner tt` | commit c5871d8 | extracted core, and the model for the BER curve |
| B | `signoff sim signoff/dauro.toml power_budget --corner tt` | commit c5871d8 | extracted core |
| X | `make crossings` | commit c5871d8 | extracted core, and the model |
| E | `make model-records`: `signoff sim signoff/dauro.toml eye --at eye_level=...` at tt and ss_hot | commit a6849c0 | extracted core |

Runs D, B, X and E predate the adaptive mode and were not rerun. Their equaliser had the pair at
400 uA with a single RD and CD and no `eq_adapt` on its outputs, so their plots and figures show
that earlier channel. The boost plot is from the model's equaliser copy in run S. Run E is older
still: it predates the shunt's new switch reference, the LA's shift clamp, the bias cell's 400 uA
diode and the filtered gate in the equaliser.

## Electrical characteristics

Limits are the specification's, and rows marked as the project's hold the design's own checks. A
row with a limit at tt alone is judged at tt only. Every figure is from run S.

| parameter | conditions | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|---|---|
| bandwidth, -3 dB | photocurrent to equaliser output, dark, against the 100 MHz gain | at least 700 | 802 | 705 | 764 | 880 | 706 | MHz |
| flatness | 1 to 500 MHz, tail present | at most 2.5 | 0.48 | 1.03 | 0.65 | 0.79 | 1.13 | dB |
| input-referred noise | 10 kHz to 1 GHz at the equaliser output, over the 100 MHz transimpedance | at most 250 | 244.5 | **255.1** | 206.8 | 229.7 | **252.4** | nA rms |
| compression loop settling | light-on to 1.5 mA pp PRBS7 | at most 1 | 0.49 | 0.54 | 0.57 | 0.44 | 0.75 | us |
| bit errors, 1.5 mA pp | PRBS7 at 1 Gb/s, two pattern periods | 0 | 0 | 0 | 0 | 0 | 0 | bits |
| bit errors, 10 uA pp | PRBS7 at 1 Gb/s, two pattern periods | 0 | 0 | 0 | 0 | 0 | 0 | bits |
| pulse-width distortion | 1.5 mA pp | at most 15 | 4.4 | 7.9 | 12.8 | 5.2 | 1.4 | % UI |
| output swing, differential | 1.5 mA pp, into 50 fF | at least 300 | 1176 | 1214 | 1104 | 1124 | 1174 | mV pp |
| output swing, differential | 10 uA pp, into 50 fF | at least 300 | 1189 | 1198 | 1145 | 1146 | 1110 | mV pp |
| TIA saturation margin | lowest V_DS - V_DSsat of M1 and MP over the checked PRBS | at least 0 | 173.7 | 44.8 | 115.4 | 190.7 | 55.4 | mV |
| TIA output THD | 400 uA pp at 50 MHz on 200 uA, loop settled | at most -30 | -39.2 | -43.2 | -38.7 | -36.2 | -38.0 | dBc |
| TIA loop phase margin | dark to 1.5 mA | at least 45 | 55.6 | 57.2 | 50.5 | 54.1 | 60.0 | deg |
| compression loop phase margin |  | at least 45 | 87.5 | 91.5 | 90.8 | 85.3 | 86.2 | deg |
| offset loop phase margin |  | at least 45 | 81.5 | 85.3 | 75.6 | 77.8 | 85.9 | deg |
| compression loop margin from its damping | 2 uA step of I_TH under 1.5 mA pp PRBS7 | at least 45 | 85.5 | 84.2 | 82.1 | 84.6 | 80.3 | deg |
| compression loop margin from its damping | 2 uA step of I_TH under the THD tone | at least 45 | 87.4 | 87.4 | 89.9 | 87.0 | 84.8 | deg |
| load switch MA, V_GS - V_T | dark | at most -200 | -441 | -456 | -509 | -411 | -352 | mV |
| ML current in the dark | share of M1's current | at most 1 | 0.027 | 0.022 | 0.000 | 0.047 | 0.530 | % |
| start-up, `vc` from rest | 2.7 us after a 0.3 us supply ramp, dark | at most 60 | 0.05 | 0.18 | 0.15 | 0.01 | 0.18 | mV |
| supply power | the larger of dark and PRBS | at most 20 at tt | 18.66 |  |  |  |  | mW |
| dynamic range (model) | 1e-12 sensitivity to the largest input received error-free | at least 50 | 54.93 | 50.32 | 53.73 | 57.93 | 51.38 | dB |
| model noise against transistors | integrated input noise, 10 kHz to 1 GHz | at most 15 | 0.79 | 0.98 | 0.80 | 0.58 | 4.75 | % |
| adaptive mode, bit errors | `adapt` high, 150 uA pp PRBS7 through the 400 MHz fibre | 0 | 0 |  |  |  |  | bits |
| adaptive mode, pulse-width distortion | the same | at most 15 | **20.8** |  |  |  |  | % UI |
| adaptive mode, boost ripple | 500 over 100 MHz gain, over the last pattern period | under 0.3 | 0.136 |  |  |  |  | dB |
| adaptive mode, `vq` reached | the same, mean of the last pattern period |  | 1.099 |  |  |  |  | V |

The input-referred noise is not met at ss_hot and ff_hot, and the row stands in
`signoff/pending` with its attempts. Most of the noise is the TIA's. Rf's thermal noise counts
1/0.6 times, because only the fast 60% of the photocurrent passes the TIA at full gain, and the f^2
noise of M1 and MP acts on the photodiode's 1 pF. The README gives the budget by part and the
TIA's own bound, which is 248 nA at ss_hot and 251 nA at ff_hot. The stretch targets are missed
too: 180 nA of noise at every corner, and -40 dBc of THD at four corners.

The dynamic range is met at every corner, with the least margin at ss_hot (50.32 dB), where the
compression holds M1 and MP in saturation to 1.84 mA pp and the sensitivity is 5.60 uA pp.

| model figure (run S) | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| sensitivity at a BER of 1e-12 | 6.31 | 5.60 | 4.70 | 6.25 | 6.39 | uA pp |
| largest input, M1 and MP saturated | 3.52 | 1.84 | 2.28 | 4.93 | 2.37 | mA pp |
| eye closure, PRBS7, small signal | 9.8 | 8.1 | 5.2 | 30.5 | 2.8 | % |
| noise at the decision point, rms | 54.7 | 42.4 | 54.5 | 62.3 | 45.9 | mV |
| Rf term of the input noise | 168.1 | 170.7 | 140.0 | 160.6 | 171.5 | nA |
| equaliser's input noise | 68.7 | 77.0 | 60.6 | 61.3 | 73.8 | nA |
| TIA, equaliser and LA fit errors | 1.23, 0.17, 0.15 | 1.20, 0.13, 0.11 | 1.04, 0.15, 0.13 | 1.28, 0.20, 0.19 | 1.94, 0.14, 0.18 | % |

### Frequency response and noise

![Photocurrent to equaliser output](img/ac_tt.png)

The response is the `ac` bench at tt (run D), from the photocurrent to `eqp` - `eqn` with every
loop closed and the limiting amplifier connected. The tail's 1 MHz shelf is cancelled, and the
small rise below 500 MHz is the equaliser's HF zero. The transimpedance at 100 MHz is 70.2 dB Ohm.

![Input-referred noise density](img/noise_tt.png)

The density is the `noise` bench's output noise density at the equaliser output divided by the
transimpedance at each frequency (run D, tt). Because the bench drives the photodiode with a
source whose voltage is the photocurrent in amperes, this is ngspice's input-referred spectrum;
the plotting script checks it against the `ac` bench's transimpedance within 1%. It is about
6.4 pA/sqrt(Hz) at 100 MHz. It rises below 1 MHz, where the coupling capacitors cut the gain, and
again above 300 MHz, where the f^2 term of M1 and MP takes over. The integrated row divides by the
100 MHz transimpedance alone, so the low-frequency rise adds little to it.

### Compression and large signals

![TIA transfer with the loop closed](img/transfer_tt.png)

The `transfer` bench (run D, tt) sweeps a steady photocurrent with the loop closed. `out` falls by
the threshold, then the loop opens MS and holds `out` near the threshold up to 1.5 mA.

![Light-on at 1.5 mA pp](img/light_on_tt.png)

The `prbs` bench (run D, tt) switches the light on at 30 ns from dark to a 1.5 mA pp PRBS7. `vc`
settles within the first half microsecond, and the limited output is clean from then on.

### Eyes

![Eye at 10 uA pp](img/eye_10ua_tt.png)

![Eye at 1.5 mA pp](img/eye_1p5ma_tt.png)

The eye on transistors at several levels (run E, `eye` bench, extracted core), checked over the
same two pattern periods as the `prbs` bench; the TIA margin is the lowest V_DS - V_DSsat of M1
and MP over the check:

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

Between about 0.1 and 0.4 mA pp, where the compression sets in, the pulse-width distortion is
larger than at 1.5 mA pp and exceeds 15% at the slow corners, and at 0.1 mA pp the loop takes
longer than 1 us to settle within 2%.

No level gives a bit error in the checked bits. The TIA stays in saturation to 1.5 mA pp at ss_hot
and to 3 mA pp at tt, where it is 2.2 mV from leaving it; at ss_hot and 3 mA pp it is 313 mV into
triode and the pwd is 33%.

Both plotted eyes are `outp` - `outn` at tt (run D), folded at 1 ns over the two pattern periods whose bits
the benches check, with the mean zero crossing placed at 0, 1 and 2 ns. At 10 uA pp (`func`
bench) the check window is 186 to 440 ns, with the pattern started at its own mean, and at
1.5 mA pp (`prbs` bench) it is 1036 to 1290 ns, long after the loop has settled.

### Adaptive mode

The boost is set by `vq`, which the adaptive mode moves between vss and about 0.1 V below vdd,
where the transconductor's output stops. Below MQ's threshold (about 0.7 V at tt) `vq` has no
effect. The table is the equaliser's block bench (run K): the gain at 2 MHz and at 500 MHz against
the gain at 100 MHz.

| corner | fixed mode (`vq` at vss), 2 MHz / 500 MHz | `vq` at vdd, 2 MHz / 500 MHz | boost over the fixed mode at 500 MHz |
|---|---|---|---|
| tt | -1.22 / +0.07 dB | -1.93 / +3.15 dB | +3.08 dB |
| ss_hot | -0.86 / +0.24 dB | -1.80 / +2.74 dB | +2.50 dB |
| ss_cold | -0.95 / +0.26 dB | -1.95 / +2.66 dB | +2.41 dB |
| ff_cold | -1.68 / -0.11 dB | -2.18 / +3.19 dB | +3.30 dB |
| ff_hot | -0.90 / +0.21 dB | -1.85 / +3.08 dB | +2.88 dB |

![Equaliser gain against vq](img/eq_boost_tt.png)

In the adaptive mode with a 150 uA pp PRBS7 through a 400 MHz Gaussian fibre at tt (run S), the
loop takes `vq` from vss to 1.10 V, where the boost is 2.98 dB against the fixed mode's 0.23 dB.
It makes no errors, but the pulse-width distortion is 20.8%, worse than the fixed mode's 12.0% in
the records (run A), and `vq` does not settle, because the detectors ask for more boost than the
range holds. At ss_hot, ss_cold and ff_hot the presence comparator runs the loop only now and then
at that level, and `vq` stays below MQ's threshold. Below about 150 uA pp the loop holds `vq`. The
README's adaptive section gives the records and the model's figures. The adaptive mode is not
recommended with this design; the open items are in `signoff/pending`.

## Untrimmed offsets and mismatch

There is no trim, so every offset is quoted untrimmed. The function and THD rows run ten
fixed-seed mismatch samples at tt (run S).

| figure | value | unit |
|---|---|---|
| offset at the LA output, untrimmed, 3 sigma (model) | 9.0, 10.4, 7.8, 7.9, 9.8 at tt, ss_hot, ss_cold, ff_cold and ff_hot | mV |
| the same, as the photocurrent whose eye separation equals it | 63, 83, 43, 35, 85 | nA pp |
| bit errors at 10 uA pp, ten mismatch samples | 0 in every sample | bits |
| output swing at 10 uA pp, ten mismatch samples (limit 300) | 1176 to 1227 | mV pp |
| TIA output THD, ten mismatch samples (limit -30) | -41.6 to -35.7 (worst: tt sample 6) | dBc |

## Power

The channel takes 18.66 mW at tt, the larger of the dark state and the PRBS state (run S, `power`
bench). The photodiode's current comes from VPD and is not counted. The split by block is from the
`power_budget` bench, which feeds each block from its own ammeter.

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

The split is run B.

## Area

The four drawn cells are clean in DRC (the kit's KLayout deck) and LVS (netgen).

| cell | area | unit | run |
|---|---|---|---|
| `tia` | 3131 | um^2 | L |
| `shunt` | 8954 | um^2 | L |
| `peakdet` (two are used) | 2972 | um^2 | L |
| `ota5t` | 1349 | um^2 | L |

The equaliser, the limiting amplifier, the replica, the bias cell and the loop's passives are not
drawn yet, so there is no channel area. Their MIM capacitors set a floor: the channel holds
0.386 mm^2 of cap_cmim, most of it the equaliser's Cs (0.24 mm^2), the offset loop's low-pass
(0.06 mm^2) and C_LOOP (0.035 mm^2). This total is summed from the netlists' w, l and m, not from
a run.

![Core layout](img/core_layout.png)

The picture shows the drawn core (`make layout-png`, from `layout/core.tcl`).

## Outside the five corners

`make crossings` (run X) runs the short benches at the crossings of the specification's ranges
(slow MOS with bcs passives, hot, at 1.08 V; slow and cold at 1.32 V; sf and fs at 1.08 V at both
temperature ends; fast and hot at 1.08 V with typical passives). Every row holds in the cold cases.
In the four hot cases at 1.08 V the noise is 273 to 294 nA, and at the slow MOS, bcs case and at sf
and fs the dynamic range is 48.7 to 48.9 dB, where M1 (slow NMOS) or MP (slow PMOS) leaves
saturation at 1.73 to 1.78 mA pp. The noise row also misses at 105 C with the 1.32 V supply, with
fast and with slow MOS.
The shunt is off in the dark in every case (MA at least 352 mV below its threshold), and the LA
swings at least 1042 mV at 10 uA pp. The README gives the table, and the misses stand in
`signoff/pending`.

## Bit error ratio

![Bit error ratio against input](img/ber_tt.png)

The model (run D, tt) gives the bit error ratio against the input level from the noise at the
decision point, the untrimmed 3-sigma offset and the small-signal eye opening:
BER = Q((A opening / 2 - V_os) / sigma), with Q the Gaussian tail. It reaches 1e-12 at 6.43 uA pp
at tt. `make model-records` writes the same curve at every corner in `build/model/ber_CORNER.csv`.

## Generation

Every plot in `doc/img/` is generated by `make datasheet`, which reruns the benches and the model
at tt (run D) and writes the PNGs with `scripts/plots.py` and `scripts/layout_png.py`. Each PNG names its
generator in its metadata. The PNGs are committed, and the run folders under `build/` are not.
