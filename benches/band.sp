* Serlin passband at VCTRL 0.9 V
.include benches/fixture.sp
VDD vdd 0 {vdd}
VDDADC vddadc 0 {vdd}
IREF vdd iref 10u
VCTRL vctrl_drive 0 0.9
VTEST test 0 0
VCLK clk 0 {vdd}
VSIG sigp sigm dc 0 ac 1

.control
ac dec 40 1k 1g
let gain = db(v(voutp) - v(voutn))
meas ac peak_db max gain
let edge = peak_db - 3
meas ac low_hz when gain = edge rise = 1
meas ac high_hz when gain = edge fall = last
let low_khz = low_hz / 1e3
let high_mhz = high_hz / 1e6
print peak_db low_khz high_mhz
.endc
.end
