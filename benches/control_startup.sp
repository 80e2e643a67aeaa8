* Serlin bias and control core from a slow ramp, a late IREF and a dwell at low supply

* SCENARIOS
* ref: 1 us ramp with IREF; slow: 1 ms ramp with IREF; late: IREF 30 us after VDD;
* dwell: 100 us at 0.6 V before the ramp to VDD.
.param ramp_at=1u dwell_v={vdd} dwell_to=2u supply_at=3u iref_from=0 iref_at=1u
VDD vdd 0 pwl(0 0 {ramp_at} {dwell_v} {dwell_to} {dwell_v} {supply_at} {vdd})
VDDADC vddadc 0 pwl(0 0 {ramp_at} {dwell_v} {dwell_to} {dwell_v} {supply_at} {vdd})
IREF vdd iref pwl(0 0 {iref_from} 0 {iref_at} 10u)
VCTRL vctrl_drive 0 0.55
RCTRL vctrl_drive vctrl 10k
VTEST test 0 0
VOFFLOOP offloop 0 0
VCLK clk 0 0
RSP sigp vinp 500
RSN sigm vinn 500
VSIG sigp sigm 0
RCM sigm 0 1meg

* BLOCKS
* The top level's nets with ammeters in IB (stage 1), IT and ISTEER.
XBIAS vdd 0 iref igen itc ibs1 ibs2 ibs3 iol ind iclamp vicm vref bias
XGEN vdd 0 vctrl igen i1 i2 generator
XDIV vdd 0 i1 i2 ind iclamp isteer_div icopy divider
VAISTEER isteer isteer_div 0
XCONV vdd 0 isteer itc_conv vcp vcn converter
VAIT itc itc_conv 0
XMUX vdd 0 icopy test atp test_mux
XIN vinp vinn in1p in1n vicm 0 input_coupling
VAIB ibs1 ibs1_stage 0
XS1 vdd 0 in1p in1n out1p out1n vcp vcn ibs1_stage stage
XS2 vdd 0 out1p out1n out2p out2n vcp vcn ibs2 stage
XS3 vdd 0 out2p out2n voutp voutn vcp vcn ibs3 stage
XOL vdd 0 voutp voutn out1p out1n iol offloop vref offset_loop
XADCP voutp clk vddadc 0 adc_load
XADCN voutn clk vddadc 0 adc_load
.include benches/adc_load.sp

.option method=gear

.control
shell rm -f control_startup.dat
set names = ( ref slow late dwell )
foreach scenario 1 2 3 4
  set stop_s = 60u
  if $scenario = 2
    alterparam ramp_at = 1m
    alterparam dwell_to = 1.001m
    alterparam supply_at = 1.002m
    alterparam iref_at = 1m
    set stop_s = 1.06m
  end
  if $scenario = 3
    alterparam ramp_at = 1u
    alterparam dwell_to = 2u
    alterparam supply_at = 3u
    alterparam iref_from = 30u
    alterparam iref_at = 31u
    set stop_s = 90u
  end
  if $scenario = 4
    alterparam dwell_v = 0.6
    alterparam dwell_to = 100u
    alterparam supply_at = 101u
    alterparam iref_from = 0
    alterparam iref_at = 1u
    set stop_s = 160u
  end
  reset
  tran 20n $stop_s 0 1u
  let stop = time[length(time) - 1]
  let from = stop - 5u
  let ib = -1
  let it = -1
  let steer = -1
  meas tran ib avg i(vaib) from=$&from to=$&stop
  meas tran it avg i(vait) from=$&from to=$&stop
  meas tran steer avg i(vaisteer) from=$&from to=$&stop
  if ib <= 0 or it <= 0 or steer <= 0
    echo "error: a current was not measured in scenario $names[$scenario]"
    quit 1
  end
  echo "$names[$scenario] $&ib $&it $&steer" >> control_startup.dat
end
.endc
.end
