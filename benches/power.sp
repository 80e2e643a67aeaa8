* Serlin supply power at VCTRL 0.9 V, TEST low, from a settled transient
.include benches/fixture.sp
VDD vdd 0 pwl(0 0 1u {vdd})
VDDADC vddadc 0 pwl(0 0 1u {vdd})
IREF vdd iref pwl(0 0 1u 10u)
VCTRL vctrl_drive 0 0.9
VTEST test 0 0
VCLK clk 0 pulse(0 {vdd} 0 0.2n 0.2n 30.35n 61.095n)
VSIG sigp sigm dc 0
.option method=gear
.csparam supply = {vdd}

.control
tran 2n 40u 0 2n
meas tran supply_a avg i(vdd) from=30u to=40u
let supply_mw = -supply_a * supply * 1e3
print supply_mw
.endc
.end
