* Serlin offset-loop recovery after a long dwell at minimum gain: VCTRL 0.9 V, 0.2 V for 0.3 ms, 0.9 V
.include benches/fixture.sp
VDD vdd 0 pwl(0 0 1u {vdd})
VDDADC vddadc 0 pwl(0 0 1u {vdd})
IREF vdd iref pwl(0 0 1u 10u)
VCTRL vctrl_drive 0 pwl(0 0.9 50u 0.9 50.1u 0.2 350u 0.2 350.1u 0.9)
VTEST test 0 0
VCLK clk vddadc 0
VSIG sigp sigm dc 0
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 20n 420u 0 20n
let vdiff = v(voutp) - v(voutn)
let vcm = (v(voutp) + v(voutn)) / 2
wrdata windup.dat vdiff vcm
meas tran offset_before avg vdiff from=45u to=50u
meas tran offset_dwell avg vdiff from=345u to=350u
meas tran offset_after_1us avg vdiff from=351u to=351.2u
meas tran offset_final avg vdiff from=410u to=420u
.endc
.end
