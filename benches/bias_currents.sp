Bias output currents, references and start-up
.option method=gear reltol=1e-4

VSUP vdd 0 dc {vdd} pwl(0 0 1u {vdd})
IREF 0 iref 10u

* RECEIVING PINS
* Each output is read at 0.5 V, about the VGS of the diode that takes it.
VIGEN igen 0 0.5
VITC itc 0 0.5
VIBS1 ibs1 0 0.5
VIBS2 ibs2 0 0.5
VIBS3 ibs3 0 0.5
VIOL iol 0 0.5
VIND ind 0 0.5
VICLAMP iclamp 0 0.5
XBIAS vdd 0 iref igen itc ibs1 ibs2 ibs3 iol ind iclamp vicm vref bias

* IREF PIN LEFT OPEN
VSUPOPEN vddopen 0 dc {vdd} pwl(0 0 1u {vdd})
VOPEN out_open 0 0.5
XOPEN vddopen 0 iref_open out_open out_open out_open out_open out_open out_open out_open out_open vicm_open vref_open bias

.control
set num_threads=1

* OPERATING POINT
op
let igen_ua = i(VIGEN)*1e6
let itc_ua = i(VITC)*1e6
let ibs1_ua = i(VIBS1)*1e6
let ibs2_ua = i(VIBS2)*1e6
let ibs3_ua = i(VIBS3)*1e6
let iol_ua = i(VIOL)*1e6
let ind_ua = i(VIND)*1e6
let iclamp_ua = i(VICLAMP)*1e6
let vicm_v = v(vicm)
let vref_v = v(vref)
let ib_rl_v = v(vdd) - vicm_v
let supply_ua = -i(VSUP)*1e6
let own_ua = supply_ua - igen_ua - itc_ua - ibs1_ua - ibs2_ua - ibs3_ua - iol_ua - ind_ua - iclamp_ua
let ratio_in_it = ind_ua/itc_ua
let ratio_clamp_it = iclamp_ua/itc_ua
print igen_ua itc_ua ibs1_ua ibs2_ua ibs3_ua iol_ua ind_ua iclamp_ua
print vicm_v vref_v ib_rl_v supply_ua own_ua ratio_in_it ratio_clamp_it
let open_out_ua = i(VOPEN)*1e6
let open_supply_ua = -i(VSUPOPEN)*1e6
print open_out_ua open_supply_ua

* COMPLIANCE
* IBS1 from 0.3 V to VDD - 0.35 V
dc VIBS1 0.3 0.85 0.05
let ibs1_low_ua = i(VIBS1)[0]*1e6
let ibs1_high_ua = i(VIBS1)[length(i(VIBS1)) - 1]*1e6
let compliance_pct = 100*(ibs1_low_ua - ibs1_high_ua)/ibs1_low_ua
print ibs1_low_ua ibs1_high_ua compliance_pct

* START-UP FROM A SUPPLY RAMP
tran 10n 20u
let ibs1_final = i(VIBS1)[length(i(VIBS1)) - 1]
let ibs1_settled = 0.99*ibs1_final
meas tran startup_s when i(VIBS1) = ibs1_settled cross=last
if startup_s > 0
  let startup_us = startup_s*1e6
  print startup_us
else
  echo "error: the bias never reached 99 % of its final IBS1"
  quit 1
end
let final_ua = ibs1_final*1e6
meas tran open_tran_a max i(VOPEN) from=5u to=20u
let open_tran_ua = open_tran_a*1e6
print final_ua open_tran_ua
.endc
.end
