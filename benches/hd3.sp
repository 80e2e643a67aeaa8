* Serlin third harmonic at 400 mVpp out (VCTRL 0.9 V) and 400 mVpp in (VCTRL 0.2 V)
.include benches/fixture.sp
VDD vdd 0 {vdd}
VDDADC vddadc 0 {vdd}
IREF vdd iref 10u
VCTRL vctrl_drive 0 0.9
VTEST test 0 0
* The ADC switch is held in track. Clocked at four times the IF, its sampling image at
* fclk - fin = 3 fin would fall in the third-harmonic bin of the window.
VCLK clk 0 {vdd}
VSIG sigp sigm dc 0 ac 1 sin(0 1m 4.092meg)
.option method=gear

.control
set wr_singlescale
set wr_vecnames

* HIGH GAIN: input scaled from the small-signal gain for 200 mV peak out
alter vctrl dc = 0.9
ac lin 1 4.092meg 4.092meg
let gain = mag(v(voutp) - v(voutn))
let amplitude = 0.2 / gain
alter @vsig[sin] = [ 0 $&amplitude 4.092meg ]
tran 2n 5u 0 2n
let vout = v(voutp) - v(voutn)
wrdata hd3_high_gain.dat vout

* LOW GAIN: 200 mV peak at the source
alter vctrl dc = 0.2
alter @vsig[sin] = [ 0 0.2 4.092meg ]
tran 2n 5u 0 2n
let vout = v(voutp) - v(voutn)
wrdata hd3_low_gain.dat vout
.endc
.end
