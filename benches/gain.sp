* Serlin gain at the ends of the VCTRL range and above the clamp
.include benches/fixture.sp
VDD vdd 0 {vdd}
VDDADC vddadc 0 {vdd}
IREF vdd iref 10u
VCTRL vctrl_drive 0 0.9
VTEST test 0 0
VCLK clk 0 {vdd}
VSIG sigp sigm dc 0 ac 1

.control
alter vctrl dc = 0.2
ac lin 1 4.092meg 4.092meg
let low_db = db(v(voutp) - v(voutn))
print low_db

alter vctrl dc = 0.9
ac lin 1 4.092meg 4.092meg
let high_db = db(v(voutp) - v(voutn))
print high_db

* A gain above this one means the clamp let the fraction run past 0.9
alter vctrl dc = 1.2
ac lin 1 4.092meg 4.092meg
let clamp_db = db(v(voutp) - v(voutn))
print clamp_db
.endc
.end
