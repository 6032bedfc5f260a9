# Dauro

Dauro is the optical receiver front end of a 1 Gb/s plastic-fibre automotive port on IHP SG13G2,
built from 1.2 V sg13_lv MOS only. It takes the current of an integrated silicon photodiode and
gives a limited differential NRZ signal for clock recovery. What sets it apart is input
photocurrent compression: an NMOS shunt at the TIA input, under a control loop, diverts the
photocurrent above a threshold so that the TIA does not saturate up to 1.5 mA peak-to-peak.

```
 VPD --|<-- in --+--[Rf]--+-- out ------------+--> eq: pre-stages + degenerated pair --> la: coupling, 4 stages --> outp/outn
 photodiode      |  tia   |                   |        ^ ref_f                          ^ la_dcoc             50 fF
                 |        |                   |        |                                |
                 +--MS----|---- g <-- drive(out, vc)   tia_rep --> ref (and ref_f)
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

RESULTS_TABLE

The four corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, passives wcs), ss_cold (1.08 V,
-40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). The function row also runs ten fixed-seed mismatch
samples at tt, untrimmed.

NOISE_RECORD

## Blocks

| cell | view | ports | contents |
|---|---|---|---|
| `bias` | xschem | ibias vbn vbp vdd vss | mirrors from the 100 uA bench current, RC-filtered outputs |
| `tia` | xschem | in out vbp vdd vss | M1, MP load, Rf |
| `shunt` | xschem | in out vc g vbn vdd vss | MS and its drive, and the ML branch that lowers the TIA's gain as `vc` falls |
| `tia_rep` | xschem | ref ref_f vc vbp vdd vss | 1/8 dark replica of the TIA with a 1/8 ML branch, and the low-pass `ref_f` |
| `peakdet` | xschem | sig pk vbn vbp vdd vss | level shift, minimum detector, hold capacitor, droop source |
| `ota5t` | xschem | inp inn out vbn vdd vss | five-transistor OTA |
| `eq` | xschem | inp inn outp outn vbn vdd vss | two pre-stages, degenerated pair with Rs and Cs, constant-gm tails |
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

Errors compare the sent bits with the differential output sampled mid-UI over the last two
pattern periods, with the sampling phase taken from the zero crossings and the latency from the
best match. The polarity is fixed (light is a positive output), never searched. pwd_pct is the
largest |run width - n UI| at the zero crossings, settle_us ends when `vc` stays within 2% of its
final step (the mean over the last pattern period). The measurement code is `dauro/measure.py`,
with its tests in `tests/`. Block benches used while designing are in `benches/blocks/`.

CPU_RECORD

## Documents

The design review with its cases and the tests that cover them is `doc/design_review.rst`, and
the design failures met along the way are in `doc/failures.md`.

The Python packages (numpy, scipy, control, matplotlib, pytest) are installed from PyPI as named
in `requirements.txt`.
