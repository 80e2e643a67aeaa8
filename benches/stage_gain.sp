* stage gain, headroom, noise and bandwidth at f = 1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
ibias1 vdd ib1 10u
ibias2 vdd ib2 10u
ibias3 vdd ib3 10u

* INPUT
vcm cm 0 0.85
vsig inp cm dc 0 ac 1

* STEERING GATES
vcp vcp 0 1.0
vcn vcn 0 0.3

* STAGE UNDER TEST, NEXT-STAGE LOAD
x1 vdut 0 inp cm outp outn vcp vcn ib1 stage
x2 vdd 0 outp outn nextp nextn vcp vcn ib2 stage

* COPY WITH THE ADC CAPACITANCE AS LOAD
x3 vdd 0 inp cm adcp adcn vcp vcn ib3 stage
xcp adcp 0 cap_cmim w=18.2u l=18.2u
xcn adcn 0 cap_cmim w=18.2u l=18.2u

.control
set vcm_s = 0.85
set vcp_s = 1.0

* bias point: input common mode equal to the output, t at mid-window
repeat 6
  alter vcm dc = $vcm_s
  alter vcp dc = $vcp_s
  op
  let vout = (v(outp) + v(outn))/2
  let source = (v(x1.s1) + v(x1.s2))/2
  let tnode = (v(x1.t1) + v(x1.t2))/2
  let target = (source + 0.1 + vout - 0.2)/2
  let vcp_new = v(vcp) + target - tnode
  set vcm_s = "$&vout"
  set vcp_s = "$&vcp_new"
end
alter vcm dc = $vcm_s
alter vcp dc = $vcp_s
op
let vout = (v(outp) + v(outn))/2
let source = (v(x1.s1) + v(x1.s2))/2
let tnode = (v(x1.t1) + v(x1.t2))/2
let lowest = min(v(outp), v(outn))
let t_source = tnode - source
let out_t = lowest - tnode
let idd = -i(vdut)*1e6
let vcp_full = v(vcp)
echo "vcm_v = $&vout"
echo "vcp_v = $&vcp_full"
echo "t_minus_source_v = $&t_source"
echo "output_minus_t_v = $&out_t"
echo "idd_ua = $&idd"

* gain and noise at f = 1
ac lin 1 4.092e6 4.092e6
let gain_full = mag(v(outp) - v(outn))
let gain_db = db(gain_full)
echo "gain_db = $&gain_db"
set gain_full_s = "$&gain_full"
noise v(outp, outn) vsig lin 1 4.092e6 4.092e6
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"

* upper -3 dB with next stage and with 0.5 pF
ac dec 40 100k 2g
let next_db = vdb(outp,outn) - vdb(outp,outn)[0]
let adc_db = vdb(adcp,adcn) - vdb(adcp,adcn)[0]
let bw_next = -1
let bw_adc = -1
meas ac bw_next when next_db=-3 fall=1
meas ac bw_adc when adc_db=-3 fall=1
if bw_next < 0
  echo "error: no -3 dB point with the next-stage load"
  quit 1
end
if bw_adc < 0
  echo "error: no -3 dB point with the 0.5 pF load"
  quit 1
end
let bw_next_mhz = bw_next/1e6
let bw_adc_mhz = bw_adc/1e6
echo "bw_next_mhz = $&bw_next_mhz"
echo "bw_adc_mhz = $&bw_adc_mhz"

* VCN that brings the gain down to 0.9 of full, by bisection
set low_s = 0.3
set high_s = $vcp_s
repeat 14
  let mid = ($low_s + $high_s)/2
  set vcn_s = "$&mid"
  alter vcn dc = $vcn_s
  ac lin 1 4.092e6 4.092e6
  let ratio = mag(v(outp) - v(outn))/$gain_full_s
  if ratio > 0.9
    set low_s = $vcn_s
  else
    set high_s = $vcn_s
  end
end
if abs(ratio - 0.9) > 0.002
  echo "error: f = 0.9 not reached, ratio $&ratio"
  quit 1
end
echo "vcn_f0p9_v = $vcn_s"
noise v(outp, outn) vsig lin 1 4.092e6 4.092e6
let noise_f0p9_nv = inoise_spectrum*1e9
echo "noise_f0p9_nv = $&noise_f0p9_nv"
.endc
.end
