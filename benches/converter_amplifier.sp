* Converter amplifier 1 alone, at the operating point that the converter gives it

* SUPPLY AND BIAS
* The bias block feeds IT, so the fractions follow the corner's IT.
vdd vdd 0 {vdd}
iref vdd iref 10u
vigen igen 0 0.5
vind ind 0 0.5
viclamp iclamp 0 0.5
xbias vdd 0 iref igen itc_bias ib1 ib2 ib3 ib4 ind iclamp vicm vref bias
vitc itc_bias itc 0
isteer steer 0 2.5u

* CONVERTER IN ITS LOOP
xconv vdd 0 steer itc vcp vcn converter

* THE SAME AMPLIFIER ALONE
* Both inputs sit at the converter's V(XB), INP is moved by vdiff, and the output is held at the
* converter's VCP by vout, whose current is the amplifier's output current.
vinn inn 0 0.85
vdiff inp inn 0
vout outf 0 1.0
xamp vdd 0 inp inn outf itc converter_amplifier

.control
shell rm -f amplifier.dat
op
let it_amps = i(vitc)
set it_s = "$&it_amps"
set values = ( 0.06 0.2 0.5 0.9 )
set index = 1
foreach tag 0p06 0p2 0p5 0p9
  let steer_amps = $values[$index] * $it_s
  alter isteer dc = $&steer_amps
  op
  let xb_v = v(xconv.xb)
  let vcp_v = v(vcp)
  let loop_mv = 1000*(v(xconv.y) - v(xconv.xb))
  let signal_v = v(xconv.y) - v(xconv.xa)
  set xb_s = "$&xb_v"
  set vcp_s = "$&vcp_v"
  set signal_s = "$&signal_v"
  echo "vcp_v_$tag = $&vcp_v"
  echo "loop_difference_mv_$tag = $&loop_mv"
  alter vinn dc = $xb_s
  alter vout dc = $vcp_s
  alter vdiff dc = 0
  op
  let i_zero = i(vout)
  set i_zero_s = "$&i_zero"
  * the post step takes the offset from these two points, 0.5 mV apart in the input difference
  alter vdiff dc = 0.5m
  op
  let i_step = i(vout)
  echo "$values[$index] $signal_s $i_zero_s $&i_step" >> amplifier.dat
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
