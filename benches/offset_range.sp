Offset loop correction range, integrator gm and loop corner
.option method=gear reltol=1e-4

.param vdiff=0 vcp=1.0 vcn=0.5 offloop_on=0

* SUPPLY AND BIAS
VSUP vdd 0 {vdd}
IREF 0 iref 10u
VIGEN igen 0 0.5
VITC itc 0 0.5
VIND ind 0 0.5
VICLAMP iclamp 0 0.5
XBIAS vdd 0 iref igen itc ibs1 ibs2 ibs3 iol ind iclamp vicm vref bias

* STEERING AT F = 1
VCP vcp 0 {vcp}
VCN vcn 0 {vcn}

* CHAIN
* The input sits at VICM, with a DC differential that stands for an input offset.
VINP inp vicm dc {vdiff/2} ac 0.5m
VINN inn vicm dc {-vdiff/2} ac -0.5m
XS1 vdd 0 inp inn out1p out1n vcp vcn ibs1 stage
XS2 vdd 0 out1p out1n out2p out2n vcp vcn ibs2 stage
XS3 vdd 0 out2p out2n outp outn vcp vcn ibs3 stage
XADCP outp vdd vdd 0 adc_load
XADCN outn vdd vdd 0 adc_load
VOFF offloop 0 {vdd*offloop_on}
XOL vdd 0 outp outn out1p out1n iol offloop vref offset_loop

.include benches/adc_load.sp

.control
set num_threads=1

* ZERO CORRECTION
alterparam offloop_on = 1
alterparam vdiff = 0.03
reset
op
let zero_pos = v(out1p) - v(out1n)
set zero_pos = "$&zero_pos"
alterparam vdiff = -0.03
reset
op
let zero_neg = v(out1p) - v(out1n)
set zero_neg = "$&zero_neg"

* LOOP AT ITS BOUNDS
* 30 mV at the stage 1 input is about 150 mV at its output, beyond the range.
alterparam offloop_on = 0
alterparam vdiff = 0.03
reset
op
let range_pos_mv = 1e3*(v(out1p) - v(out1n) - $zero_pos)
let vint_pos = v(xol.vint) - v(vref)
print range_pos_mv vint_pos
set range_pos = "$&range_pos_mv"
alterparam vdiff = -0.03
reset
op
let range_neg_mv = 1e3*(v(out1p) - v(out1n) - $zero_neg)
let vint_neg = v(xol.vint) - v(vref)
print range_neg_mv vint_neg
set range_neg = "$&range_neg_mv"

* A positive output offset must pull OUTP of stage 1 down, so a correction of the wrong sign
* gives a negative range.
let range_mv = min(-($range_pos), $range_neg)
print range_mv

* SETTLED LOOP
alterparam vdiff = 0
reset
op
let residual_mv = 1e3*(v(outp) - v(outn))
let stage1_mv = 1e3*(v(out1p) - v(out1n))
print residual_mv stage1_mv

* STAGE 1 GAIN WITH THE LOOP HELD OFF
alterparam offloop_on = 1
reset
ac lin 1 1k 1k
let open1 = real(v(out1p) - v(out1n))
set stage1_out = "$&open1"
alterparam offloop_on = 0
reset

* LOOP CORNER
ac dec 20 100 100meg
let chain = vdb(outp, outn) + 60
meas ac chain_db max chain
let level = chain_db - 3
meas ac loop_corner_hz when chain = level cross=1
if loop_corner_hz > 0
  let loop_corner_khz = loop_corner_hz/1e3
  print loop_corner_khz
else
  echo "error: no loop corner"
  quit 1
end

* LOOP FACTORS AT 1 KHZ
* Read inside the closed loop, with the input at 1 mV differential. The integrator
* current is the cap voltage times s C, with C at its nominal 10 pF.
let sense = mag(v(outp) - v(outn))
let first = mag(v(out1p) - v(out1n))
let held = mag(v(xol.vint) - v(vref))
let correction = mag(v(out1p) - v(out1n) - $stage1_out)
meas ac sense_v find sense at=1e3
meas ac first_v find first at=1e3
meas ac held_v find held at=1e3
meas ac correction_v find correction at=1e3
let gm_int_us = 1e6*held_v*2*pi*1e3*10p/sense_v
let stages23 = sense_v/first_v
let correction_gain = correction_v/held_v
let unity_khz = 1e-3*gm_int_us*1e-6*stages23*correction_gain/(2*pi*10p)
print gm_int_us stages23 correction_gain unity_khz
.endc
.end
