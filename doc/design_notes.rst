Design notes
============

These notes keep each failure met while the first transistor cut of Serlin was brought up at the
typical corner, with its cause and the fix. Every figure here comes from the schematic
(transistors with kit junction areas and estimated wire loads), from block testbenches run one
corner at a time with ``signoff sim CONFIG BENCH --corner C``, at tt unless a note names another
corner. The whole-IP figures are in the README, from the CI run named there.

Kit model
---------

- **Wide fingers.** A single 40 um PMOS finger passed about 1/8 of the current of eight 5 um
  fingers of the same total width, and NMOS fingers of 12 um to 20 um ran 27 % to 60 % high
  against split ones. The kit's MOS model is not valid there, so every finger is kept at 10 um or
  less (``w/ng``).
- **Drain-voltage sensitivity.** Long NMOS gain about 25 % of current from 0.2 V to 1 V of VDS
  even at L = 4 um, and weak-inversion units lose 5 % of mirror ratio over 0.2 V. Every mirror
  whose ratio sets a figure holds its drains alike (cascode or wide upper device).

Bias
----

- IGEN ran 9.5 % high and VICM 17 % off, because the copies sat at another VDS than their
  diodes. Wide upper devices now hold the lower drains equal; IGEN is 0.85 % high.
- The cascode-bias diode (1u/10u) was too weak and left VPC at 0.13 V; 2u/4u fixed it.
- The PTAT loop stayed disabled with IREF present, because the disable node's pull-down beat the
  IREF-derived pull-up. The pull-down is now 50 um long and the pull-up 5 uA.
- IB R_L came out 0.235 V at ss_cold and 0.411 V at ff_hot with L = 1 um in the delta-VGS pair,
  from DIBL between the diode (0.23 V VDS) and the wide device (0.65 V). L = 4 um gives 0.249 V
  and 0.399 V.

Control core
------------

- The generator law was 1.4 dB off because the follower shunt copies saw drain voltages of
  0.07 V to 0.6 V against 0.4 V to 0.6 V. Cascodes gated by VCTRL and VMID fixed it (0.06 dB).
- The VCTRL follower went into triode above 0.8 V with a minimum-length level shifter; a narrow
  0.3u/0.5u device fixed it.
- The divider was over 40 dB off with its pair A in strong inversion at the pin currents. The
  translinear pairs now take I/4 copies in weak inversion.
- Pair B sat in triode (COMMON at 35 mV). Short-channel pair A raised the gate level, and stacked
  diodes bias the cascodes.
- DIBL in weak-inversion pair B at unequal drains (0.3 V against 0.75 V) gave a 27 % ratio error;
  cascodes at equal density fixed it. The IN/4 mirror was 16 % off for the same reason at
  L = 4 um; 0.5u/8u units fixed it.
- The clamp drooped above ICLAMP because the minimum-length spill pair had unequal drains; a
  0.5u/2u pair fixed it.
- The I1 and I2 input copies sat at 0.34 V and 0.71 V; a matching stack diode evens them.
- A follower loop had 33 deg of phase margin; its pole capacitor went from 0.6 pF to 2.4 pF.
- The chain's gain folded back below VCTRL 0.23 V at tt (-22.9 dB at 0.2 V, -23.6 dB at
  0.23 V), and worse at ss_cold, because the NMOS follower put SCTRL one VGS below VCTRL and
  drove the shunt, its copy and a cascode into triode. At ff_hot the follower's level shift
  collapsed above 0.7 V and the law never reached the clamp. A unity buffer with NMOS and PMOS
  input pairs now forces SCTRL to VCTRL, and the cascodes take a fixed bias. The law is monotonic
  from 0.2 V to VDD at every corner.
- The first buffer could not pull below its tail node (SMID stuck at 0.41 V); a folded output
  stage that sums both pairs fixed it.
- The gate common mode drifted with VCTRL through the standing source's output conductance
  (L = 2 um), which moved Vov0. The source is now 16 um long with matching return devices.
- A 50 nA to 100 nA copy error through the cascodes' DIBL bent the law by about 0.2 dB;
  small amplifiers now hold each copy drain at its shunt drain (law error 0.27 dB to 0.07 dB).
- With exact tracking the slope rose to 111 dB/V; RV went from 640 um to 710 um of rppd.
- The buffer's output device sat in triode at ff_hot (loop gain 6, 30 mV of tracking error);
  a 16u/4u shunt and copy fixed it and cut the mismatch of the law.
- The buffer had 8 deg to 40 deg of phase margin with 0.5 pF of Miller capacitance alone;
  1.9 pF with 42 kOhm in series gives 72 deg or more at every corner.
- The Miller capacitor made a second loop around the buffer, so no single device cut broke the
  loop; 1 kOhm rppd resistors between SCTRL, SMID and the amplifier gates give the stability
  bench one cut each.
- The divider's output ran 8 % high. The IN/4 copy sat at 0.70 V of VDS against 0.37 V for its
  reference, worth 5.5 % in weak inversion; a cascode from a stacked diode and PMOS cascodes on
  the output mirror bring it to 1.4 %.
- The divider flattened near 6 uA at ff_hot because its common-node sink ran out of gate drive
  and the pair-B cascodes followed I2. A follower drives the sink, and the cascodes sit on a
  fixed bias.
- With 10 fixed seeds at tt the divider moved the whole law by 5.1 dB sigma of chain gain at
  VCTRL 0.55 V, 4.8 dB of it from translinear pair A (8u/0.13u, 3.8 mV of VT sigma a device in
  weak inversion, plus the halo VT's dependence on the 2 nm length spread). Pair A is now
  20u/4u on a lifting diode, and the IN/4 path, input mirrors, output mirror and clamp are
  larger; the divider's own sigma is 0.87 dB. Pair A at 80u/1u left GATE near 0.1 V and COMMON
  near 0.05 V, so the common-node sink had no headroom; a lifting diode fixed it. Pair A at 40u/2u
  or 10u/8u failed at ff_hot, where
  its VGS fell below 4 kT/q or it left weak inversion. The generator adds 1.7 dB sigma, which
  moves the law along VCTRL but not the ATP reading against gain.
- At ss_cold the divider could rest at zero current at power-up, because the cascode bias took
  its current from a branch that needs that bias. It now comes from the PMOS cascode branch.

Stage
-----

- The output common mode moved 40 mV between f = 1 and f = 0.5, because the VCN-side devices
  drained to VDD and DIBL at L = 0.5 um moved current away from the loads. The steered-off
  current now returns through a 1.65 kOhm dump resistor, so every steering drain sits at VCM
  (12 mV of shift left).
- Minimum-length steering devices put VCP near 1.14 V through body effect; L = 0.5 um brings it to
  0.95 V to 1.0 V.
- The tails ran 3.5 % (gm cell) and 11 % (DC pair) above ten times IBIAS, from DIBL in moderate
  inversion between the diode at 0.35 V and the tails at 0.42 V and 0.59 V; even 8 um long tails
  stayed 4 % and 8 % high. Every tail and the diode are now self-cascode pairs whose upper device
  holds the lower drain near 0.15 V (within 1 % at every corner, 1.02 % for the DC pair at
  ff_hot).

Converter
---------

- The first converter held only the current split, with its replica drains pinned at VREF. The
  stage's output conductance depends on f (zero at f = 1, largest near f = 0.5), so the stage's
  gain fraction fell 0.7 dB to 1.8 dB a stage below ISTEER/IT, about 5 dB over the chain. The
  replicas are now real half-stages with their own loads and DC pairs, servoed on their output
  voltage difference against ISTEER times a matched R_L. The gap is 0.17 dB or less at tt.
- The converter tails ran 24 % high: the ITC diode had 2 um fingers against 4 um in the tails, at
  another VDS. Equal fingers in strong-inversion 4u/16u units bring the ratio within 0.5 %.
- Amplifier 1's long NMOS input pair sat in triode under a PMOS diode load of 0.49 V, which left
  the loop open (-8 dB gap at 0.3 uA); weak-inversion 80 um PMOS loads (0.33 V) fixed it.
- Amplifier 1 had 3 mV to 4 mV of systematic offset at VCP = 1 V, because long NMOS here have an
  intrinsic gain of about 40. Level-shift followers and cascodes gated from XB bring it under
  0.4 mV.
- The reference current carried 2 % of error from a PMOS source into an NMOS sink at unequal
  VDS. Matched PMOS injectors at equal drain voltage with cascoded sinks replaced it.
- With accurate stage tails the gap rose over f to +0.29 dB at f = 0.2. The gm-cell device's
  drain conductance (about 0.2 mS with R_s) shunts a share of the signal that depends on the
  steering pair's total gm, which changes with f. A 10 kOhm rhigh between the replica tail nodes
  (2/g) copies this, and a replica reference load of 0.885 R_L removes the offset it brings.
  The gap is now within 0.08 dB at tt.
- The replicas' mismatch at f = 0.06 was 1.67 dB sigma a stage, led by the replica load
  resistors and the replica DC pairs, whose signal is only e f VRL. Raising e from 0.5 to 0.8
  and the replica loads to four times the area gives 0.89 dB. e = 1 was dropped because the
  finite difference then bends the gap by 0.23 dB. DC-pair tails built from 8u/32u units ran
  15 % high against the 4u/16u diode, and amplifier 1 at four times the area lost phase margin
  (58 deg at 2.5 uA), so both were dropped.
- The VCP and t loops crossed unity at the same frequency and had 26 deg and 30 deg of margin at
  4.5 uA. Amplifier 3's tail is now 0.1 uA and amplifier 1's 4 uA (69 deg and more).

Converter at the corners
------------------------

The gap between a stage's gain fraction and ISTEER/IT still misses the 0.25 dB of row
replica_gap at ss_cold (0.63 dB), ss_hot (0.42 dB) and ff_hot (0.91 dB), and with it the ATP rows
at ss_cold and ff_hot. Three attempts are recorded, each run with the converter bench fed by the
bias block (``signoff sim ... converter_gap --corner C``, schematic):

1. Voltage-mode replicas with their own loads and DC pairs (see above): tt 0.17 dB, corners not
   yet run.
2. Accurate stage tails, XRX = 2/g between the replica tails, XRLY = 0.885 R_L and e = 0.8: tt
   0.074 dB, ss_cold 0.63 dB, ff_hot 0.91 dB (from 1.41 dB and 1.39 dB).
3. Headroom and drain-voltage variants (replica drains held at VCM, sinks of x12 to x15 that lift
   both replica drains, XRX removed, e = 0.6): none held at every corner without costing tt, so
   the converter was left as in attempt 2.

Two causes are known. Above the clamp at ff_hot (f = 0.97) replica A's drain falls to
VCM - 0.4 f VRL, its steering device enters triode, XRX then carries about 13 uA between the
replica tails, and amplifiers 1 and 3 rail. Lifting both replica drains by 0.1 f VRL removes this
jump but shifts the replica common mode and costs 0.07 dB to 0.09 dB at tt. The constant offsets
at the corners keep their pattern without XRX and at e = 0.6, so they do not come from the trim,
the finite difference or the mirrors; the gm-cell drain conductance of the 0.13 um input device
follows the corners differently from the rhigh XRX, and a MOS copy of it is the next step.

Offset loop
-----------

- The integrator had 3 mV of systematic offset because its NMOS output mirror ran at other VDS on
  its two sides; wide upper devices leave 0.3 mV to 1 mV.
- The negative correction range was 34 mV at ss_cold, because the off-side tail lost current at
  low VDS at full steering. VREF's added drop went to 0.33 V and the tails to 3 x IOL (61 mV).
- The DC return ran 19 % above the pair's average with its reference at 0.74 V of VDS. A device
  gated from VREF now holds the reference at the pair's tail voltage (within 2 %).
- Settling from power-up was slew-limited at 15 us; the OTA current went to 165 nA with added
  degeneration to keep its gm (11 us).

Offset loop recovery
--------------------

The recovery from a long dwell at minimum gain was run outside CI with ``make windup``
(``signoff sim signoff/serlin.toml windup --corner tt --samples 4``, schematic): VCTRL at 0.9 V,
0.2 V for 0.3 ms, then 0.9 V again. In four mismatch samples the output offset stayed within
4.5 mV through the dwell, so the integrator did not reach its bound, and the output settled
within 25 mV (differential) and 10 mV (common mode) 9.0 us to 13.8 us after the step back. This
is slightly over the 10 us at which a hold below f = 0.35 would be reconsidered; the time is set
by the chain's common-mode step, not by wind-up.

ADC load
--------

- The transmission gate's on-resistance came out 2 kOhm with 40 um fingers (see wide fingers
  above); 5 um fingers give 96 Ohm at tt and 276 Ohm at ss_hot.

Testbenches
-----------

- The ATP bench lost its reading between analyses, because ngspice keeps vectors in the plot of
  the analysis that made them. Each reading is now kept in a shell variable before the next
  analysis.
- A failed ``meas`` keeps its old value in ngspice, so block benches preset and check each
  measure and quit with an error when it fails.
- The TEST-open figure (a few uV, printed in mV) was refused as lacking its unit prefix; the
  bench now declares it as printed.
- An early offset-loop bench had two bias instances sharing one IREF source, which halved every
  bias current; each instance now has its own source.

Benches and run time
--------------------

These notes come from the corner and crossing work that followed the first cut. Figures are from
the schematic, run with ``signoff sim`` one bench at a time unless a note says otherwise.

- The whole ``signoff run`` on a clean clone ended SIGNOFF FAIL after 1913 s, because all four
  chain runs hit their 20 minute limit. A 10 us piece of the chain deck took 98 s with a 2 ns
  largest step and reltol = 1e-4, 47 s with 5 ns and the default reltol, and 8 s with the ADC
  clock stopped, so the clock's edges set the step count. The chain record is now 34 us (tone at
  0.9 V from 20 us to 24 us, step to 0.2 V at 24 us, tone at 0.2 V from 30 us to 34 us), with a
  5 ns step and the default reltol. At tt it took 165 s against 342 s with the tight settings,
  and the tone gains agreed within 0.012 dB (37.966 against 37.954 dB, -35.718 against
  -35.730 dB, scratch runs of the same deck).
- The start-up figure read a 100 mV tail of 40 us as settled at about 21 us, because its final
  window ended 6 us past the limit and nothing checked that the output was flat there. The
  figure now refuses a final window from which either mean could still move by half its
  tolerance. The remaining move is the last slope times a decay time taken from the slopes of
  the window's two halves, and never less than 40 us where the slope does not fall. A plain
  slope test failed the tt chain, whose output was still recovering (1.3 mV at 20 us, 2.5 us
  decay) from the converter's late t-loop settling.
- The power bench took 17 minutes in the whole run on a 40 us clocked record. The ADC clock runs
  from its own supply and draws no charge from the outputs with no signal, so the switch is now
  held in track and the record is 24 us (9 s at tt, 2.432 mW as before).
- The HD3 bench took 9 minutes. With the switch held in track it takes 90 s at tt, and the
  sampling image at fclk - fin, which fell in the third-harmonic bin, is gone from the figure.
- The AC and noise benches printed a plausible figure around a false operating point when
  ngspice fell back to a transient op (a gain of -185 dB at ss MOS, 1.32 V, -40 C). Each of them
  now has a post step that fails the run when its log shows 'source stepping failed' or
  'Transient op started'.
- The stability bench dropped a loop whose gain never reached 1. Each loop now carries the sign
  and the low-frequency gain it must have, and the bench prints every loop's gain around the
  loop. The overdrive loop is positive feedback with +0.459 at tt and must stay below 1 (6.8 dB of
  margin).
- The -3 dB edges were taken from the sweep's peak. They are now taken 3 dB below the gain at
  4.092 MHz.
- A reversed offset correction stopped the offset-range bench with an error, which a planted
  fault cannot count as caught. The bench now prints a correction of the wrong sign as a
  negative range. Swapping the correction pair's gates still fails the operating point, which
  the bench refuses, so the planted circuit fault is an undersized correction tail instead
  (20.6 mV to 37.9 mV of range at the four corners against the 40 mV of the row).
- The ATP copy in the test mux ran 8u/2u PMOS from weak into strong inversion over the range, so
  its VT offsets did not cancel in the ATP ratio: 60 log10 of the copy ratio at f = 0.05 against
  f = 1 spread from -0.27 dB to 0.48 dB over 10 seeds. The copy is now 32u/8u at the same
  density with 80u/0.5u cascodes, and the spread is -0.05 dB to 0.15 dB (``signoff sim
  signoff/serlin.toml test_mux_open --corner tt --samples 10``). The bench now sweeps the copy
  over the steered range of each corner, up to about 0.5 V on ATP, instead of fixed currents
  that ran ATP out of range at ss_cold.
