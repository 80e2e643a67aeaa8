* Serlin input-referred noise at 4.092 MHz, VCTRL 0.9 V
.include benches/fixture.sp
VDD vdd 0 {vdd}
VDDADC vddadc 0 {vdd}
IREF vdd iref 10u
VCTRL vctrl_drive 0 0.9
VTEST test 0 0
VCLK clk 0 {vdd}
VSIG sigp sigm dc 0 ac 1

.control
noise v(voutp, voutn) vsig lin 1 4.092meg 4.092meg
setplot noise1
let input_nv = inoise_spectrum * 1e9
print input_nv

* Fraction at 0.9 V from the gain against the clamped gain at 1.2 V, where f is 0.9
ac lin 1 4.092meg 4.092meg
let gain_high = db(v(voutp) - v(voutn))
set gain_high_db = "$&gain_high"
alter vctrl dc = 1.2
ac lin 1 4.092meg 4.092meg
let gain_clamp = db(v(voutp) - v(voutn))
let fraction_0p9 = 0.9 * 10^(($gain_high_db - gain_clamp) / 60)
print fraction_0p9
.endc
.end
