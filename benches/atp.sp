* Serlin ATP reading against gain at five VCTRL points and above the clamp
.include benches/fixture.sp
VDD vdd 0 {vdd}
VDDADC vddadc 0 {vdd}
IREF vdd iref 10u
VCTRL vctrl_drive 0 0.55
VTEST test 0 0
VCLK clk 0 {vdd}
VSIG sigp sigm dc 0 ac 1
.csparam supply = {vdd}

.control
shell rm -f atp.dat
let high = supply
foreach vc 0.2 0.375 0.55 0.725 0.9 1.2
  alter vctrl dc = $vc
  alter vtest dc = $&high
  op
  let reading = v(atp)
  set reading_volts = "$&reading"
  alter vtest dc = 0
  ac lin 1 4.092meg 4.092meg
  let gain = db(v(voutp) - v(voutn))
  echo "$vc $reading_volts $&gain" >> atp.dat
end
.endc
.end
