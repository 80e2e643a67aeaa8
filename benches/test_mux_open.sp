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
* The copy is swept over the steered range f = 0.045 to 0.9, whose top puts about 0.5 V on ATP
* at every corner, because IT and R_ATP are both rhigh-based.
alter vtest dc = {vdd}
alter vreplica dc = 0.1
op
let top_amps = 0.5*(-i(vreplica))/0.1
set top_s = "$&top_amps"
set ratios = ( )
foreach fraction 0.05 0.12 0.3 0.55 0.8 1.0
  let amps = $fraction*$top_s
  set amps_s = "$&amps"
  alter icopy dc = $amps_s
  op
  let volts = v(atp)
  alter vreplica dc = $&volts
  op
  let ratio = v(atp)*(-i(vreplica))/(v(atp)*$amps_s)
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
let copy_spread_db = 60*log10(vecmax(ratio_all)/vecmin(ratio_all))
echo "copy_ratio_low = $&copy_ratio_low"
echo "copy_ratio_high = $&copy_ratio_high"
echo "copy_error_pct = $&copy_error_pct"
echo "copy_spread_db = $&copy_spread_db"
let supply_ua = -1e6*i(vdd)
echo "supply_ua_top = $&supply_ua"
.endc
.end
