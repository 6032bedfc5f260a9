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
where MS turns on, so light-on finds no dead travel.

Under compression the shunt raises the TIA's loop gain, so two parts of `shunt` follow `vc`. The
ML branch steers current away from M1, and a series RC load (5.4 pF and 100 Ohm, switched by MA)
is placed on `out` once the shunt conducts. The replica carries a 1/8 ML branch on the same `vc`,
so `ref` follows the TIA and the loop cannot latch.

The photodiode delivers 40% of its current through a diffusion tail with a 1 MHz pole. The
equaliser (`eq`) takes `out` through a coupling capacitor into a cascoded pre-stage and then a
source-degenerated pair whose zero (Rs 446 Ohm, Cs 356 pF) cancels that tail. Its outputs `eqp`
and `eqn` reach the limiting amplifier (`la`) through 4 pF coupling capacitors with a 1 MHz corner,
which remove the signal's mean. Four gain stages with diode-connected PMOS loads limit the signal,
and an RC offset loop (`la_dcoc`, 3.4 kHz pole) corrects device offsets only. The equaliser
inverts, so `outp` - `outn` is positive with light. The bias cell mirrors every bias from IBIAS.

## Block diagram

```
                  VPD
                   |
              photodiode
                   | in
        +----------+-----------+   out     +-----------+  eqp, eqn  +-----------+  outp, outn
        | tia: M1, MP, Rf      |--------+->| eq        |----------->| la        |-----------> 50 fF
        +----------+-----------+        |  | tail zero |            | 4 stages  |
                   | in                 |  +-----------+            | la_dcoc   |
        +----------+-----------+        |                           +-----------+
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

The top cell is `dauro_rx in outp outn ibias ith vdd vss` (`spice/dauro_rx.spice`).

| pin | type | description |
|---|---|---|
| `in` | analog input | photodiode anode, TIA input; the photocurrent flows into the pin |
| `outp`, `outn` | analog output | limited differential NRZ for clock recovery, 50 fF differential load; `outp` is high with light |
| `ibias` | bias input | IBIAS, 100 uA into the pin from a source at vdd |
| `ith` | bias output | I_TH, 10 uA drawn from the pin to vss; sets the compression threshold I_TH R_TH below the dark level |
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

The characteristics below are given at four corners. The passives (rppd and MIM) take the kit's
worst (wcs) or best (bcs) case with the MOS corner.

| corner | MOS | vdd | temperature | passives |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_hot | slow | 1.08 V | 105 C | wcs |
| ss_cold | slow | 1.08 V | -40 C | wcs |
| ff_cold | fast | 1.32 V | -40 C | bcs |

## Runs behind the figures

Every figure in this datasheet comes from one of these runs, named by its key in the tables.
"Extracted core" means that `tia`, `shunt`, `peakdet` and `ota5t` are extracted from their
layouts and the other cells are schematics. The sign-off tool prints such rows as "on the
schematic", because five cells are not drawn yet.

| key | run | design | netlist |
|---|---|---|---|
| S | `signoff run signoff/dauro.toml`, all corners and ten mismatch samples at tt | commit be65b85 | extracted core |
| D | `make datasheet`: `signoff sim signoff/dauro.toml ac transfer prbs func model --corner tt --samples 0` and `signoff sim signoff/dauro.toml noise --corner tt` | commit a6849c0 | extracted core, and the model for the BER curve |
| B | `signoff sim signoff/dauro.toml power_budget --corner tt` | commit bb0211b | extracted core |
| L | `.ci/run` on a fresh clone, `signoff run signoff/CELL.toml` for each drawn cell | commit f204e90 | layout |
| X | `make crossings` | commit be65b85 | extracted core |
| M | `make model-records`: `signoff sim signoff/dauro.toml model` at the four corners | commit 1fbda91 | model, with its parameters from runs of the extracted core |
| E | `make model-records`: `signoff sim signoff/dauro.toml eye --at eye_level=...` at tt and ss_hot | commit a6849c0 | extracted core |

No circuit, cell or layout has changed between be65b85 and 1fbda91. The `dc` bench and the
compression loop's sweep in the `stab` bench changed, the `ac` and `noise` benches gained the
lines that write their records, and the `model` and `eye` benches were added. At 1fbda91 the model
steps its zero runs by 0.1 mA in place of 0.5 mA, which changes only its largest input and dynamic
range.

## Electrical characteristics

Limits are the specification's. A row with a limit at tt alone is judged at tt only.

| parameter | conditions | limit | tt | ss_hot | ss_cold | ff_cold | unit | run |
|---|---|---|---|---|---|---|---|---|
| bandwidth, -3 dB | photocurrent to equaliser output, dark, against the 100 MHz gain | at least 700 | 828 | 707 | 761 | 945 | MHz | S |
| flatness | 1 to 500 MHz, tail present | at most 2.5 | 1.03 | 0.86 | 1.07 | 1.76 | dB | S |
| input-referred noise | 10 kHz to 1 GHz at the equaliser output, over the 100 MHz transimpedance | at most 250 | **253.0** | **258.5** | 210.4 | 242.3 | nA rms | S |
| transimpedance at 100 MHz | photocurrent to equaliser output, dark | | 70.3 | | | | dB Ohm | D |
| compression loop settling | light-on to 1.5 mA pp PRBS7 | at most 1 | 0.48 | 0.53 | 0.44 | 0.47 | us | S |
| bit errors, 1.5 mA pp | PRBS7 at 1 Gb/s, two pattern periods | 0 | 0 | 0 | 0 | 0 | bits | S |
| bit errors, 10 uA pp | PRBS7 at 1 Gb/s, two pattern periods | 0 | 0 | 0 | 0 | 0 | bits | S |
| pulse-width distortion | 1.5 mA pp | at most 15 | 2.7 | 7.0 | 10.9 | 2.9 | % UI | S |
| output swing, differential | 1.5 mA pp, into 50 fF | at least 300 | 1065 | 1120 | 1198 | 969 | mV pp | S |
| TIA saturation margin | lowest V_DS - V_DSsat of M1 and MP over the checked PRBS | at least 0 | 182.5 | 41.6 | 114.1 | 203.3 | mV | S |
| TIA output THD | 400 uA pp at 50 MHz on 200 uA, loop settled | at most -30 | -38.6 | -42.7 | -38.6 | -35.6 | dBc | S |
| TIA loop phase margin | dark to 1.5 mA | at least 45 | 56.0 | 57.8 | 51.6 | 54.4 | deg | S |
| compression loop phase margin | | at least 45 | 87.9 | 91.7 | 92.2 | 86.4 | deg | S |
| offset loop phase margin | | at least 45 | 86.2 | 89.3 | 80.7 | 84.2 | deg | S |
| compression loop margin from its damping | 2 uA step of I_TH under 1.5 mA pp PRBS7 | at least 45 | 85.6 | 84.3 | 72.0 | 85.1 | deg | S |
| compression loop margin from its damping | 2 uA step of I_TH under the THD tone | at least 45 | 87.5 | 87.6 | 85.7 | 87.4 | deg | S |
| start-up, `vc` from rest | 2.7 us after a 0.3 us supply ramp, dark | at most 60 | 0.12 | 0.37 | 0.28 | 0.03 | mV | S |
| supply power | the larger of dark and PRBS | at most 20 at tt | 18.2 | | | | mW | S |
| dynamic range | 1e-12 sensitivity to the largest input received error-free | at least 50 | 54.76 | 50.03 | 53.74 | 58.54 | dB | M |
| sensitivity, BER 1e-12 | untrimmed offset at 3 sigma, eye closure | | 6.46 | 5.79 | 4.69 | 6.57 | uA pp | M |
| largest input, M1 and MP saturated | loop-closed DC transfer and zero runs | | 3.54 | 1.84 | 2.28 | 5.55 | mA pp | M |
| model noise against transistors | integrated input noise, 10 kHz to 1 GHz | at most 15 | 0.40 | 0.63 | 0.42 | 0.17 | % | M |

The input-referred noise is not met: 253.0 nA at tt and 258.5 nA at ss_hot exceed the 250 nA
limit, and the row stands in `signoff/pending` with its attempts. Most of the noise is the TIA's.
Rf's thermal noise counts 1/0.6 times, because only the fast 60% of the photocurrent passes the
TIA at full gain, and the f^2 noise of M1 and MP acts on the photodiode's 1 pF. The README gives
the budget by part and the attempts. The stretch targets are missed too: 180 nA of noise at every
corner, and -40 dBc of THD at tt, ss_cold and ff_cold.

The dynamic range is met at every corner, with the least margin at ss_hot: 50.03 dB against 50,
where the compression holds M1 and MP in saturation to 1.84 mA pp (run M). There the `eye` bench
(run E) finds the TIA 41.6 mV inside saturation at 1.5 mA pp and 17.9 mV outside it at 2 mA pp,
still without a bit error in the checked bits.
After be65b85 the `stab` bench's compression-loop sweep was moved to start at 150 uA, and its run on
the extracted core then gives 90.8 degrees at ss_cold in place of 92.2 (README). The table keeps
the figure of run S.

### Frequency response and noise

![Photocurrent to equaliser output](img/ac_tt.png)

The response is the `ac` bench at tt (run D), from the photocurrent to `eqp` - `eqn` with every
loop closed and the limiting amplifier connected. The tail's 1 MHz shelf is cancelled, and the
small rise below 500 MHz is the equaliser's HF zero.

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

No level gives a bit error in the checked bits. The TIA stays in saturation to 1.5 mA pp at ss_hot
and to 3 mA pp at tt, where it is 2.2 mV from leaving it; at ss_hot and 3 mA pp it is 313 mV into
triode and the pwd is 33%.

Both plotted eyes are `outp` - `outn` at tt (run D), folded at 1 ns over the two pattern periods whose bits
the benches check, with the mean zero crossing placed at 0, 1 and 2 ns. At 10 uA pp (`func`
bench) the check window is 186 to 440 ns, with the pattern started at its own mean, and at
1.5 mA pp (`prbs` bench) it is 1036 to 1290 ns, long after the loop has settled.

## Untrimmed offsets and mismatch

There is no trim, so every offset is quoted untrimmed. The function and THD rows run ten
fixed-seed mismatch samples at tt.

| figure | value | unit | run |
|---|---|---|---|
| offset at the LA output, untrimmed, 3 sigma | 12.1, 15.3, 10.9 and 9.6 at tt, ss_hot, ss_cold and ff_cold | mV | M |
| the same, as the photocurrent whose eye separation equals it | 94, 134, 53 and 58 | nA pp | M |
| bit errors at 10 uA pp, ten mismatch samples | 0 in every sample | bits | S |
| TIA output THD, ten mismatch samples (limit -30) | -39.9 to -32.3 (worst: sample 7) | dBc | S |

## Power

The channel takes 18.2 mW at tt, the larger of the dark state and the PRBS state (run S, `power`
bench). The photodiode's current comes from VPD and is not counted. The split by block is from the
`power_budget` bench, which feeds each block from its own ammeter.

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

The split is run B.

## Area

The four drawn cells are clean in DRC (the kit's KLayout deck) and LVS (netgen).

| cell | area | unit | run |
|---|---|---|---|
| `tia` | 3131 | um^2 | L |
| `shunt` | 8018 | um^2 | L |
| `peakdet` (two are used) | 2972 | um^2 | L |
| `ota5t` | 1349 | um^2 | L |

The equaliser, the limiting amplifier, the replica, the bias cell and the loop's passives are not
drawn yet, so there is no channel area. Their MIM capacitors set a floor: the channel holds
0.385 mm^2 of cap_cmim, most of it the equaliser's Cs (0.24 mm^2), the offset loop's low-pass
(0.06 mm^2) and C_LOOP (0.035 mm^2). This total is summed from the netlists' w, l and m, not from
a run.

![Core layout](img/core_layout.png)

The picture shows the drawn core (`make layout-png`, from `layout/core.tcl`).

## Outside the four corners

`make crossings` (run X) runs the short benches at the crossings of the specification's ranges.
The fast MOS corner at 1.08 V and 105 C misses the bandwidth row with 644 MHz on the extracted core
(688 MHz on the schematic), below ss_hot's 707 MHz. Its cause is not found yet, and it stands in
`signoff/pending`. The other crossings hold every row but noise, which misses at the slow MOS case
with bcs passives (272.1 nA) as at ss_hot.

## Bit error ratio

![Bit error ratio against input](img/ber_tt.png)

The model (run D, tt) gives the bit error ratio against the input level from the noise at the
decision point, the untrimmed 3-sigma offset and the small-signal eye opening:
BER = Q((A opening / 2 - V_os) / sigma), with Q the Gaussian tail. It reaches 1e-12 at 6.46 uA pp
at tt. `make model-records` writes the same curve at every corner in `build/model/ber_CORNER.csv`.

## Generation

Every plot in `doc/img/` is generated by `make datasheet`, which reruns the benches and the model
at tt (run D) and writes the PNGs with `scripts/plots.py` and `scripts/layout_png.py`. Each PNG names its
generator in its metadata. The PNGs are committed, and the run folders under `build/` are not.
