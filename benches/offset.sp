* Serlin output offset with the loop closed at VCTRL 0.9 V, from power-up
.include benches/fixture.sp
VDD vdd 0 pwl(0 0 1u {vdd})
VDDADC vddadc 0 pwl(0 0 1u {vdd})
IREF vdd iref pwl(0 0 1u 10u)
VCTRL vctrl_drive 0 0.9
VTEST test 0 0
VCLK clk vddadc 0
VSIG sigp sigm dc 0
.option method=gear

.control
tran 20n 60u
let difference = v(voutp) - v(voutn)
meas tran offset_v avg difference from=55u to=60u
let output_mv = offset_v * 1e3
print output_mv
.endc
.end
