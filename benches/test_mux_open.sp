* test mux copy and TEST decode
.option method=gear reltol=1e-4

* SUPPLY AND COPY SOURCE
VDD vdd 0 {vdd}
ICOPY icopy 0 0.3u
VTEST drive 0 0
RTEST drive test 1k
XMUX vdd 0 icopy test atp test_mux

* REPLICA OF R_ATP
* A bench copy of the ATP resistor, biased at the ATP voltage, gives R_ATP for the copy ratio.
VREPLICA rep 0 0.1
XRREP rep 0 0 rhigh w=1u l=67.5u

* TEST LEFT OPEN
VDDOPEN vddopen 0 {vdd}
XOPEN vddopen 0 icopy_open float atp_open test_mux
IOPEN icopy_open 0 4.5u

.control
op
let atp_open_mv = 1e3*v(atp_open)
let test_open_mv = 1e3*v(float)
echo "atp_open_mv = $&atp_open_mv"
echo "test_open_mv = $&test_open_mv"
let atp_low_mv = 1e3*v(atp)
echo "atp_low_mv = $&atp_low_mv"

* TEST HIGH
alter vtest dc = {vdd}
set ratios = ( )
foreach amps 0.22e-6 0.3e-6 1.0e-6 2.5e-6 4.5e-6 5.4e-6
  alter icopy dc = $amps
  op
  let volts = v(atp)
  alter vreplica dc = $&volts
  op
  let ratio = v(atp)*(-i(vreplica))/(v(atp)*$amps)
  set ratios = ( $ratios $&ratio )
end
compose ratio_all values $ratios
if length(ratio_all) < 6
  echo "error: copy sweep incomplete"
  quit 1
end
let copy_ratio_low = ratio_all[0]
let copy_ratio_high = ratio_all[5]
let copy_error_pct = 100*vecmax(abs(ratio_all - 1))
echo "copy_ratio_low = $&copy_ratio_low"
echo "copy_ratio_high = $&copy_ratio_high"
echo "copy_error_pct = $&copy_error_pct"
let supply_ua = -1e6*i(vdd)
echo "supply_ua_5p4 = $&supply_ua"
.endc
.end
