# Serlin

Serlin is a dB-linear IF variable-gain amplifier for a GPS L1 receiver, built from sg13_lv MOS,
rhigh, rppd and cap_cmim devices of IHP SG13G2 at 1.2 V. It takes the mixer's 4.092 MHz
differential IF through 1 kOhm and drives a 0.5 pF ADC sampling input. One control voltage,
VCTRL from 0.2 V to 0.9 V, sets the gain in dB linearly over more than 48 dB. Three identical
current-steering stages share one control law, formed by an all-NMOS generator as the Taylor
ratio (1+x)^2/(1-x)^2 of VCTRL, and a gm-C loop holds the output offset. With TEST high, a test mux
copies the steered control current into an on-chip resistor at ATP, so a tester can predict the
gain law from DC readings alone.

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

RESULTS_TABLE

## Tools

The project needs, on the machine:

- `signoff`, the sign-off command. It runs the benches at every locked corner and holds each
  figure to the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off;
  SIGNOFF OPEN means every miss is on the open list `signoff/pending`.
- ngspice with OSDI, and the IHP SG13G2 PDK under `$PDK_ROOT`.
- Python 3 with numpy, scipy and pytest (`make setup` installs them from `requirements.txt`).

## Use

Each of these does its own set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make chain` | the main job: the whole chain from a supply ramp at the typical corner, printing its tone gains at VCTRL 0.9 V and 0.2 V, their span and the start-up time |
| `make test` | the tests of the measurement code |

`make signoff` runs `signoff run signoff/serlin.toml`, every row at every corner. `make BENCH`
runs one bench at one corner (`make noise CORNER=ss_hot`). `make windup` runs the offset loop's
recovery from a long dwell at minimum gain, which is too long for CI. CI (`.ci/run`) installs what
it uses, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints the
open items.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block; the top level `serlin.sp` |
| benches/ | ngspice testbenches, the bench-side ADC load, measurement helpers in Python |
| signoff/ | `serlin.toml`, the copy of the locked limits, the open items `pending` |
| tests/ | pytest tests of the measurement helpers |
| doc/ | design notes and the design review |
