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

Every figure below is from the whole channel as schematic, simulated by `signoff run
signoff/dauro.toml` (its `spec/values.csv`). The worst corner is named. Rows that miss their limit
stand in `signoff/pending` with their attempts.

| row | limit | worst | where | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| bandwidth, photocurrent to equaliser output | at least 700 MHz | 739 MHz | ss_hot | 862 | 739 | 793 | 976 |
| flatness, 1 to 500 MHz | at most 2.5 dB | 1.76 dB | ff_cold | 1.12 | 0.96 | 1.19 | 1.76 |
| input-referred noise, 10 kHz to 1 GHz | at most 250 nA | **267 nA, unmet** | ss_hot | 260 | 267 | 217 | 252 |
| compression loop settling after light-on | at most 1 us | 0.51 us | ss_hot | 0.44 | 0.51 | 0.44 | 0.41 |
| bit errors, 1.5 mA pp PRBS7, two patterns | 0 | 0 | every corner | 0 | 0 | 0 | 0 |
| pulse-width distortion | at most 15% UI | 13.8% | ss_cold | 4.9 | 12.8 | 13.8 | 4.0 |
| output swing into 50 fF, differential pp | at least 300 mV | 966 mV | ff_cold | 1063 | 1119 | 1196 | 966 |
| TIA output THD, 400 uA pp at 50 MHz | at most -30 dBc | -43.9 dBc | ss_hot | -48.5 | -43.9 | -44.4 | -52.1 |
| supply power, the larger of dark and PRBS | at most 20 mW at tt | 19.8 mW | tt | 19.8 | | | |
| bit errors, 10 uA pp PRBS7 | 0 | 0 | every corner and 10 mismatch samples | 0 | 0 | 0 | 0 |
| TIA loop phase margin, dark to 1.5 mA | at least 45 deg | 47.6 deg | ss_cold | 51.0 | 53.4 | 47.6 | 49.1 |
| compression loop phase margin | at least 45 deg | 84.3 deg | ff_cold | 86.3 | 88.0 | 85.6 | 84.3 |
| offset loop phase margin | at least 45 deg | 80.7 deg | ss_cold | 86.2 | 89.3 | 80.7 | 84.2 |
| start-up, vc from rest 2.7 us after a 0.3 us ramp | at most 60 mV | 0.33 mV | ss_cold | 0.03 | 0.24 | 0.33 | 0.11 |
| dynamic range (model) | at least 50 dB | not built yet | | | | | |
| model noise against transistors | at most 15% | not built yet | | | | | |

The run is `signoff run signoff/dauro.toml` of the design at commit 2592db8, every figure from
the schematic. The stretch targets print too: the noise is 267 nA against 180 nA, unmet, and the
THD of -43.9 dBc meets the -40 dBc stretch. The start-up row is the project's own. The worst
saturation margin (project rows, informative) is -89 mV at ss_hot, in the peak detectors'
level-shift sinks. The compression does not yet keep `out` within its planned window. In the PRBS
zeros `out` rises 358 to 410 mV above `ref` against the planned 150 mV, because MS keeps sinking
the mean, and in the ones it falls 228 to 283 mV below against 250 mV (prbs out_above_mv and
out_below_mv over the four corners). The TIA's load leaves saturation in the zeros at ss_hot. The
data rows pass, and the item stands open in `signoff/pending`.

![TIA transfer with the loop closed](doc/img/transfer_tt.png)
![Light-on at 1.5 mA pp](doc/img/light_on_tt.png)

The plots come from `make plots` (schematic, tt, `scripts/plots.py`). The first shows the
compression at steady light: above about 70 uA the loop opens MS and holds `out` about 100 mV
below the dark level. The second shows light-on to the largest signal, with `vc` settling and the
limited output.

The four corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, passives wcs), ss_cold (1.08 V,
-40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). The function row also runs ten fixed-seed mismatch
samples at tt, untrimmed.

## Noise, the go or no-go of this architecture

The noise row does not close. The channel gives 267 nA at ss_hot and 260 nA at tt against 250 nA
(schematic, the run above), while every other transistor row is met. The TIA is most of it.
Rf of 1.35 kOhm alone gives about 206 nA, because the equaliser's 1/0.6 high-frequency boost
multiplies the TIA's input current noise. The equaliser adds about 47 nA at tt and 57 nA at ss_hot
(its block bench), and the compression loop, the shunt and the bias add smaller parts through `vc`
and the ML branch.

Noise and the bandwidth row trade against each other. Eight attempts are recorded in
`signoff/pending`, for example a cascode on M1 with Rf of 2.16 kOhm (249 nA at tt, 244 nA at ss_hot,
but 515 MHz at ss_hot and M1 in triode there), and this design with 60 fF across Rf (249 nA at
worst, but 596 MHz at ss_hot). Closing both rows at ss_hot would take about 1.6 times more
gm1/C_out at the same input capacitance, which means a quieter and smaller MP load, and an Rf near
2.2 kOhm held by a cascode that fits at 1.08 V. The roughly 0.33 V across MP at ss_cold leaves no
room to degenerate or cascode the load, so this needs a different TIA core or a photodiode with
less than 1 pF.

## Blocks

| cell | view | ports | contents |
|---|---|---|---|
| `bias` | xschem | ibias vbn vbp vdd vss | mirrors from the 100 uA bench current, RC-filtered outputs |
| `tia` | xschem | in out vbp vdd vss | M1, MP load, Rf |
| `shunt` | xschem | in out vc g vbn vdd vss | MS and its drive, the ML branch that lowers the TIA's gain as `vc` falls, and an RC load on `out` switched in under compression |
| `tia_rep` | xschem | ref vc vbp vdd vss | 1/8 dark replica of the TIA with a 1/8 ML branch |
| `peakdet` | xschem | sig pk vbn vbp vdd vss | level shift, minimum detector, hold capacitor, droop source |
| `ota5t` | xschem | inp inn out vbn vdd vss | five-transistor OTA |
| `eq` | xschem | in outp outn vbn vdd vss | AC-coupled cascoded pre-stage with a biased 1/8 reference side, degenerated pair with Rs (446 Ohm) and Cs (356 pF), constant-gm tails |
| `la_stage` | xschem | inp inn outp outn vbn vbp vdd vss | one gain stage with diode-connected PMOS loads |
| `la_dcoc` | xschem | sp sn op on vbn vdd vss | offset-loop low-pass and injector |
| `agc` | SPICE | out ref vc ith vbn vbp vdd vss | two `peakdet`, `ota5t`, R_TH, C_LOOP, drive replica and rest clamp |
| `la` | SPICE | inp inn outp outn vbn vbp vdd vss | coupling capacitors, four `la_stage`, `la_dcoc` |
| `dauro_rx` | SPICE | in outp outn ibias ith vdd vss | the whole channel |

Leaf cells are xschem schematics in `xschem/`, and `make netlist` writes their netlists to
`build/netlist/`. Junction areas are left to the kit's model, which computes them from w and ng
with the PCell formulas, and wire loads are estimated with the kit's `cparasitic`. The levels above
are hand-written SPICE in `spice/`. The photodiode (1 pF, 40% of its current behind a 1 MHz pole),
IBIAS (100 uA), I_TH (10 uA) and VPD are bench parts, in `benches/lib/`.

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines along
with ngspice, xschem and the IHP SG13G2 PDK under `PDK_ROOT`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, which is not a sign-off.

Two commands do all the set-up on a fresh machine (Python packages from PyPI, netlists, stimuli):

```
make prbs     # light-on to a 1.5 mA pp PRBS7 at typical, printing its figures
make test     # the tests of the measurement code
```

`make signoff` runs every bench at every corner. CI (`.ci/run`) installs what it uses, builds
everything from source, runs `signoff run` on each configuration in `signoff/`, prints
`signoff/pending` and runs `make test`.

## Benches

| bench | prints | what it does |
|---|---|---|
| `ac` | bw_mhz, flat_db | .ac from the photocurrent to the equaliser output, dark, every loop closed |
| `noise` | in_rms_na | .noise at the equaliser output, 10 kHz to 1 GHz, over the 100 MHz transimpedance |
| `prbs` | settle_us, errors, pwd_pct, swing_mv, slice_pct | light-on at 30 ns to a 1.5 mA pp PRBS7 at 1 Gb/s, 150 ps edges, 1.3 us |
| `power` | total_mw | the `prbs` deck, the larger of the dark and the PRBS supply power |
| `thd` | thd_dbc | 50 MHz, 400 uA pp sine on 200 uA, TIA output over the last 10 periods of 1.2 us |
| `func` | errors | 10 uA pp PRBS7 at 1 Gb/s, every corner and 10 mismatch samples |
| `stab` | tia_pm_deg, agc_pm_deg, dcl_pm_deg | Tian's loop gain, each loop cut in a copy of the netlist, lowest over a sweep of steady photocurrents |
| `dc` | margin_dark_mv, margin_light_mv | worst V_DS - V_DSsat of a conducting MOS, dark and at 750 uA |
| `startup` | vc_error_mv, out_error_mv | supply and references ramped from 0 in 0.3 us, dark, distance from rest after 3 us |
| `transfer` | out_drop_mv | DC sweep of the photocurrent with the loop closed, for the plots (`make plots`) |

Errors compare the sent bits with the differential output sampled mid-UI over the last two
pattern periods, with the sampling phase taken from the zero crossings and the latency from the
best match. The polarity is fixed (light is a positive output), never searched. pwd_pct is the
largest |run width - n UI| at the zero crossings, settle_us ends when `vc` stays within 2% of its
final step (the mean over the last pattern period). The measurement code is `dauro/measure.py`,
with its tests in `tests/`. Block benches used while designing are in `benches/blocks/`.

## Run time

One `prbs` run at tt (1.3 us of the whole channel at 10 ps steps) takes 95 s of CPU time on this
machine when run alone (`signoff sim signoff/dauro.toml prbs --corner tt`). A whole `signoff run`
holds 27 long transients: `prbs` at four corners and `power` at tt, `thd` at four corners, `func` at
four corners and ten mismatch samples (0.45 us each), and `startup` at four corners (3 us each).
Counted as prbs-length runs that is about 23 runs, or 23 x 95 s / 8 cores = 4.6 minutes. A
`signoff run` in the work tree took 305 s on 8 cores (1804 s of CPU time). Two runs of the whole
`.ci/run` on fresh clones with an empty home took 17.4 and 13.8 minutes, almost all of it in
`signoff run`. There each simulation ran two to three times slower than in the work-tree run, for a
reason not found. All are inside the 30 minute aim.

## Documents

The design review with its cases and the tests that cover them is `doc/design_review.rst`, and
the design failures met along the way are in `doc/failures.md`.

The Python packages (numpy, scipy, control, matplotlib, pytest) are installed from PyPI as named
in `requirements.txt`.
