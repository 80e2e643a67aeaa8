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

Open from review
----------------

- S1 is fixed in the design, and the gain and linearity rows hold over 10 fixed seeds, but the
  converter's own mismatch at small f is still 0.89 dB sigma a stage at f = 0.06 (replica loads,
  replica pairs, amplifier 1 and the DC-pair tails). Three stages share it and ATP does not see
  it, so row atp_mismatch misses and stands in the open items.
- The divider's mismatch moved the law by 5.1 dB sigma before its translinear pair was enlarged
  (0.87 dB now); the generator adds 1.7 dB, which shifts the law along VCTRL and cancels in the
  ATP prediction.
- The corners and crossings are not closed; the converter's headroom at ss_cold and ff_hot is
  the known weak point (rows replica_gap, atp and clamp_tracking).
