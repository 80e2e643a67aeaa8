Offset loop settling from power-up with OFFLOOP left open
.option method=gear reltol=1e-4

.param vcp=1.0 vcn=0.5

* SUPPLY AND BIAS
VSUP vdd 0 dc {vdd} pwl(0 0 1u {vdd})
IREF 0 iref 10u
VIGEN igen 0 0.5
VITC itc 0 0.5
VIND ind 0 0.5
VICLAMP iclamp 0 0.5
XBIAS vdd 0 iref igen itc ibs1 ibs2 ibs3 iol ind iclamp vicm vref bias

* STEERING AT F = 1
VCP vcp 0 dc {vcp} pwl(0 0 1u {vcp})
VCN vcn 0 dc {vcn} pwl(0 0 1u {vcn})

* CHAIN
* 5 mV at the stage 1 input is about 25 mV at its output, well inside the range.
VINP inp vicm dc 2.5m
VINN inn vicm dc -2.5m
XS1 vdd 0 inp inn out1p out1n vcp vcn ibs1 stage
XS2 vdd 0 out1p out1n out2p out2n vcp vcn ibs2 stage
XS3 vdd 0 out2p out2n outp outn vcp vcn ibs3 stage
XADCP outp vdd vdd 0 adc_load
XADCN outn vdd vdd 0 adc_load
XOL vdd 0 outp outn out1p out1n iol offloop vref offset_loop

.include benches/adc_load.sp

.control
set num_threads=1
tran 20n 40u
let output = v(outp) - v(outn)
meas tran residual_v find output at=40u
meas tran offloop_v find v(offloop) at=40u
let residual_mv = residual_v*1e3
print residual_mv offloop_v

* Settled once the output stays within 5 mV of its final value.
let error = abs(output - residual_v)
meas tran settle_s when error = 5m cross=last
if settle_s > 0
  let settle_us = settle_s*1e6
  print settle_us
else
  echo "error: the loop output never crossed the 5 mV band"
  quit 1
end
.endc
.end
