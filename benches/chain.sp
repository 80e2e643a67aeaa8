* Serlin whole chain from a supply ramp: start-up, then tone gain at VCTRL 0.9 V and 0.2 V
.include benches/fixture.sp
VDD vdd 0 pwl(0 0 1u {vdd})
VDDADC vddadc 0 pwl(0 0 1u {vdd})
IREF vdd iref pwl(0 0 1u 10u)
VCTRL vctrl_drive 0 pwl(0 0.9 46u 0.9 46.1u 0.2)
VTEST test 0 0
VCLK clk 0 pulse(0 {vdd} 0 0.2n 0.2n 30.35n 61.095n)

* Tone of 2 mVpp at 0.9 V and 100 mVpp at 0.2 V, switched with VCTRL
VAMP amplitude 0 pwl(0 1m 46u 1m 46.1u 50m)
BSIG sigp sigm v = v(amplitude) * sin(2 * pi * 4.092meg * time)
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 2n 60u 0 2n
let vdiff = v(voutp) - v(voutn)
let vcm = (v(voutp) + v(voutn)) / 2
wrdata chain.dat vdiff vcm
shell rm -f chain_timing.dat
echo "1 1e-6" >> chain_timing.dat
echo "2 42e-6" >> chain_timing.dat
echo "3 46e-6" >> chain_timing.dat
echo "4 56e-6" >> chain_timing.dat
echo "5 60e-6" >> chain_timing.dat
echo "6 1e-3" >> chain_timing.dat
echo "7 50e-3" >> chain_timing.dat
.endc
.end
