* Converter gap between the replica fraction and the stage fraction

* SUPPLY AND BIAS
* The bias block feeds IT and the stage tails, so the fractions follow the corner's IB.
vdd vdd 0 {vdd}
vconv vddc 0 {vdd}
iref vdd iref 10u
vigen igen 0 0.5
vind ind 0 0.5
viclamp iclamp 0 0.5
xbias vdd 0 iref igen itc_bias ib1 ib2 ib3 ib4 ind iclamp vicm vref bias
vitc itc_bias itc 0
isteer steer 0 2.5u

* CONVERTER-DRIVEN STAGE WITH ITS NEXT STAGE
xconv vddc 0 steer itc vcp vcn converter
vcm1 cm1 0 0.85
vsig1 in1 cm1 dc 0 ac 1
x1 vdd 0 in1 cm1 out1p out1n vcp vcn ib1 stage
x2 vdd 0 out1p out1n next1p next1n vcp vcn ib2 stage

* REFERENCE STAGE AT FULL STEERING
vcpf vcpf 0 1.0
vcnf vcnf 0 0.3
vcm3 cm3 0 0.85
vsig3 in3 cm3 dc 0 ac 1
x3 vdd 0 in3 cm3 out3p out3n vcpf vcnf ib3 stage
x4 vdd 0 out3p out3n next3p next3n vcpf vcnf ib4 stage

.control
set vcm1_s = 0.85
set vcm3_s = 0.85
set vcpf_s = 1.0

* full steering reference, t at mid-window
repeat 6
  alter vcm3 dc = $vcm3_s
  alter vcpf dc = $vcpf_s
  op
  let vout = (v(out3p) + v(out3n))/2
  let tnode = (v(x3.t1) + v(x3.t2))/2
  let target = ((v(x3.s1) + v(x3.s2))/2 + 0.1 + vout - 0.2)/2
  let vcp_new = v(vcpf) + target - tnode
  set vcm3_s = "$&vout"
  set vcpf_s = "$&vcp_new"
end
alter vcm3 dc = $vcm3_s
alter vcpf dc = $vcpf_s
ac lin 1 4.092e6 4.092e6
let gain = mag(v(out3p) - v(out3n))
set gain_full_s = "$&gain"

* converter-driven stage at each fraction of the corner's IT
op
let it_amps = i(vitc)
set it_s = "$&it_amps"
set values = ( 0.06 0.2 0.5 0.9 0.97 )
set index = 1
set worst_s = 0
set margin_low_s = 1
set margin_high_s = 1
foreach tag 0p06 0p2 0p5 0p9 0p97
  let steer_amps = $values[$index] * $it_s
  alter isteer dc = $&steer_amps
  repeat 4
    alter vcm1 dc = $vcm1_s
    op
    let vout = (v(out1p) + v(out1n))/2
    set vcm1_s = "$&vout"
  end
  alter vcm1 dc = $vcm1_s
  op
  let source = (v(x1.s1) + v(x1.s2))/2
  let tnode = (v(x1.t1) + v(x1.t2))/2
  let lowest = min(v(out1p), v(out1n))
  let vcp_vcn = v(vcp) - v(vcn)
  let idd_conv = -i(vconv)*1e6
  echo "vcp_v_$tag = $&v(vcp)"
  echo "vcn_v_$tag = $&v(vcn)"
  echo "vcp_minus_vcn_v_$tag = $&vcp_vcn"
  echo "t_v_$tag = $&tnode"
  echo "converter_idd_ua_$tag = $&idd_conv"
  let margin_low = min(tnode - source - 0.1, $margin_low_s)
  let margin_high = min(lowest - tnode - 0.2, $margin_high_s)
  set margin_low_s = "$&margin_low"
  set margin_high_s = "$&margin_high"
  ac lin 1 4.092e6 4.092e6
  let fraction = $values[$index]
  let gap = db(mag(v(out1p) - v(out1n))/$gain_full_s) - db(fraction)
  echo "gap_db_$tag = $&gap"
  let worst = max(abs(gap), $worst_s)
  set worst_s = "$&worst"
  let next = $index + 1
  set index = "$&next"
end
if $index < 6
  echo "error: fraction sweep incomplete"
  quit 1
end
echo "gap_db = $worst_s"
echo "t_margin_low_v = $margin_low_s"
echo "t_margin_high_v = $margin_high_s"
.endc
.end
