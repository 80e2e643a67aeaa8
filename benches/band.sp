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
* GAIN AT THE IF
ac lin 1 4.092meg 4.092meg
let gain_if = db(v(voutp) - v(voutn))
set edge_s = "$&gain_if"

* EDGES 3 DB BELOW IT
ac dec 40 1k 1g
let gain = db(v(voutp) - v(voutn))
let edge = $edge_s - 3
let low_hz = 0
let high_hz = 0
meas ac low_hz when gain = edge rise = 1
meas ac high_hz when gain = edge fall = last
if low_hz <= 1e3 or high_hz <= 4.092e6
  echo "error: a -3 dB edge was not found"
  quit 1
end
let if_db = $edge_s
let low_khz = low_hz / 1e3
let high_mhz = high_hz / 1e6
print if_db low_khz high_mhz
.endc
.end
