* stage tail currents against 10 x IBIAS

* SUPPLY AND BIAS
* The bias block feeds both stages, so the tails see the corner's own IB.
vdd vdd 0 {vdd}
iref vdd iref 10u
vigen igen 0 0.5
vitc itc 0 0.5
vind ind 0 0.5
viclamp iclamp 0 0.5
xbias vdd 0 iref igen itc ib1_bias ib2 ib3 ib4 ind iclamp vicm vref bias
vib1 ib1_bias ib1 0
vib3 ib3 0 0.5
vib4 ib4 0 0.5

* STAGE WITH ITS NEXT STAGE
vcm cm 0 0.87
vcp vcp 0 1.0
vcn vcn 0 0.3
x1 vdd 0 cm cm outp outn vcp vcn ib1 stage
x2 vdd 0 outp outn nextp nextn vcp vcn ib2 stage

.control
set vcm_s = 0.87
set vcp_s = 1.0
set worst_s = 0

* full steering, then both pairs balanced
set tags = ( full half )
foreach mode 1 2
  set tag = $tags[$mode]
  repeat 6
    alter vcm dc = $vcm_s
    alter vcp dc = $vcp_s
    if $mode = 2
      alter vcn dc = $vcp_s
    end
    op
    let vout = (v(outp) + v(outn))/2
    let source = (v(x1.s1) + v(x1.s2))/2
    let tnode = (v(x1.t1) + v(x1.t2))/2
    let target = (source + 0.1 + vout - 0.2)/2
    let vcp_new = v(vcp) + target - tnode
    set vcm_s = "$&vout"
    set vcp_s = "$&vcp_new"
  end
  op
  let gm_tail1 = 100*(@n.x1.xmt1c.nsg13_lv_nmos[ids]/(10*i(vib1)) - 1)
  let gm_tail2 = 100*(@n.x1.xmt2c.nsg13_lv_nmos[ids]/(10*i(vib1)) - 1)
  let dc_tail1 = 100*(@n.x1.xmt3c.nsg13_lv_nmos[ids]/(10*i(vib1)) - 1)
  let dc_tail2 = 100*(@n.x1.xmt4c.nsg13_lv_nmos[ids]/(10*i(vib1)) - 1)
  echo "gm_tail_error_pct_$tag = $&gm_tail1"
  echo "dc_tail_error_pct_$tag = $&dc_tail1"
  echo "source_v_$tag = $&v(x1.s1)"
  echo "dc_tail_node_v_$tag = $&v(x1.td1)"
  let worst = max(max(abs(gm_tail1), abs(gm_tail2)), max(abs(dc_tail1), abs(dc_tail2)))
  let worst = max(worst, $worst_s)
  set worst_s = "$&worst"
end
let ib_ua = 10e6*i(vib1)
echo "ib_ua = $&ib_ua"
echo "diode_v = $&v(ib1)"
echo "tail_error_pct = $worst_s"
.endc
.end
