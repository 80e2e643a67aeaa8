Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it by hand. A second review of the plan added one case. The table keeps each
finding in our terms, with the failing case, its severity, the fix or the reason for none, and the
row or run that covers it. Rows are in ``signoff/serlin.toml`` and its locked limits; a row that
is not met yet stands in ``signoff/pending`` with its figure.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - VMID and the slope of x both scale with rppd, so the law pivots about VCTRL = 0. At
       ff_hot the law asks for f above 1 at 0.9 V; the converter rails while the ATP copy keeps
       rising (3.3 dB of ATP error). At ss_hot the gain at 0.9 V falls to 26.9 dB.
     - ISTEER is clamped at 0.9 IT in the divider, ahead of both the converter and the ATP copy.
       IN / IT is 0.25 and k is 0.95 per volt.
     - rows gain_low, gain_high and atp at every corner; row clamp_tracking (ATP against gain
       at VCTRL 1.2 V); the gain bench prints the gain at 1.2 V
   * - R2
     - serious
     - IT and IN came from the IREF tree while IB is PTAT over rhigh, so the replicas ran at 0.53
       to 1.82 times the stages' current density (ATP error 1.5 dB to 4 dB at ss_cold and
       ff_hot).
     - IB, IT, IN and the clamp come from one PTAT-over-rhigh branch of the bias block.
     - row replica_gap at every corner (converter bench fed by the bias block); rows atp and
       gain at ss_cold and ff_hot
   * - R3
     - serious
     - An NMOS-only sampling switch sees VGS = VRL at the output common mode, below VT, so the
       0.5 pF ADC load is never seen and the bandwidth is judged without it.
     - The ADC load is a CMOS transmission gate.
     - row adc_switch (on-resistance at the output common mode, 1 kOhm or less) at every
       corner; row passband_high
   * - R4
     - serious
     - The offset loop's correction range (15 mV at stage 1) was sized with a per-device VT sigma
       read as a pair's; stage 1's own 3-sigma offset is about 20 mV, so some parts rail.
     - Range of 40 mV or more at stage 1's output, tail a copy of IB, correction DC returned.
     - row offset (30 seeds); row correction_range at every corner
   * - R5
     - moderate
     - The law was written as 60 log10((1+x)/(1-x)) where it is 120 log10((1+x)/(1-x)).
     - Formula and law-error budget corrected in the plan.
     - a unit test of the model's law against hand-computed values; the model is not written
       yet and stands in the open items
   * - R6
     - moderate
     - The input coupling's corner was 44 kHz, not 30 kHz, and start-up left out the inputs
       charging to VICM.
     - Coupling RC of 4.5 us at tt (corner 60 kHz or less at ff_hot); start-up budget includes
       24 us of input settling at ss_cold.
     - row startup (chain bench) and row passband_low at every corner
   * - R7
     - moderate
     - The noise budget left out the partition noise of the steering and DC pairs; at ss_hot
       the noise passes 15 nV/rtHz once f at 0.9 V falls below 0.45.
     - Partition noise budgeted; f at 0.9 V kept at 0.5 or more.
     - row noise at every corner; row steer_fraction_high (f at 0.9 V from the noise bench)
   * - R8
     - moderate
     - At VCTRL 0.2 V a long dwell winds the offset integrator to its bound; stepping back to
       0.9 V starts from a large output offset.
     - VINT is bounded to the correction pair's linear range; recovery is accepted for an AGC
       that moves in milliseconds.
     - ``make windup``, run outside CI, with its recovery time in the design notes
   * - R9
     - moderate
     - Stage 1 sees the whole input at every gain; at 400 mVpp in and minimum gain it clips.
     - None within this topology; a VCTRL-controlled input attenuator is a later mode.
     - stretch row hd3_low_gain, printed
   * - R10
     - minor
     - TEST and OFFLOOP float when left open.
     - Weak pull-downs on both pins.
     - row test_open (ATP with TEST left open)
   * - S1
     - serious
     - Converter replicas at 1/20 of the stages' width (IT = IB/20) carry several mV of VT
       mismatch on VCP - VCN, common to all three stages, which shifts the gain law by several
       dB and is seen by no row run without mismatch. A scratch run with 1/20 replicas gave a
       gap sigma of 2.9 dB a stage at f = 0.06 (10 seeds), against 0.87 dB with full-size
       replicas.
     - Replicas are full-size stage half-stages at the stages' density, fed by ISTEER and IT
       scaled by 20 inside the converter.
     - rows gain_high_mismatch, gain_low_mismatch, atp_mismatch and linearity_mismatch (10
       fixed seeds at tt)

Changes made during the first transistor cut
--------------------------------------------

- **Converter.** The plan's converter held the replicas' current split with the drains pinned.
  The stage's output conductance depends on f, so the gain fraction fell up to 1.8 dB a stage
  below ISTEER/IT. The replicas are now whole half-stages with their own loads and DC pairs,
  servoed on the voltage difference of their outputs against ISTEER times a matched load. This
  costs about 0.5 mA (the plan gave the converter 30 uA); power at tt stays inside the row.
- **Stage.** A 1.65 kOhm dump resistor takes the steered-off current of each stage, so every
  steering drain sits at VCM. Steering devices are 0.5 um long for headroom on VCP.
- **Control core.** VCTRL drives NMOS followers with local shunt loops, and the law is formed
  from a current in an rppd ratio. The generator draws about 38 uA and the divider about 11 uA
  (plan 25 uA and 20 uA).
- **Offset loop.** The correction pair's tails are 3 x IOL (15 uA each) to hold the range at
  ss_cold, so the block draws about 35 uA.

Review of the first transistor cut
----------------------------------

The landed first cut was read as at a design review (every netlist, every bench, the
measurement code and the stored runs of a whole ``signoff run`` on a clean clone), and the
gain, ATP and chain benches were run again at corners outside the locked four. The table keeps
each finding with its fix and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - serious
     - ``signoff run`` on a clean clone ended SIGNOFF FAIL after 1913 s, because all four chain
       runs hit their 20 minute limit. Power took 17 minutes and HD3 9 minutes.
     - Chain record of 34 us (40 us since the start-up fix) with a 5 ns step and the default reltol (tone gains within
       0.012 dB of the tight settings at tt). Power and HD3 with the ADC switch held in track.
     - every bench in the CI run within a third of its minutes; whole-run time in the README
   * - N2
     - serious
     - ss MOS, 1.32 V, -40 C, wcs passives: the operating point failed and became a transient
       one at a false state (gain -185 dB). From a supply ramp, stage 1's input device had
       58 mV of VDS.
     - Not tied to one change. After the IN, generator and divider changes of this work the
       operating point solves at this crossing (``make crossings`` on a29e228, 2026-12-23):
       gain -35.2 dB at VCTRL 0.2 V and 41.5 dB at 0.9 V, stage t - source 0.211 V. What made the
       earlier false state was not isolated. ATP there still misses (1.65 dB, last CI run).
     - rows gain_low_crossing, gain_high_crossing and atp_crossing at ss_cold_hv
       (``signoff/serlin_crossings.toml``); every AC, noise and block bench fails on a
       transient operating point
   * - N3
     - serious
     - ff MOS, 1.32 V, 85 C, wcs passives: gain at VCTRL 0.9 V of 26.9 dB against 27 dB,
       because the law's slope and VMID follow rppd.
     - IN raised to 0.3 IT and k to 1.14 per volt, so the clamp lies inside 0.9 V at every
       corner and crossing. The generator's supply sensitivity (11.5 dB at 0.9 V from 1.08 V
       to 1.32 V) removed by cascoded unit copies.
     - rows gain_low_crossing and gain_high_crossing at ff_hot_wcs; ``make crossings``
   * - N4
     - serious
     - The converter's gap moved at f = 0.06 by -0.3 dB (ss_cold) and +0.5 dB (ff_hot), an
       additive error of 0.2 % to 0.4 % of IT, which the ATP ratio cannot remove. Amplifier
       1's PMOS mirror drains differed by up to 0.2 V.
     - Not mended. A two-stage amplifier 1 cut the systematic offset to 17 uV to 30 uV at tt and
       flattened the gap over f at ss_cold, but left the hot corners as they were and cost the
       top of the law, so it was reverted (design notes, converter attempt 5). A probe of the
       landed amplifier alone (bench converter_amplifier) gives 0.254 % of IT at f = 0.06 at
       ss_cold, which explains that corner, and -0.116 % at ff_hot, whose gap error has the
       other sign and lies elsewhere.
     - row amplifier_offset (amplifier 1 alone at each corner), open with rows replica_gap and
       atp in ``signoff/pending``
   * - N5
     - serious
     - At ff_hot the gain was flat from VCTRL 0.9 V to 1.2 V while ATP rose 0.72 dB: replica A
       ran out of VDS and the servo lifted VCP to 1.28 V.
     - Not mended. Replica A's headroom at f = 0.97 is unchanged; with the higher-gain
       amplifier of attempt 5 the operating point failed there at ss_hot and ff_hot.
     - open: ``serlin:spec:clamp_tracking`` in ``signoff/pending``; converter_gap at f = 0.97
   * - N6
     - moderate
     - The replica difference weighted a steering pair's VT offset by about 2 and divided the
       DC pairs', loads' and tails' errors by e f: about 0.8 dB sigma a stage at f = 0.06,
       common to the three stages (atp_mismatch worst 3.0 dB).
     - Not mended: the replicas are as in the first cut. The mismatch budget is in the design
       notes.
     - open: ``serlin:spec:atp_mismatch`` in ``signoff/pending``
   * - N7
     - moderate
     - The ATP copy path ran from weak into strong inversion over the range, so its VT
       offsets did not cancel in the ATP ratio (about 0.2 dB sigma).
     - Test-mux copy 32u/8u at the same density (copy spread over 10 seeds from 0.24 dB to
       0.065 dB sigma). Divider output as a weak-inversion splitter (copy spread sigma
       0.014 dB). The converter's ISTEER input mirrors are unchanged.
     - row copy_ratio (``signoff/divider.toml``); test_mux_open.copy_spread_db; row
       atp_mismatch
   * - N8
     - moderate
     - The stability bench dropped a loop whose gain never reached 1, and did not report the
       generator's positive overdrive loop.
     - Each loop carries its sign and the low-frequency gain it must have, every loop's gain is
       printed, and the overdrive loop's margin to 1 is printed. A loop that returns to unity
       after its crossing fails. The control buffer is probed at its n/p handover too.
     - row stability; pytest of the loop judgement
   * - N9
     - moderate
     - The ADC clock is four times the IF, so its sampling image falls in the HD3 bin, and the
       output amplitude was not held at 400 mVpp.
     - The HD3 bench holds the switch in track. Holding the amplitude and printing the
       clocked image as its own figure come with the datasheet.
     - stretch rows hd3_high_gain and hd3_low_gain; the amplitude and image are open items
   * - N10
     - moderate
     - Start-up was shown only from a 1 us ramp with IREF rising with VDD, and a 40 us tail read
       as settled at 21 us.
     - Bench control_startup from a 1 ms ramp, from IREF 30 us after VDD and from 100 us at
       0.6 V. The start-up figure refuses a final window that still drifts.
     - row control_startup at every corner; row startup; pytest with a 40 us tail
   * - N11
     - moderate
     - The noise row is .noise with the ADC switch held on, an estimate for a sampled output
       that nothing called one.
     - Stated with the datasheet, with the folded estimate beside it.
     - open item ``noise_folded``
   * - N12
     - minor
     - The generator's square-law devices are NMOS, but Vov0, d and VMID pass through PMOS
       mirrors, so "n/p mismatch cannot bend the law" is not what the circuit shows.
     - The design notes say what holds: PMOS mismatch shifts or tilts the law through x and
       never bends it, and shift and tilt cancel in the ATP prediction.
     - design notes, generator section

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - moderate
     - XRV took 1.9 uA of the reference shunt's 3.3 uA at VCTRL 0.2 V, so the buffer's phase
       margin fell under 45 deg.
     - Standing sources at 5.5 uA.
     - row stability at VCTRL 0.2, 0.55 and 0.9 V

Open from review
----------------

- The converter's corner gap (N4), the top of the law (N5) and the converter's mismatch (N6) are
  open; rows replica_gap, atp, clamp_tracking and atp_mismatch stand in ``signoff/pending`` with
  their figures. No change to the converter's architecture landed (two attempts were reverted,
  design notes), so no review of such a change was run.
- S1 is fixed in the design, and the gain and linearity rows hold over 10 fixed seeds, but the
  converter's own mismatch at small f is still 0.89 dB sigma a stage at f = 0.06 (replica loads,
  replica pairs, amplifier 1 and the DC-pair tails). Three stages share it and ATP does not see
  it, so row atp_mismatch misses.
- The divider's mismatch moved the law by 5.1 dB sigma before its translinear pair was enlarged
  (0.87 dB now); the generator adds 2.0 dB, which shifts the law along VCTRL and cancels in the
  ATP prediction.
