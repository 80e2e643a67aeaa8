* Serlin whole chain from a supply ramp: start-up, then tone gain at VCTRL 0.9 V and 0.2 V
.include benches/fixture.sp

* TIMING
* One set of times drives the sources and the timing file read by the post script.
.param ramp_end=1u high_from=26u high_to=30u step_at=30u low_from=36u low_to=40u
.param amplitude_high=1m amplitude_low=50m
.csparam ramp_end={ramp_end}
.csparam high_from={high_from}
.csparam high_to={high_to}
.csparam low_from={low_from}
.csparam low_to={low_to}
.csparam amplitude_high={amplitude_high}
.csparam amplitude_low={amplitude_low}

VDD vdd 0 pwl(0 0 {ramp_end} {vdd})
VDDADC vddadc 0 pwl(0 0 {ramp_end} {vdd})
IREF vdd iref pwl(0 0 {ramp_end} 10u)
VCTRL vctrl_drive 0 pwl(0 0.9 {step_at} 0.9 {step_at + 0.1u} 0.2)
VTEST test 0 0
VCLK clk 0 pulse(0 {vdd} 0 0.2n 0.2n 30.35n 61.095n)

* Tone of 2 mVpp at 0.9 V and 100 mVpp at 0.2 V, switched with VCTRL
VAMP amplitude 0 pwl(0 {amplitude_high} {step_at} {amplitude_high} {step_at + 0.1u} {amplitude_low})
BSIG sigp sigm v = v(amplitude) * sin(2 * pi * 4.092meg * time)

* The 5 ns step and the default reltol give tone gains within 0.02 dB of a 2 ns step with
* reltol = 1e-4 at tt, in half the time.
.option method=gear reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
tran 5n $&low_to 0 5n
let vdiff = v(voutp) - v(voutn)
let vcm = (v(voutp) + v(voutn)) / 2
wrdata chain.dat vdiff vcm
shell rm -f chain_timing.dat
echo "ramp_end $&ramp_end" >> chain_timing.dat
echo "high_from $&high_from" >> chain_timing.dat
echo "high_to $&high_to" >> chain_timing.dat
echo "low_from $&low_from" >> chain_timing.dat
echo "low_to $&low_to" >> chain_timing.dat
echo "high_in $&amplitude_high" >> chain_timing.dat
echo "low_in $&amplitude_low" >> chain_timing.dat
.endc
.end
