# Serlin

Serlin is a dB-linear IF variable-gain amplifier for a GPS L1 receiver, built from sg13_lv MOS,
rhigh, rppd and cap_cmim devices of IHP SG13G2 at 1.2 V. It takes the mixer's 4.092 MHz
differential IF through 1 kOhm and drives a 0.5 pF ADC sampling input. One control voltage,
VCTRL from 0.2 V to 0.9 V, sets the gain in dB linearly over more than 48 dB. IREF is an input:
10 uA sunk into the pin from an accurate current source. The law's position on VCTRL follows
IREF, and every figure here is at 10 uA. Three identical
current-steering stages share one control law, the Taylor ratio (1+x)^2/(1-x)^2 of VCTRL formed
by NMOS square-law devices in the generator, and a gm-C loop holds the output offset. With TEST
high, a test mux copies the steered control current into an on-chip resistor at ATP, so a tester
can predict the gain law from DC readings alone.

```
               IREF      TEST    OFFLOOP
                |          |        |
              [bias]----- bias currents to every block
                |
  VCTRL --> [generator] --I1,I2--> [divider] --ISTEER--> [converter] --VCP,VCN--+
                                        |                                       |
                                        +--ICOPY--> [test_mux] --> ATP          |
                                                                                |
  VINP/VINN --> [input_coupling] --> [stage] --> [stage] --> [stage] --> VOUTP/VOUTN
                                          ^                       |
                                          +---- [offset_loop] <---+
```

## Results

Figures from the CI run of commit 5d73ceb (`.ci/run` on a clean clone with an empty HOME, 2026-12-24). The source column gives the netlist that signoff simulated for the row:
schematic (every block as transistors with kit junction areas and estimated wire loads),
schematic with the control core extracted (the generator and divider from their layouts,
C-only, the other blocks as schematics), or configured (a bench's own netlist). Sampled rows
are at tt, over fixed-seed mismatch.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Source | signoff |
|---|---|---|---|---|---|---|---|---|
| gain_low | <= -21 | dB | -36.16 | -33.27 | -35.37 | -25.08 | schematic, control core extracted | pass |
| gain_high | >= 27 | dB | 38.58 | 41.18 | 40.29 | 35.81 | schematic, control core extracted | pass |
| linearity | <= 1 | dB | 0.2715 | 0.2029 | 0.25 | 0.0508 | schematic, control core extracted | pass |
| passband_low | <= 200 | kHz | 54.5 | 41.96 | 47.56 | 74 | schematic, control core extracted | pass |
| passband_high | >= 20 | MHz | 54.93 | 36.63 | 47.99 | 84.75 | schematic, control core extracted | pass |
| noise | <= 15 | nV/rtHz | 6.315 | 6.022 | 6.796 | 6.424 | schematic, control core extracted | pass |
| offset | >= -25 and <= 25 | mV | -8.79 to 11.3 (mean +- 3 sigma of 30) |  |  |  | schematic, control core extracted | pass |
| atp | <= 0.75 | dB | 0.3054 | 1.184 | 0.4126 | 1.109 | schematic, control core extracted | fail, listed as open |
| power | <= 3.2 | mW | 2.449 |  |  |  | schematic, control core extracted | pass |
| linearity_typical | <= 0.4 (stretch) | dB | 0.2715 |  |  |  | schematic, control core extracted | stretch, printed |
| hd3_high_gain | <= -40 (stretch) | dBc | -43.5 | -37.97 | -45.11 | -42.71 | schematic, control core extracted | stretch, printed |
| hd3_low_gain | <= -40 (stretch) | dBc | -19.15 | -15.54 | -21.04 | -21.69 | schematic, control core extracted | stretch, printed |
| function_typical | >= 48 | dB | 70.31 |  |  |  | schematic, control core extracted | pass |
| function | >= 48 | dB | 70.31 | 69.1 | 72.37 | 90.92 | schematic, control core extracted | pass |
| startup | <= 40 | us | 9.799 | 16.46 | 13.23 | 7.072 | schematic, control core extracted | pass |
| stability | >= 45 | deg | 54.93 | 61.58 | 57.72 | 49.22 | schematic, control core extracted | pass |
| model | <= 0.5 | dB | not measured |  |  |  |  | fail, listed as open |
| clamp_tracking | <= 0.75 | dB | 0.3054 | 1.184 | 0.4126 | 1.109 | schematic, control core extracted | fail, listed as open |
| replica_gap | <= 0.25 | dB | 0.07393 | 0.6336 | 0.4225 | 0.9124 | schematic | fail, listed as open |
| amplifier_offset | <= 0.1 | % | 0.04572 | 0.2537 | 0.009548 | 0.1157 | schematic | fail, listed as open |
| adc_switch | <= 1000 | Ohm | 95.85 | 139.2 | 275.9 | 67.46 | configured | pass |
| correction_range | >= 40 | mV | 87.19 | 60.84 | 87.66 | 78.28 | schematic | pass |
| steer_fraction_high | >= 0.5 |  | 0.8985 | 0.8906 | 0.8955 | 0.8956 | schematic, control core extracted | pass |
| test_open | <= 1 | mV | 0.0002794 | 3.304e-05 | 0.00138 | 0.004962 | schematic | pass |
| gain_high_mismatch | >= 27 | dB | 38 to 38.9 (10 samples) |  |  |  | schematic, control core extracted | pass |
| gain_low_mismatch | <= -21 | dB | -42.5 to -30.4 (10 samples) |  |  |  | schematic, control core extracted | pass |
| atp_mismatch | <= 0.75 | dB | 0.845 to 4.31 (10 samples) |  |  |  | schematic, control core extracted | fail, listed as open |
| linearity_mismatch | <= 1 | dB | 0.136 to 0.768 (10 samples) |  |  |  | schematic, control core extracted | pass |
| control_startup | <= 3 | % | 0 | 0 | 0 | 0 | schematic, control core extracted | pass |

Rows function and function_typical read the 0.2 V tone 6 us after the VCTRL step (the chain
bench steps VCTRL from 0.9 V to 0.2 V at 30 us and reads 36 us to 40 us), before the gain has
settled, so they are not the gain span; the settled span is gain_high less gain_low. Row startup
times the differential output's DC level and common mode, with VCTRL at 0.9 V; at ff_hot the
gain settles later than that.

The misses are listed with their figures in `signoff/pending`, which CI prints. The converter's
gap between the stages' gain fraction and ISTEER/IT moves at ss_cold (amplifier 1's offset) and at
the hot corners (an additive error not yet found), which moves the ATP prediction at ss_cold and
ff_hot, and its mismatch at small f is common to the three stages, which ATP does not see. The
gain law and the ATP prediction error at every corner, from the same CI run, are plotted in
`doc/gain_law.png`, which `make plots LABEL="..."` regenerates with `doc/plot_gain_law.py` from
the last whole run.

The blocks' shortest benches and the whole-chain gain, ATP, band and noise rows were also run at
five crossings of the specification's ranges (`make crossings`): ss_cold_hv (ss, 1.32 V, -40 C,
wcs passives), ff_hot_lv (ff, 1.08 V, 85 C, bcs), ss_cold_bcs (ss, 1.08 V, -40 C, bcs),
ss_hot_bcs (ss, 1.08 V, 85 C, bcs) and ff_hot_wcs (ff, 1.32 V, 85 C, wcs). The figures are in
`doc/crossings.rst` and the design notes. The gain, passband and noise rows hold at every
crossing; ATP misses at ss_cold_hv, ff_hot_lv and ss_cold_bcs. ATP also fails at ff, 1.32 V and
-40 C with bcs passives (fast and cold, not among the crossings run; seen in a one-off run, at
VCTRL 0.2 V, as at ss_cold).

### Control-core layout

The generator and the divider are drawn by `layout/generator.py` and `layout/divider.py` from
the kit's PCells and pass DRC, LVS and a C-only extraction in `signoff/generator.toml` and
`signoff/divider.toml`. The whole-chain rows simulate their extracted netlists.

| Block | Area (um2) | Picture |
|---|---|---|
| generator | 54481 | `doc/generator_layout.png` |
| divider | 28730 | `doc/divider_layout.png` |

### Run time

The CI run of commit 5d73ceb (`.ci/run` on a clean clone with an empty HOME, on this machine
with 8 cores, 2026-12-24) ended green: SIGNOFF PASS for the generator and the divider and
SIGNOFF OPEN for `serlin` and `serlin_crossings`, whose misses are all in `signoff/pending`. It took
2304 s of wall time and 15102 s of CPU time (252 CPU-minutes), against the targets of 25 minutes
of wall time and about 100 CPU-minutes, so the targets stay open (`ci_time` in
`signoff/pending`). The whole-chain benches take most of it. Summed wall time of each bench's runs
in that CI run, with the machine shared by every run at once:

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| linearity | 14 | 5311 | 587 |
| chain | 4 | 2818 | 718 |
| stability | 4 | 1830 | 755 |
| atp | 14 | 1698 | 195 |
| offset | 30 | 1256 | 51 |
| hd3 | 4 | 449 | 133 |

Later CI runs, with only documents and open-item texts changed since 5d73ceb, ended the same way
with the same figures: commit 67098dc in 2490 s of wall time and 16770 s of CPU time (280
CPU-minutes), commit 90ceeb3 in 2887 s and 19823 s (330 CPU-minutes).

## Tools

The project needs, on the machine:

- `signoff`, the sign-off command. It runs the benches at every locked corner and holds each
  figure to the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that every miss is on the open list `signoff/pending`, so the design is not
  signed off.
- ngspice 45 with OSDI, and the IHP SG13G2 PDK under `$PDK_ROOT`.
- Python 3 with numpy, scipy and pytest (`make setup` installs them from `requirements.txt`), and
  the klayout Python module for the layout scripts.

## Use

Each of these does its own set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make chain` | the main job: the whole chain from a supply ramp at the typical corner, printing its tone gains at VCTRL 0.9 V and 0.2 V (the 0.2 V tone read before the gain settles), their difference and the settling time of the output's DC level |
| `make test` | the tests of the measurement code |
| `make layout` | the generator and divider GDS from their scripts, in `build/gds` |
| `make signoff` | `signoff run signoff/serlin.toml`, every row at every corner |
| `make BENCH CORNER=C` | one bench at one corner (`make noise CORNER=ss_hot`) |
| `make crossings` | the blocks' shortest benches and the whole-chain rows at the crossings, written to `doc/crossings.rst` |
| `make windup` | the offset loop's recovery from a long dwell at minimum gain, too long for CI |
| `make plots LABEL="..."` | the gain-law figure from the last whole run |

CI (`.ci/run`) installs what it uses, runs `make test` and `make layout`, runs `signoff run` on
each configuration in `signoff/` and prints the open items.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block; the top level `serlin.sp` |
| benches/ | ngspice testbenches, the bench-side ADC load, measurement helpers in Python |
| signoff/ | `serlin.toml`, `serlin_crossings.toml`, `generator.toml`, `divider.toml`, the crossing corners, the copy of the locked limits, the open items `pending` |
| layout/ | the generator and divider layout scripts and their picture scripts |
| tests/ | pytest tests of the measurement helpers, and the planted faults in `tests/faults/` |
| doc/ | design notes, the design review, the crossing figures and the results-table generator |
