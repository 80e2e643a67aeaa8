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
  its VGS fell below 4 kT/q or it left weak inversion. The generator adds 2.0 dB sigma, which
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

Two further attempts followed the review of the first cut (``signoff sim signoff/serlin.toml
converter_gap --corner tt,ss_cold,ss_hot,ff_hot`` and the same for ``atp``, schematic, run
2026-12-23). Neither landed; the converter stays as in attempt 2.

4. Current-mode reference: 7 ISTEER into XA and out of XB, both drains held at VCM, in place of
   the transresistance reference. With the same XRX the gap bent to -1.64 dB at f = 0.5 at tt,
   so the voltage-mode reference was kept.
5. A two-stage amplifier 1 (NMOS followers, a cascoded 80u/8u NMOS pair with a PMOS mirror, and a
   PMOS output stage of 16 uA with a 10 pF Miller capacitor and zero resistor), so that VCP moves
   no drain of the input pair or its mirror. Its systematic input offset at tt fell to 17 uV to
   30 uV over f = 0.06 to 0.97 (2.6 uV to 6 uV with a low-voltage cascode mirror), against
   0.10 mV to 0.59 mV for the landed amplifier. The gap became flat within 0.12 dB over f at
   ss_cold (-0.27, -0.20, -0.32, -0.30 and -0.31 dB at f = 0.06, 0.2, 0.5, 0.9 and 0.97), so
   there the 1/f term was the amplifier's. It did not move at the hot corners: ss_hot 0.42,
   0.43, 0.25 and 0.32 dB and ff_hot 0.75, 0.66, 0.41 and 0.53 dB at f = 0.06 to 0.9, and at
   f = 0.97 the operating point failed at both (VCP 1.31 V at ff_hot). ATP read 0.331 dB at tt,
   0.411 dB at ss_hot and 2.26 dB at ff_hot (from 0.88 dB), where the gain at VCTRL 0.9 V fell
   from 35.8 dB to 33.5 dB because the higher-gain servo rails before the clamp; at ss_cold the
   ATP bench's operating point failed.

Amplifier 1 alone (bench converter_amplifier, row amplifier_offset: its inputs at the converter's
V(XB), its output held at the converter's VCP, ``signoff sim ... converter_amplifier --corner
tt,ss_cold,ss_hot,ff_hot``, schematic, 2026-12-23) has these input offsets at f = 0.06, 0.2, 0.5
and 0.9: tt 0.10, 0.25, 0.44 and 0.59 mV; ss_cold 0.44, 0.55, 0.72 and 0.93 mV; ss_hot 0.03,
0.21, 0.47 and 0.75 mV; ff_hot -0.32, -0.11, +0.17 and +0.39 mV. At f = 0.06 that is 0.046 %,
0.254 %, 0.010 % and -0.116 % of IT, against the 0.1 % that the design rule allows for an error
that does not scale with f. At ss_cold it explains the gap's move at f = 0.06 (about 4 % of f,
0.36 dB), as attempt 5 showed. At ff_hot it has the other sign (-0.17 dB at f = 0.06), so the
+0.5 dB to +0.75 dB seen there comes from an error of about +0.25 % of IT elsewhere, which the
amplifier's offset had partly hidden. A probe of the converter alone with ammeters in each branch
(scratch deck, tt and ff_hot) puts the reference current within 0.12 % of 16 ISTEER, so that
error lies in how the replica difference stands for the stage's small-signal steering at small f
and 85 C. The next step is to compare the stage's small-signal fraction with the replica
difference branch by branch at f = 0.06 and ff_hot. Rows atp, replica_gap, clamp_tracking and
amplifier_offset stay listed with their figures.

- Design failure, attempt 5: the Miller zero resistor, an rppd, first sat between G2 and the
  capacitor. Its substrate terminal on the high-impedance node G2 left ngspice's operating point
  unsolved at ss_cold (gmin and source stepping failed at f = 0.06); with the resistor on the
  output side of the capacitor the same circuit solved at once.

Crossings
---------

``make crossings`` ran each block's shortest bench and the whole-chain gain, ATP, band and noise
benches at the five crossings (ss MOS at -40 C and 1.32 V with wcs passives, ff MOS at 85 C and
1.08 V with bcs passives, ss MOS with bcs passives at -40 C and 85 C, ff MOS at 1.32 V with wcs
passives), on commit 5d73ceb in a clean clone (2026-12-24, 558 s of wall time). It exited
non-zero because converter_gap, converter_amplifier and atp miss their rows there. Every figure is
in ``doc/crossings.rst``, which ``doc/crossings_table.py`` writes from that run; the control core is
extracted in the whole-chain benches, and the other blocks are schematics.

- Met at every crossing: gain_low (worst -24.71 dB at ff_hot_lv), gain_high (worst 36.09 dB),
  passband_low (worst 73.4 kHz), passband_high (worst 37.1 MHz), noise (worst 7.42 nV/rtHz),
  steer_fraction_high, correction_range (worst 61.6 mV), test_open, adc_switch and
  control_startup. The generator law error stays within 0.126 dB to 0.194 dB.
- The operating point solves at ss_cold_hv, where the first cut fell to a false state, and stage
  1's t - source is 0.211 V there.
- Missed, as at the locked corners: atp (1.65 dB at ss_cold_hv, 1.38 dB at ff_hot_lv and 1.11 dB
  at ss_cold_bcs), clamp_tracking (worst 3.02 dB at ff_hot_wcs), replica_gap (0.53 dB to 1.31 dB)
  and amplifier_offset (worst 0.304 % of IT at ss_cold_bcs). ss_cold_hv and ff_hot_wcs are rows
  of ``signoff/serlin_crossings.toml``; the others are listed with row atp_crossing in
  ``signoff/pending``.

Offset over mismatch at the other corners
-----------------------------------------

The offset row's 30 seeds were run once at ff_hot and ss_cold as well (``signoff sim
signoff/serlin.toml offset --corner ff_hot,ss_cold --samples 30``, a29e228, 2026-12-23). The
output offset spread from -4.3 mV to 10.6 mV (sigma 3.91 mV) at ff_hot and from -7.0 mV to
6.4 mV (sigma 4.23 mV) at ss_cold, and mean +- 3 sigma stays within -12.1 mV to 13.3 mV against
+-25 mV. The fall of the offset loop's gain at ff_hot (64 dB to 45 dB at 0.9 V) was not
investigated further.

Mismatch budget of the ATP prediction
-------------------------------------

ATP reads a copy of ISTEER, so every error that moves ISTEER itself (generator, divider ratio)
moves gain and ATP alike and cancels. What remains is each error between ISTEER and a stage's
gain fraction, which three stages share, and the error of the copy. One line a source; each
figure is from a 10-seed run at tt (``signoff sim CONFIG BENCH --corner tt --samples 10``,
2026-12-23), schematic unless marked.

=============================  ======================  ==============================================
Source                         Estimate                10-seed figure
=============================  ======================  ==============================================
Converter replicas (pairs,     0.8 dB a stage at       gap sigma 0.891 dB (f = 0.06), 0.541 dB (0.2),
loads, DC tails, amplifier 1)  f = 0.06, as 1/f        0.361 dB (0.5), 0.259 dB (0.9) a stage;
                                                       three stages share it (converter_gap)
Test-mux ATP copy              0.2 dB before its       copy spread sigma 0.043 dB, worst 0.143 dB
                               enlargement             (test_mux_open)
Divider splitter copy          weak-inversion          copy spread sigma 0.022 dB, worst 0.073 dB
(ICOPY against ISTEER)         splitter, 3 VT offsets  (divider_ratio, extracted divider)
Divider ratio                  moves ISTEER, cancels   centre error sigma 1.16 dB (extracted); not in
                                                       the ATP error
Generator                      moves ISTEER, cancels   2.0 dB sigma of law shift at VCTRL 0.55 V
                                                       (generator_law, 2026-12-24); not in the ATP
                                                       error
=============================  ======================  ==============================================

The converter's share, about three times its gap difference between f = 0.06 and f = 0.9, leads
by far, and matches the atp_mismatch row (worst 4.31 dB of 10 seeds in the CI run of 5d73ceb). The
copies add under 0.05 dB sigma. Cutting the replica error needs the replica signal e f VRL raised
at small f or the replica difference taken without the standing currents; within 3.2 mW neither
has been built (three recorded converter attempts above), so the row stays listed.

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
- The chain's start-up figure gave no value at ss_cold and ss_hot in a whole run of the landed
  design (2026-12-23), because the output still recovered in the high tone window (20 us to
  24 us). The differential output swings by 20 mV to 45 mV once the gain rises (near 7 us at tt,
  13 us at ss_cold) and the offset loop nulls it in about 10 us. Part of the delay was the t
  loop: from 0 V its 0.1 uA tail slewed XC3 at 12 mV/us at ss_cold and VG3 was still 0.1 V short
  at 40 us (scratch transient of bias and converter). XC3 is now split between the rails (2.75 pF
  to VSS, 2.25 pF to VDD), so the supply ramp leaves VG3 within 0.1 V of its final value, and in
  the same transient VG3 came within 10 mV of its 40 us value by 20 us at ss_cold. The record is now 40 us (high tone from 26 us to 30 us, low
  tone from 36 us to 40 us).
- The HD3 bench's 0.5 ns step gave the same figures as a 2 ns step within 0.02 dB at tt
  (-43.49 against -43.50 dBc, -19.12 against -19.14 dBc, scratch run of the same deck), in 69 s
  against about 400 s, so it now runs at 2 ns.
- The linearity bench spends about 7 s on each of its 36 operating points (2027 Newton
  iterations, because the plain iteration never converges from zero and dynamic gmin stepping
  takes the rest). Fewer points were tried on stored records and read the error 0.05 dB to
  0.25 dB lower, because the central 40 dB window then starts and ends at other points, so the
  36 points stay. A solver setting that tried source stepping first (gminsteps=5) halved the
  time but failed the operating point at ss_cold, so it was dropped.
- In the CI run of a29e228 the whole run took 2594 s of wall time and 288 CPU-minutes, against
  25 minutes and 100 CPU-minutes. The chain took 876 s to 918 s a corner and linearity up to
  772 s a run, with every run sharing the machine. The chain took 165 s at tt alone before the
  generator and divider were simulated from their extracted netlists (the generator's alone holds
  1840 capacitors); the share of the extraction in the slowdown was not measured. The targets
  stay open.

Generator at the corners and crossings
--------------------------------------

Figures are from ``signoff sim ... generator_law`` on the schematic unless a note says
otherwise. The crossings are run with ``signoff/crossings/crossings.toml``.

- The first cut's law moved with the supply: at ss_cold gen_db at 0.9 V was 44.7 dB at 1.08 V
  and 33.1 dB at 1.32 V, and 7.7 dB apart at ff_hot. XMUNIT, the unit copy of IGEN
  (L = 2 um), had its drain on PBIAS, which follows VDD, so the unit current and every PMOS
  unit rose 7 %, and VMID and Vov0 with them. The 1:1 PMOS mirror of the overdrive loop also
  had unequal drains, and the copied RV current fell 15 %. The IGEN copies are now cascoded,
  every PBIAS unit has a low-voltage cascode (PCAS), XPINJ replaces the NMOS sink at VG4, the
  pair drains are cascoded, and one copy of the reference shunt feeds RG1 and RG2 in series
  with a small amplifier holding their midpoint GCM at VG0. The law now moves by 0.27 dB at
  most between 1.08 V and 1.32 V (ff_hot at 0.9 V).
- With the control shunt's standing source at 3.3 uA, only 1 uA was left in the shunt at
  VCTRL 0.9 V at ff_hot, and the control buffer's loop gain fell to 31. XPSCTRL is now
  100u/12u (5.5 uA), and the loop gain is 178 or more.
- The reference shunt had the same fault at the other end of the range. XRV takes about
  1.9 uA from SMID at VCTRL 0.2 V, which left 1.4 uA of XPSMID's 3.3 uA in the shunt and FMID at
  0.13 V at ff_hot. The reference buffer's loop gain fell to 41 there, and its phase margin was
  42 deg at tt and 43 deg at ss_hot (stability bench, control core extracted). XPSMID and XPR2
  are now 100u/12u (5.5 uA), as XPSCTRL, and the bench probes the reference buffer at 0.2 V,
  0.55 V and 0.9 V. Its loop gain is 208 or more and its phase margin 52 deg or more at the
  four corners (CI run of 5d73ceb). Run outside CI at ss_cold_hv, the 0.2 V deck found no
  operating point (gmin and source stepping failed) and ngspice's transient operating point left
  VCP at 0.57 V. The same netlist solved at once at 0.18 V to 0.25 V, and a 30 us transient from
  that state returned VCP to 1.09 V, so the circuit does not rest in that state.
- With 42 kOhm Miller-zero resistors, gm1 RZ exceeded 1 where both input pairs conduct, so at
  ss_cold and VCTRL 0.40 V to 0.50 V the buffer's loop gain had a shelf of 1.1 to 1.2 from
  2 MHz to 16 MHz and crossed unity again at -18 to -23 degrees. The stability bench took only
  the first crossing. The resistors are now 25 kOhm (the shelf peaks at 0.57), and the bench
  now fails a loop that returns to unity after its crossing.
- The law pivots about VCTRL = 0 with the rppd corner, so with k = 0.95 and IN = IT/4 the gain
  at 0.9 V fell to 26.9 dB at ff MOS, 1.32 V, 85 C with wcs passives. IN is now 0.3 IT and
  k is 1.14 per volt (RV 700u), which put the clamp inside 0.9 V at every corner and crossing
  and keep the gain at 0.2 V 3 dB or more under -21 dB (ff_hot -24.6 dB, ff_hot_lv -24.2 dB,
  schematic, generator branch).
- The control buffer's n and p pairs carry equal current at 0.567 V (tt), 0.513 V (ss_cold),
  0.519 V (ss_hot) and 0.565 V (ff_hot), so the stability bench probes the buffer at 0.56 V as
  well as at the ends.

================ ========= ========= ========= ==========
Corner (schem.)   gen_db    gen_db    gen_db    error
                  0.2 V     0.55 V    0.9 V     (dB)
================ ========= ========= ========= ==========
tt                -43.16    -0.18     42.83     0.053
ss_cold           -45.18    -5.40     33.21     0.143
ss_hot            -45.86    -6.88     31.03     0.136
ff_hot            -39.97     6.19     53.82     0.127
ss_cold_hv        -45.28    -5.45     33.12     0.159
ff_hot_lv         -40.07     6.20     54.05     0.134
ss_cold_bcs       -40.01     7.96     58.37     0.204
ss_hot_bcs        -40.37     6.24     54.38     0.142
ff_hot_wcs        -45.50    -6.81     30.82     0.157
================ ========= ========= ========= ==========

A sweep of the generator alone from 0 V to VDD in 5 mV steps rose at every corner and
crossing until it flattened (scratch run). Above the clamp the law flattens only where the control
buffer's output saturates, 20 mV to 140 mV below VDD, where one step at ss_cold_hv fell by
2e-5 dB, and I2 stays above 0.08 uA.

What holds of the all-NMOS claim. The ratio I1/I2 is formed by the NMOS square-law devices
alone, and a shift common to every PMOS cancels, because each PMOS only mirrors a PMOS diode.
Mismatch between PMOS devices does enter, through x. XPVG0, XPINJ and the XPCORE/XPQUAD mirror
set Vov0 and tilt the law about VMID (1 % on XPVG0 moves the slope by 1.2 %), while XPMID
against XPBIAS shifts it along VCTRL by 0.6 dB at tt for 1 %, and XPR2 against XPSMID by 1.1 dB.
None of them bends it: the line error stayed at 0.052 dB to 0.070 dB against 0.053 dB in
scratch runs at tt that widened one device by 1 % at a time. Shift and tilt move gain and ATP
alike, so they cancel in the ATP prediction.

Divider at the corners and crossings
------------------------------------

The divider bench now takes IN = 0.3 IT and ICLAMP = 0.9 IT with IT following the corner, sweeps
x from -0.5 to 0.99 (I2 down to 0.37 nA) and loads ISTEER and ICOPY with PMOS diodes.

- The clamp crept from 0.90 IT to 0.96 IT (tt) and 0.99 IT (ff_hot) as I2 fell to zero,
  because XNCL and the spill copy sat at other drain voltages than their diodes. Both now have
  cascodes from stacked diodes.
- Long spill cascodes let the spill path conduct below the clamp at ff_hot, where NMOS of
  L = 2 um and more conduct at zero VGS, and the copy took up to 17 % of ISTEER at f = 0.045.
  The spill cascodes are now minimum length.
- A weak-inversion output mirror with a diode reference, as planned for the ATP copy, does not
  work at ff_hot: a 160u/2u diode sits at 13 mV of VGS at 0.6 uA, so the reference and its
  cascode leave saturation (6 dB of law error at f = 0.03). A strong-inversion reference
  split by a weak-inversion pair left the copy cascode 24 mV at ss_hot. The output is now a
  three-way weak-inversion splitter (XNOREF, XNSTEER, XNCOPY, 160u/2u each, one gate and one
  source) fed by one sink whose gate is the loop node LIMIT, so ICOPY/ISTEER rests on three VT
  offsets alone and needs no weak-inversion diode. The LIMIT loop keeps 81 degrees or more.
- At ss_hot_bcs (IT near 9 uA with ss MOS at 1.08 V) the ratio was 4.6 dB low at x = 0,
  because the IN/4 copy into pair B had 0.18 V of VSD. XMLOOP and the IN/4 PMOS copies were
  widened (-0.41 dB now).
- At ss_hot_bcs the copy cascode had 0.16 V at 7.9 uA and the copy spread reached 0.166 dB.
  XNOUT went to 1.8u/0.13u and XNG to 3.5u/2u (0.088 dB).
- The first bench's ``optran`` option skipped the plain operating point, against its comment,
  and failed on the extracted netlist at ss_cold. It is gone, and the bench now checks ISTEER
  at x = 0 against the law.

=============  =======  =====  ======  ===========
Corner         Bend     Clamp  Step    Copy spread
(schematic)    (dB)     (IT)   (dB)    (dB)
=============  =======  =====  ======  ===========
tt             0.090    0.904  3e-4    0.037
ss_cold        0.407    0.912  1e-3    0.034
ss_hot         0.153    0.896  1e-4    0.061
ff_hot         0.460    0.902  -5e-5   0.055
ss_cold_hv     0.472    0.917  5e-4    0.027
ff_hot_lv      0.440    0.891  -7e-5   0.069
ss_cold_bcs    0.152    0.908  1e-3    0.037
ss_hot_bcs     0.617    0.889  1e-4    0.088
ff_hot_wcs     0.481    0.905  -5e-5   0.052
=============  =======  =====  ======  ===========

The extracted divider gives the same figures within 0.003 dB. The negative steps at the ff
corners are a fall of 4 ppm to 5 ppm of the clamped current while I2 is under 6 nA. Two
shortfalls remain and are recorded, not mended:

- The clamp sits up to 2 % above 0.9 IT at the cold corners (best 0.918 IT at ss_cold_hv).
  There the scale-up mirror has 18 mV to 28 mV of VSD in the clamp, and the minimum-length
  spill cascode shifts the spill copy by DIBL. Wider PMOS cascodes made the clamp creep to
  0.953 IT, longer spill cascodes raised the bend at ff_hot to 1.3 dB to 1.6 dB, and no pair of
  XNOUT and XNG widths that mends the copy spread also lowers the cold clamp. The clamp sits
  ahead of both the converter and the ATP copy, so gain and ATP saturate together wherever it is.
- The divider's exponent is near 1.1 (pair A and pair B sit at different source voltages),
  which is a slope in x that gain and ATP share and the line fit removes, and the bend over
  f = 0.045 to 0.8 is up to 0.62 dB at ss_hot_bcs, over a wider range than the central 40 dB.

Control-core layout
-------------------

Both cells are drawn by ``layout/generator.py`` and ``layout/divider.py`` from the kit's PCells
and pass DRC, LVS and C-only extraction in ``signoff run signoff/generator.toml`` and
``signoff/divider.toml``.

- The generator's XM1, XM2, XMUNITSQ and XMQUAD share one centroid in four rows of 1u/10u
  fingers with dummies. ROV, RG1, RG2 and RV are interleaved pieces on one centroid, each
  resistor an even number of pieces within 0.01 % of its length. The extracted law sits 0.3 dB
  below the schematic, because each piece adds its contact heads (RMID grows 0.45 %).
- The divider's pair A is one ABBA row and pair B two crossed rows. Pair A drawn with 5 um
  fingers to cross it over two rows moved the law by up to 12 dB at ss_cold against the
  schematic's 10 um fingers (narrow-width effect), so every device keeps its schematic finger
  width.
- The divider's 20 um MIM left its top plate open, because the PCell draws TopMetal1 0.55 um
  inside the MIM and the TopMetal1 wire started at its edge. The wire now overlaps the plate.
- Dummies are separate one-finger devices at the row ends with every terminal on the rail. In
  the same diffusion their gates would hang 80 um2 of gate on GATE1, COMMON and SPLIT.
- The stability bench cut its loops by device name, which an extracted netlist does not keep.
  Inside an extracted block it now finds the schematic device's fingers by model, gate and
  drain-source nets, or a resistor's piece on the cut net by following its chain of unnamed
  nets.

The planted layout fault writes the divider's pair A as ABAB. The second finger then lies under
the XNA2 gate on an XNA1 drain, which LVS reports as a 33rd NMOS with GATE1, GATE2 and SOURCEA
unmatched.
