* Serlin supply power at VCTRL 0.9 V, TEST low, from a settled transient
.include benches/fixture.sp
VDD vdd 0 pwl(0 0 1u {vdd})
VDDADC vddadc 0 pwl(0 0 1u {vdd})
IREF vdd iref pwl(0 0 1u 10u)
VCTRL vctrl_drive 0 0.9
VTEST test 0 0
VSIG sigp sigm dc 0
.option method=gear
.csparam supply = {vdd}

* The ADC switch is held in track. Its clock driver runs from VDDADC, and with no signal the
* sampling capacitor draws no charge from the outputs, so the clock adds nothing to i(vdd).
VCLK clk 0 pwl(0 0 1u {vdd})

.control
tran 10n 24u
meas tran supply_a avg i(vdd) from=20u to=24u
if supply_a > -1e-6
  echo "error: supply current not measured"
  quit 1
end
let supply_mw = -supply_a * supply * 1e3
print supply_mw
.endc
.end
