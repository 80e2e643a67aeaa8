* Serlin gain law at 36 VCTRL points for the dB-linearity fit
.include benches/fixture.sp
VDD vdd 0 {vdd}
VDDADC vddadc 0 {vdd}
IREF vdd iref 10u
VCTRL vctrl_drive 0 0.2
VTEST test 0 0
VCLK clk 0 {vdd}
VSIG sigp sigm dc 0 ac 1

.control
shell rm -f linearity.dat
let point = 0
while point < 36
  let vc = 0.2 + point * 0.02
  alter vctrl dc = $&vc
  ac lin 1 4.092meg 4.092meg
  let gain = db(v(voutp) - v(voutn))
  echo "$&vc $&gain" >> linearity.dat
  let point = point + 1
end
.endc
.end
